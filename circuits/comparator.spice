* ==============================================================================
* comparator.spice  auto-zeroed preamplifier, StrongARM latch, SR output
* ==============================================================================

.subckt comparator INP INN GATEP GATEN REFP REFN D DB P1 P1B P2 P2B LATCH
+ LATCHB PD PDB NBIAS VDD VSS

* ------------------------------------------------------------------------------
* Input sampling
* ------------------------------------------------------------------------------
* Each input switch is an NMOS on the stage's bootstrapped input gate, INP
* or INN plus VDD while P1 is high, so it opens with the MDAC's input switches,
* after P1E. A transmission gate here sat in the dead band at ss, -20 C and
* 1.7 V (hundreds of kohm near 1.05 V), and in the next stage that slow branch
* on the residue left the driving OTA a settling tail of 1 mV. The constant
* gate drive also makes the switch's charge independent of the input level.
XMIPN  INP    GATEP  BP     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size, Vgs about VDD
XMINN  INN    GATEN  BN     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as XMIPN

* The reference switches open on P2 just ahead of the auto-zero switches, so
* part of their charge is stored with the offset. Now that the input switches'
* charge no longer follows the input, they are kept small so that their own
* charge, which follows the tap level, moves the thresholds least.
XMRPN  REFP   P2     BP     VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ small charge, settles the taps within P2
XMRPP  REFP   P2B    BP     BP   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04      $ as XMRPN
XMRNN  REFN   P2     BN     VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as XMRPN
XMRNP  REFN   P2B    BN     BN   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.04 ps=4.04      $ as XMRPN

XCP    GP     BP     sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85   $ 50 fF
XCN    GN     BN     sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85   $ 50 fF
* Hold capacitors on the bottom plates divide the switches' charge. The input
* presents 56 fF while tracking, and settles in 3.2 ns at slow_cold.
XCHP   BP     VSS    sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   $ 30 fF, divides the switch charge
XCHN   BN     VSS    sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   $ 30 fF, divides the switch charge

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
XMAZP  OP     p2db   GP     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, PMOS because OP sits at 1.23 V
XMAZN  ON     p2db   GN     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMAZP
XM1    OP     GP     tail   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ gm/ID 12, L 0.5, 21 uA
XM2    ON     GN     tail   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XM1
XRLP   VDD    OP     VSS  sky130_fd_pr__res_high_po w=0.35 l=25.85   $ 25 k, gain 6.6 with XM1, OP at 1.23 V
XRLN   VDD    ON     VSS  sky130_fd_pr__res_high_po w=0.35 l=25.85                                   $ as XRLP
XMTS   tail   PDB    sink   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ PD cut-off, 12 mV at 42 uA
XMT    sink   NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 4 x the NBIAS device, 42 uA, Vds 0.39 V

* ------------------------------------------------------------------------------
* Auto-zero drive
* ------------------------------------------------------------------------------
* The auto-zero switches are driven from P2 through one slow inverter, so they
* open after the reference switches and still well before P1 rises.
XMD2N  p2db   P2     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for about 0.2 ns of delay
XMD2P  p2db   P2     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMD2N

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
XMST   sa     LATCH  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ strobe, sets regeneration speed
XMS1   xa     OP     sa     VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ L 0.3 for matching, offset divided by the preamplifier gain
XMS2   xb     ON     sa     VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as XMS1
XMS3   outa   outb   xa     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regeneration
XMS4   outb   outa   xb     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMS3
XMS5   outa   outb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ regeneration
XMS6   outb   outa   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMS5
XMR1   outa   LATCH  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset of outputs and internal nodes
XMR2   outb   LATCH  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMR1
XMR3   xa     LATCH  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMR1
XMR4   xb     LATCH  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMR1

* ------------------------------------------------------------------------------
* SR output
* ------------------------------------------------------------------------------
* The StrongARM holds its decision while LATCH is high. Each rail follows its
* own latch output, is blocked by the other rail and clears while P1 or PD is high.
XMDN1  D      outb   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 20 fF load (unit_switches gates, logic input)
XMDN2  D      DB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDN1
XMDN3  D      P1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDN1
XMDN4  D      PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDN1
XMDP1  d_m1   outb   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMDN1
XMDP2  d_m2   DB     d_m1   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMDN1
XMDP3  d_m3   P1     d_m2   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMDN1
XMDP4  D      PD     d_m3   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMDN1

XMDBN1 DB     outa   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDN1
XMDBN2 DB     D      VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDN2
XMDBN3 DB     P1     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDN3
XMDBN4 DB     PD     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMDN4
XMDBP1 db_m1  outa   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMDP1
XMDBP2 db_m2  D      db_m1  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMDP2
XMDBP3 db_m3  P1     db_m2  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMDP3
XMDBP4 DB     PD     db_m3  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMDP4

* ------------------------------------------------------------------------------
* Estimated wire parasitics
* ------------------------------------------------------------------------------
CWBP     BP     VSS 3f
CWBN     BN     VSS 3f
* n-well of the sampling PMOS to substrate, estimated
CWELLP   BP     VSS 6f
CWELLN   BN     VSS 6f
CWGP     GP     VSS 2f
CWGN     GN     VSS 2f
CWOP     OP     VSS 2f
CWON     ON     VSS 2f
CWOUTA   outa   VSS 1f
CWOUTB   outb   VSS 1f
.ends comparator
