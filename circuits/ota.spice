* ==============================================================================
* ota.spice  gain-boosted telescopic OTA with switched-capacitor CMFB
* ==============================================================================

* ------------------------------------------------------------------------------
* NMOS cascode booster, PMOS input, output near 1.25 V
* ------------------------------------------------------------------------------
* The input pair is a short pfet, so its low threshold keeps the tail in
* saturation with the inputs at 0.4 V, even at 1.7 V and -20 C.
.subckt ota_booster_n OUT INM INP VBP PD VDD VSS
XMT   TAIL VBP VDD VDD        sky130_fd_pr__pfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ the VBP diode's W, L and current, 10 uA
XMA   LEFT INM TAIL TAIL      sky130_fd_pr__pfet_01v8     w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ gm/ID 14.4, L 0.15, 5.2 uA
XMB   RIGHT INP TAIL TAIL     sky130_fd_pr__pfet_01v8     w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ gm/ID 14.6, L 0.15, 4.6 uA
XMC   LEFT LEFT VSS VSS       sky130_fd_pr__nfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 15.3, L 0.5, 5.2 uA
XMD   RIGHT RIGHT VSS VSS     sky130_fd_pr__nfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 15.8, L 0.5, 4.6 uA
XME   MIRROR LEFT VSS VSS     sky130_fd_pr__nfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 15.3, L 0.5, 5.2 uA
XMF   OUT RIGHT VSS VSS       sky130_fd_pr__nfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 15.6, L 0.5, 4.9 uA
XMG   MIRROR MIRROR VDD VDD   sky130_fd_pr__pfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 9.3, L 0.5, 5.2 uA
XMH   OUT MIRROR VDD VDD      sky130_fd_pr__pfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 9.3, L 0.5, 4.9 uA
XMPD  OUT PD VSS VSS          sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
.ends ota_booster_n

* ------------------------------------------------------------------------------
* PMOS cascode booster, NMOS input, output near 0.4 V
* ------------------------------------------------------------------------------
* The pfet loads are short so that the diodes sit high enough to leave the input
* pair 0.2 V of drain-source voltage at 1.7 V and -20 C.
.subckt ota_booster_p OUT INM INP VBN PDB VDD VSS
XMT   TAIL VBN VSS VSS        sky130_fd_pr__nfet_01v8     w=18 l=1 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58          $ gm/ID 14.8, L 1, 30 uA
XMA   LEFT INM TAIL VSS       sky130_fd_pr__nfet_01v8     w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ gm/ID 11.8, L 0.5, 16.6 uA
XMB   RIGHT INP TAIL VSS      sky130_fd_pr__nfet_01v8     w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ gm/ID 12.5, L 0.5, 14.2 uA
XMC   LEFT LEFT VDD VDD       sky130_fd_pr__pfet_01v8     w=18 l=0.25 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58        $ gm/ID 14.2, L 0.25, 16.6 uA
XMD   RIGHT RIGHT VDD VDD     sky130_fd_pr__pfet_01v8     w=18 l=0.25 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58        $ gm/ID 14.5, L 0.25, 14.2 uA
XME   MIRROR LEFT VDD VDD     sky130_fd_pr__pfet_01v8     w=18 l=0.25 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58        $ gm/ID 14.1, L 0.25, 17.4 uA
XMF   OUT RIGHT VDD VDD       sky130_fd_pr__pfet_01v8     w=18 l=0.25 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58        $ gm/ID 14.0, L 0.25, 16.6 uA
XMG   MIRROR MIRROR VSS VSS   sky130_fd_pr__nfet_01v8     w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58             $ gm/ID 12.1, L 1, 17.4 uA
XMH   OUT MIRROR VSS VSS      sky130_fd_pr__nfet_01v8     w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58             $ gm/ID 12.1, L 1, 16.6 uA
XMPD  OUT PDB VDD VDD         sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
.ends ota_booster_p

* ------------------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------------------
* The phase switches around the OTA are the schematic cell ota_switches, so
* this cell holds only what is drawn.
.subckt ota SUMP SUMN OUTP OUTN CMFB TOPP TOPN BOTTOMP BOTTOMN VBN VBP VBOOSTN
+ VBOOSTP PD PDB VDD VSS

