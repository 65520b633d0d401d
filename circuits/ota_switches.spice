* ==============================================================================
* ota_switches.spice  top-plate, output and CMFB phase switches
* ==============================================================================

* Every switch here passes a level between 0.6 and 1.0 V, where at ss, -20 C
* and 1.7 V a transmission gate is nearly off. Each is a single NMOS whose gate
* is bootstrapped to its own level plus VDD by a bootstrap cell, so its drive
* no longer depends on the thresholds.

.subckt ota_switches SUMP SUMN OUTP OUTN TOPP TOPN BOTTOMP BOTTOMN CMFB VCMI VCM
+ VBP TOPGATE SHORTGATE REFGATE BOTTOMGATE BIASGATE INIT VSS

* ------------------------------------------------------------------------------
* Top plates to Vcmi in P1E
* ------------------------------------------------------------------------------
XNT1  SUMP TOPGATE VCMI VSS     sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Vgs about VDD, 1 pF node reset in P1E
XNT2  SUMN TOPGATE VCMI VSS     sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XNT1

* ------------------------------------------------------------------------------
* Output short in P1
* ------------------------------------------------------------------------------
XNS   OUTP SHORTGATE OUTN VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Vgs about VDD, clears a 0.35 V residue within P1

* ------------------------------------------------------------------------------
* CMFB switched capacitors
* ------------------------------------------------------------------------------
* P1: CSP and CSN across the outputs and CMFB. P2: across VCM and VBP.
XNC1  TOPP SHORTGATE OUTP VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 300 fF share within P1
XNC2  TOPN SHORTGATE OUTN VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XNC1
XNC3  BOTTOMP BOTTOMGATE CMFB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XNC1, gate lifted from VBP
XNC4  BOTTOMN BOTTOMGATE CMFB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XNC3
XNR1  TOPP REFGATE VCM VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 300 fF charge within P2
XNR2  TOPN REFGATE VCM VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XNR1
XNR3  BOTTOMP BIASGATE VBP VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XNR1, gate lifted from VBP
XNR4  BOTTOMN BIASGATE VBP VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XNR3

* ------------------------------------------------------------------------------
* CMFB start
* ------------------------------------------------------------------------------
* INIT holds CMFB on VBP for the first four clocks after PD, because the
* switched capacitors alone would take some 25 cycles to pull the loads' 3.2 pF
* of gate down from VDD. VBP is 0.6 V or lower at every corner, where an NMOS
* still has drive.
XNI   CMFB INIT VBP VSS         sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 3 kohm at 0.6 V, 10 ns with 3.2 pF

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
CWTOPP  TOPP  VSS 5f
CWTOPN  TOPN  VSS 5f
CWBOTP  BOTTOMP VSS 5f
CWBOTN  BOTTOMN VSS 5f
.ends ota_switches
