* ==============================================================================
* bias.spice  beta multiplier, Vcmi stack and OTA biases
* ==============================================================================

.subckt bias PD PDB VCMI NBIAS VBN VBP VBOOSTN VBOOSTP VDD VSS

* ------------------------------------------------------------------------------
* Beta multiplier, 10 uA per branch
* ------------------------------------------------------------------------------
XMN1  NB NB VSS VSS           sky130_fd_pr__nfet_01v8     w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ gm/ID 14.8, L 1, 10 uA
XMN2  PB NB RS VSS            sky130_fd_pr__nfet_01v8     w=24 l=1 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45     $ gm/ID 20.1, L 1, 10 uA
XRB   RS VSS VSS              sky130_fd_pr__res_high_po   w=1 l=18.4                                          $ sets 10 uA
XMP1  PB PB VDD VDD           sky130_fd_pr__pfet_01v8     w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ gm/ID 10.6, L 1, 10 uA
XMP2  NB PB VDD VDD           sky130_fd_pr__pfet_01v8     w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ gm/ID 10.6, L 1, 10 uA

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* SENSE stays high while NB is at VSS, so XMS1 pulls PB down into NB until the
* core conducts and XMS2 takes SENSE low again.
XMS1  PB SENSE NB VSS         sky130_fd_pr__nfet_01v8     w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ start-up injector
XMS2  SENSE NB VSS VSS        sky130_fd_pr__nfet_01v8     w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ gm/ID 9.9, L 1, 1.4 uA
XMS3  SENSE PD VDD VDD        sky130_fd_pr__pfet_01v8     w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak pull-up, 1.4 uA

* ------------------------------------------------------------------------------
* Tail bias VBN, OTA tail density
* ------------------------------------------------------------------------------
* Four copies, so the 2.4 pF of the OTA's tail gates charges within 40 ns of PD
* falling. The wide mirrors hang on their own diode PC rather than on PB, whose
* 10 uA could not slew their gates at start-up.
XMN9  PC NB VSS VSS           sky130_fd_pr__nfet_01v8     w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4   $ gm/ID 14.8, L 1, 40 uA
XMP8  PC PC VDD VDD           sky130_fd_pr__pfet_01v8     w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4    $ gm/ID 10.6, L 1, 40 uA
XMP3  VBN PC VDD VDD          sky130_fd_pr__pfet_01v8     w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4  $ gm/ID 10.6, L 1, 40 uA
XMN3  VBN VBN VSS VSS         sky130_fd_pr__nfet_01v8     w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4 $ gm/ID 14.8, L 1, 40 uA

* ------------------------------------------------------------------------------
* Load and CMFB bias VBP, OTA load density
* ------------------------------------------------------------------------------
* Eight copies, so that while INIT holds CMFB on VBP the loads' 3.2 pF of gate
* falls from VDD within 50 ns of PD falling.
XMN4  VBP NB VSS VSS          sky130_fd_pr__nfet_01v8     w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8  $ gm/ID 14.8, L 1, 80 uA
XMP4  VBP VBP VDD VDD         sky130_fd_pr__pfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 mult=9  $ the loads' W and L, 8.9 uA a copy, 11% under their density

* ------------------------------------------------------------------------------
* Input common mode, Vcmi = Vt + 2Vov
* ------------------------------------------------------------------------------
* XMN5 is the input device at its current density. XMN6 runs in triode with its
* gate on VCMI so STACK sits just above the tail's saturation voltage. The stack
* runs eight copies at 80 uA, because one copy's conductance of about 10 uS
* with the 2 pF left Vcmi drifting for 700 ns after PD at ss and -20 C.
XMP5  VCMI PC VDD VDD         sky130_fd_pr__pfet_01v8     w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8      $ gm/ID 10.6, L 1, 80 uA
XMN5  VCMI VCMI STACK VSS     sky130_fd_pr__nfet_01v8     w=1.5 l=0.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8  $ gm/ID 12.0, L 0.4, 10 uA a copy
XMN6  STACK VCMI VSS VSS      sky130_fd_pr__nfet_01v8     w=1 l=1.8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8      $ triode, L 1.8, 10 uA a copy
XCV1  VCMI VSS                sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2   $ 1 pF, two make the 2 pF on VCMI
XCV2  VCMI VSS                sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2   $ 1 pF, two make the 2 pF on VCMI

* ------------------------------------------------------------------------------
* Booster references, I R from each rail
* ------------------------------------------------------------------------------
XMP6  VBOOSTN PB VDD VDD      sky130_fd_pr__pfet_01v8     w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ gm/ID 10.6, L 1, 10 uA
XRN   VBOOSTN VSS VSS         sky130_fd_pr__res_high_po   w=1 l=133                                           $ about 0.44 V
XMN7  VBOOSTP NB VSS VSS      sky130_fd_pr__nfet_01v8     w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ gm/ID 14.6, L 1, 10 uA
XRP   VDD VBOOSTP VSS         sky130_fd_pr__res_high_po   w=1 l=121                                           $ about VDD - 0.42 V
XCBN  VBOOSTN VSS             sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7   $ 0.5 pF, holds the booster reference
XCBP  VBOOSTP VDD             sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7   $ 0.5 pF, holds the booster reference

* ------------------------------------------------------------------------------
* Comparator bias, 10 uA into nfet W=2 L=1
* ------------------------------------------------------------------------------
XMP7  NBIAS PB VDD VDD        sky130_fd_pr__pfet_01v8     w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ gm/ID 10.6, L 1, 10 uA
XMN8  NBIAS NBIAS VSS VSS     sky130_fd_pr__nfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ gm/ID 9.4, L 1, 10 uA

* ------------------------------------------------------------------------------
* Power down
* ------------------------------------------------------------------------------
XMD1  PB PDB VDD VDD          sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XMD10 PC PDB VDD VDD          sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XMD2  NB PD VSS VSS           sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XMD3  SENSE PD VSS VSS        sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XMD4  VBN PD VSS VSS          sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XMD5  VBP PDB VDD VDD         sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XMD6  VCMI PD VSS VSS         sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XMD7  VBOOSTN PD VSS VSS      sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XMD8  VBOOSTP PDB VDD VDD     sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XMD9  NBIAS PD VSS VSS        sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
CWVBN     VBN     VSS  20f
CWVBP     VBP     VSS  20f
CWVBOOSTN VBOOSTN VSS  20f
CWVBOOSTP VBOOSTP VSS  20f
CWNBIAS   NBIAS   VSS  20f
.ends bias
