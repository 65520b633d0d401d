* ==============================================================================
* bootstrap.spice  bootstrapped gate driver for one input side
* ==============================================================================

.subckt bootstrap IN GATE P1 P1B VDD VSS

* ------------------------------------------------------------------------------
* Boost capacitor
* ------------------------------------------------------------------------------
* 2 fF/um2 x (22.2 + 0.15)^2 = 1.0 pF against about 0.1 pF on GATE, so the
* boost is 1.62 V at tt.
Xboost   top  bottom  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF boost capacitor, about 8 gate loads

* ------------------------------------------------------------------------------
* Recharge while P1 is low
* ------------------------------------------------------------------------------
XMcharge VDD     GATE    top    top    sky130_fd_pr__pfet_01v8 w=2       l=0.15    ad=0.58   as=0.58   pd=4.58   ps=4.58  $ top back to VDD well within P2
XMbottom bottom  hold    VSS    VSS    sky130_fd_pr__nfet_01v8 w=12      l=0.15    ad=3.48   as=3.48   pd=24.58  ps=24.58  $ carries GATE's charging current, 41 mV dip at fast_hot

* hold is P1 inverted with a slow fall, so bottom stays at VSS while XMpass
* first charges GATE. Without it GATE's load drags the floating capacitor and
* bottom about 0.7 V below VSS. The fall is no slower than that, because until
* hold falls XMinput and XMbottom conduct together from IN to VSS, and on a
* residue input that pulls the driving OTA's outputs down.
XMholdp  hold    P1      VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.42    l=0.5     ad=0.122  as=0.122  pd=1.42   ps=1.42  $ slow rise, bottom falls with GATE
XMholdn  hold    P1      VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.42    l=1       ad=0.122  as=0.122  pd=1.42   ps=1.42  $ slow fall, 1.948 V stress at fast_hot

* ------------------------------------------------------------------------------
* Boost while P1 is high
* ------------------------------------------------------------------------------
* NMOS whose gate or channel follows the input sit in isolated p-wells (deep
* n-well) tied to their source, so no oxide or junction sees IN + VDD.
XMpass   GATE    control top    top    sky130_fd_pr__pfet_01v8 w=4       l=0.15    ad=1.16   as=1.16   pd=8.58   ps=8.58  $ GATE up in about 0.5 ns
XMinput  IN      GATE    bottom bottom sky130_fd_pr__nfet_01v8 w=2       l=0.15    ad=0.58   as=0.58   pd=4.58   ps=4.58  $ lifts bottom to IN
XMstart  control P1      bottom bottom sky130_fd_pr__nfet_01v8 w=0.42    l=0.5     ad=0.122  as=0.122  pd=1.42   ps=1.42  $ weak, paces GATE's rise
XMhigh   control P1      VDD    VDD    sky130_fd_pr__pfet_01v8 w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ holds control within 40 mV of VDD as P1 rises

* ------------------------------------------------------------------------------
* Discharge while P1 is low
* ------------------------------------------------------------------------------
* XMguard keeps the pull-down's drain near VDD - Vt. XMpull is the weaker of
* the two so that guard never drops far below GATE as P1 falls.
XMguard  GATE    VDD     guard  guard  sky130_fd_pr__nfet_01v8 w=6       l=0.15    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ guard held up while GATE falls
XMpull   guard   P1B     VSS    VSS    sky130_fd_pr__nfet_01v8 w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58  $ GATE below 0.5 V 0.44 ns after P1

.ends bootstrap