* ------------------------------------------------------------------------------
* Telescopic core, 600 uA
* ------------------------------------------------------------------------------
* XM5 and XM6 are short so that their gates, one |Vgs| below DRAINP, stay above
* 0.25 V at 1.7 V and -20 C, where the booster's output sink still saturates.
* mult equals m on every copied device, so each draws mismatch for its area.
XM1   SOURCEP SUMP TAIL VSS   sky130_fd_pr__nfet_01v8     w=1.5 l=0.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=30 mult=30  $ gm/ID 11.2, L 0.4, 300 uA
XM2   SOURCEN SUMN TAIL VSS   sky130_fd_pr__nfet_01v8     w=1.5 l=0.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=30 mult=30  $ gm/ID 11.2, L 0.4, 300 uA
XM3   OUTP GATEN1 SOURCEP VSS sky130_fd_pr__nfet_01v8     w=70 l=0.5 nf=14 ad=10.875 as=10.875 pd=79.35 ps=79.35    $ gm/ID 13.4, L 0.5, 300 uA
XM4   OUTN GATEN2 SOURCEN VSS sky130_fd_pr__nfet_01v8     w=70 l=0.5 nf=14 ad=10.875 as=10.875 pd=79.35 ps=79.35    $ gm/ID 13.4, L 0.5, 300 uA
XM5   OUTP GATEP1 DRAINP VDD  sky130_fd_pr__pfet_01v8     w=308 l=0.2 nf=14 ad=47.85 as=47.85 pd=334.35 ps=334.35 $ gm/ID 15.2, L 0.2, 300 uA
XM6   OUTN GATEP2 DRAINN VDD  sky130_fd_pr__pfet_01v8     w=308 l=0.2 nf=14 ad=47.85 as=47.85 pd=334.35 ps=334.35 $ gm/ID 15.2, L 0.2, 300 uA
XM7   DRAINP CMFB VDD VDD     sky130_fd_pr__pfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=31 mult=31    $ gm/ID 9.7, L 0.5, 300 uA
XM8   DRAINN CMFB VDD VDD     sky130_fd_pr__pfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=31 mult=31    $ gm/ID 9.7, L 0.5, 300 uA
XM9   TAIL VBN VSS VSS        sky130_fd_pr__nfet_01v8     w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=63 mult=63   $ gm/ID 14.8, L 1, 600 uA

* ------------------------------------------------------------------------------
* Gain boosters, 20 uA NMOS and 64 uA PMOS
* ------------------------------------------------------------------------------
XBN1  GATEN1 SOURCEP VBOOSTN VBP PD VDD VSS   ota_booster_n
XBN2  GATEN2 SOURCEN VBOOSTN VBP PD VDD VSS   ota_booster_n
XBP1  GATEP1 DRAINP VBOOSTP VBN PDB VDD VSS   ota_booster_p
XBP2  GATEP2 DRAINN VBOOSTP VBN PDB VDD VSS   ota_booster_p

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB capacitors
* ------------------------------------------------------------------------------
* CSP and CSN take VCM - VBP in P2 and share it with CCP and CCN in P1, while
* the output is shorted. They are twice CCP, so a CMFB that wakes with empty
* capacitors is within 4 mV of its settled charge after four refreshes.
XCCP  OUTP CMFB               sky130_fd_pr__cap_mim_m3_1  w=8.5 l=8.5   $ 150 fF CMFB sense capacitor
XCCN  OUTN CMFB               sky130_fd_pr__cap_mim_m3_1  w=8.5 l=8.5   $ 150 fF CMFB sense capacitor
XCSP  TOPP BOTTOMP            sky130_fd_pr__cap_mim_m3_1  w=12.1 l=12.1 $ 300 fF CMFB switched capacitor
XCSN  TOPN BOTTOMN            sky130_fd_pr__cap_mim_m3_1  w=12.1 l=12.1 $ 300 fF CMFB switched capacitor

* ------------------------------------------------------------------------------
* Power down
* ------------------------------------------------------------------------------
* The CMFB capacitors are shorted and the loads pulled off, so no charge is left
* to set a wrong common mode at wake-up.
XPU1  CMFB PDB VDD VDD        sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum size, power-down clamp
XND1  OUTP PD CMFB VSS        sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XPD1  OUTP PDB CMFB VDD       sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum size, power-down clamp
XND2  OUTN PD CMFB VSS        sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XPD2  OUTN PDB CMFB VDD       sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum size, power-down clamp
XND3  TOPP PD BOTTOMP VSS     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XPD3  TOPP PDB BOTTOMP VDD    sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum size, power-down clamp
XND4  TOPN PD BOTTOMN VSS     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size, power-down clamp
XPD4  TOPN PDB BOTTOMN VDD    sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum size, power-down clamp
.ends ota
