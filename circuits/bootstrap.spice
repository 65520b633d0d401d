* ==============================================================================
* bootstrap.spice  bootstrapped gate driver for one input side
* ==============================================================================

.subckt bootstrap IN GATE P1 P1B VDD VSS

* Figures beside the devices are the bench's on the extracted cell.

* ------------------------------------------------------------------------------
* Boost capacitor
* ------------------------------------------------------------------------------
* 2 fF/um2 x (22.2 + 0.15)^2 = 1.0 pF against about 0.1 pF on GATE, so the
* boost is 1.62 V at tt.
Xboost   top  bottom  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF boost capacitor, about 8 gate loads

* ------------------------------------------------------------------------------
* Recharge while P1 is low
* ------------------------------------------------------------------------------
XMcharge VDD     GATE    top    top    sky130_fd_pr__pfet_01v8 w=2       l=0.15    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ top back to VDD well within P2
XMbottom bottom  hold    VSS    VSS    sky130_fd_pr__nfet_01v8 w=24      l=0.15    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ carries GATE's first charge, bottom 9 mV below VSS at fast_hot, 6 mV at slow_cold

* hold keeps bottom at VSS while XMpass first charges GATE. Without it GATE's
* load drags the floating capacitor and bottom about 0.7 V below VSS. guard
* follows GATE up to VDD - Vt, so XMholdn releases bottom once GATE is charged
* at every corner and no later, because until hold falls XMinput and XMbottom
* conduct together from IN to VSS, and on a residue input that pulls the
* driving OTA's outputs down.
XMholdp  hold    P1      VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.42    l=0.15    ad=0.122  as=0.122  pd=1.42   ps=1.42   $ hold above 0.4 V 0.51 ns after P1 falls at fast_hot, 0.62 ns at slow_cold, once the unit switches are off
XMholdn  hold    guard   VSS    VSS    sky130_fd_pr__nfet_01v8 w=3       l=0.15    ad=0.87   as=0.87   pd=6.58   ps=6.58   $ hold below 0.4 V 0.57 ns after P1 rises at fast_hot, 1.06 ns at slow_cold

* P1's rise kicks hold above VDD through XMholdp and its wiring. P1B's fall
* pulls it back through a copy of XMholdp whose drain and source are both hold.
XMcancel hold    P1B     hold   VDD    sky130_fd_pr__pfet_01v8 w=0.42    l=0.15    ad=0.122  as=0.122  pd=1.42   ps=1.42   $ as XMholdp, hold within 2 mV of VDD as P1 rises at fast_hot

* ------------------------------------------------------------------------------
* Boost while P1 is high
* ------------------------------------------------------------------------------
* NMOS whose gate or channel follows the input sit in isolated p-wells (deep
* n-well) tied to their source, so no oxide or junction sees IN + VDD.
XMpass   GATE    control top    top    sky130_fd_pr__pfet_01v8 w=2       l=0.15    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ GATE at 90% 1.1 ns after P1 at fast_hot, 1.65 ns at slow_cold
XMinput  IN      GATE    bottom bottom sky130_fd_pr__nfet_01v8 w=2       l=0.15    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lifts bottom to IN
XMstart  control P1      bottom bottom sky130_fd_pr__nfet_01v8 w=0.6     l=0.15    ad=0.174  as=0.174  pd=1.78   ps=1.78   $ paces GATE's rise with the control capacitor
XMhigh   control P1      VDD    VDD    sky130_fd_pr__pfet_01v8 w=2       l=0.15    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ control back to VDD as P1 falls

* P1's rise kicks control above VDD through XMhigh while GATE still sits at
* VSS, by the same amount whatever XMhigh's width. The capacitor takes the
* kick from 40 to 22 mV at fast_hot.
XMcontrolcap VSS control VSS    VSS    sky130_fd_pr__nfet_01v8 w=3       l=0.8     ad=0.87   as=0.87   pd=6.58   ps=6.58   $ control capacitor, 20 fF

* ------------------------------------------------------------------------------
* Discharge while P1 is low
* ------------------------------------------------------------------------------
* XMguard keeps the pull-down's drain near VDD - Vt. XMpull is the weaker of
* the two so that guard never drops far below GATE as P1 falls.
XMguard  GATE    VDD     guard  guard  sky130_fd_pr__nfet_01v8 w=6       l=0.15    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ guard held up while GATE falls
XMpull   guard   P1B     VSS    VSS    sky130_fd_pr__nfet_01v8 w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ GATE below 0.5 V 0.44 ns after P1 at fast_hot, 0.57 ns at slow_cold

.ends bootstrap
