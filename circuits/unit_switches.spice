* ==============================================================================
* unit_switches.spice  input and reference switches of one unit pair
* ==============================================================================

.subckt unit_switches INP INN GATEP GATEN BOTP BOTN D DB P2 P2B VREFP VREFN
+ VDD VSS

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------
XMinp   INP  GATEP BOTP  VSS   sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58  $ Ron 330 ohm at 1.15 V, bootstrapped
XMinn   INN  GATEN BOTN  VSS   sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58  $ Ron 330 ohm at 1.15 V, bootstrapped

* ------------------------------------------------------------------------------
* Gating
* ------------------------------------------------------------------------------
* up is low for P2 AND D and down is low for P2 AND DB. Each rail has its own
* NAND, so the two switches of a plate can conduct together only if D and DB
* are both high, which the comparator never drives.
XMnd1   up   D     up_stack   VSS   sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ stack pulls a 32 um gate down
XMnd2   up_stack  P2    VSS   VSS   sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ stack pulls a 32 um gate down
XMpd1   up   D     VDD   VDD   sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ turn-off is not timed
XMpd2   up   P2    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ turn-off is not timed
XMnb1   down   DB    down_stack   VSS   sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ stack pulls a 32 um gate down
XMnb2   down_stack  P2    VSS   VSS   sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ stack pulls a 32 um gate down
XMpb1   down   DB    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ turn-off is not timed
XMpb2   down   P2    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ turn-off is not timed

XMiu    up_b  up    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58  ps=3.58  $ drives one 9 um switch gate
XMiup   up_b  up    VDD   VDD   sky130_fd_pr__pfet_01v8 w=5   l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives one 9 um switch gate, L 0.25 for PD leakage
XMid    down_b  down    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58  ps=3.58  $ drives one 9 um switch gate
XMidp   down_b  down    VDD   VDD   sky130_fd_pr__pfet_01v8 w=5   l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives one 9 um switch gate, L 0.25 for PD leakage

* ------------------------------------------------------------------------------
* Reference switches
* ------------------------------------------------------------------------------
* The PMOS n-well sits on VREFP rather than VDD to remove 0.65 V of body
* bias, since its gate drive is only 1.15 V.
XMrpp   BOTP up    VREFP VREFP sky130_fd_pr__pfet_01v8 w=32  l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ to 1.15 V, 0.90 ns to 0.1% at slow_cold, extracted
XMrpn   BOTP down_b   VREFN VSS   sky130_fd_pr__nfet_01v8 w=9   l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ to 0.65 V, 0.96 ns to 0.1% at slow_cold, extracted
XMrnn   BOTN up_b   VREFN VSS   sky130_fd_pr__nfet_01v8 w=9   l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ to 0.65 V, 0.96 ns to 0.1% at slow_cold, extracted
XMrnp   BOTN down    VREFP VREFP sky130_fd_pr__pfet_01v8 w=32  l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ to 1.15 V, 0.90 ns to 0.1% at slow_cold, extracted

.ends unit_switches
