* ==============================================================================
* ota_switches.spice  top-plate, output and CMFB phase switches
* ==============================================================================

* Every switch here passes a level between 0.46 and 1.0 V, where at ss, -20 C
* and 1.7 V a transmission gate is nearly off. Each is a single NMOS whose gate
* is bootstrapped to its own level plus VDD by a bootstrap cell, so its drive
* no longer depends on the thresholds.

.subckt ota_switches SUMP SUMN OUTP OUTN TOPP TOPN BOTTOMP BOTTOMN CMFB VCMI VCM
+ VBP TOPGATE SHORTGATE REFGATE BOTTOMGATE BIASGATE INIT VSS

* ------------------------------------------------------------------------------
* Top plates to Vcmi in P1E
* ------------------------------------------------------------------------------
XNT1  SUMP TOPGATE VCMI VSS     sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 222 ohm at 1.0 V, slow_cold, 0.25 ns with 1.1 pF
XNT2  SUMN TOPGATE VCMI VSS     sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XNT1

* ------------------------------------------------------------------------------
* Output short in P1
* ------------------------------------------------------------------------------
XNS   OUTP SHORTGATE OUTN VSS   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 220 ohm at 0.9 V, slow_cold, 0.4 ns across the outputs

* ------------------------------------------------------------------------------
* CMFB switched capacitors
* ------------------------------------------------------------------------------
* P1: CSP and CSN across the outputs and CMFB. P2: across VCM and VBP.
XNC1  TOPP SHORTGATE OUTP VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 451 ohm at 0.9 V, slow_cold; 492 ohm extracted, the cell's worst
XNC2  TOPN SHORTGATE OUTN VSS   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XNC1
XNC3  BOTTOMP BOTTOMGATE CMFB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 426 ohm at 0.46 V, slow_cold, gate lifted from VBP
XNC4  BOTTOMN BOTTOMGATE CMFB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XNC3
XNR1  TOPP REFGATE VCM VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 451 ohm at 0.9 V, slow_cold, 0.14 ns with 300 fF
XNR2  TOPN REFGATE VCM VSS      sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XNR1
XNR3  BOTTOMP BIASGATE VBP VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 426 ohm at 0.46 V, slow_cold, gate lifted from VBP
XNR4  BOTTOMN BIASGATE VBP VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XNR3

* ------------------------------------------------------------------------------
* CMFB start
* ------------------------------------------------------------------------------
* INIT holds CMFB on VBP for the first four clocks after PD, because the
* switched capacitors alone would take tens of cycles to pull the loads' gates
* down from VDD. VBP sits low enough for an NMOS with its gate at VDD, but it
* follows VDD up to 0.83 V at fast_hot, which sets the width.
XNI   CMFB INIT VBP VSS         sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 367 ohm at 0.83 V, fast_hot; 272 ohm at 0.51 V, slow_cold

.ends ota_switches
