* ==============================================================================
* next_stage.spice  sampling network of the next stage, as load
* ==============================================================================

* The next stage's input side built from the stage's own leaf cells: both
* input bootstraps, the eight unit switch pairs, the capacitor array, the
* bootstrapped top-plate switches on its own bias cell's Vcmi, and its eight
* comparators' input networks lumped into one per side. Its phases are the
* driving stage's own, swapped, so they track the corner. Its OTA is left out
* and its outputs are held at VCM.
*
* Its sub-ADC decisions are ideal: the residue is compared with the eight
* thresholds and latched at its sampling instant, so each unit switches to
* the reference that the next stage would choose and the driving stage starts
* every P2 from the last DAC levels.

.subckt next_stage INP INN VREFP VREFN P1 P1B P1E P1EB P2 P2B PD PDB VCM VDD VSS

* ------------------------------------------------------------------------------
* Input switches and units
* ------------------------------------------------------------------------------
XBOOTP INP GATEP P1 P1B VDD VSS bootstrap
XBOOTN INN GATEN P1 P1B VDD VSS bootstrap
XSW1 INP INN GATEP GATEN BP1 BN1 D1 DB1 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW2 INP INN GATEP GATEN BP2 BN2 D2 DB2 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW3 INP INN GATEP GATEN BP3 BN3 D3 DB3 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW4 INP INN GATEP GATEN BP4 BN4 D4 DB4 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW5 INP INN GATEP GATEN BP5 BN5 D5 DB5 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW6 INP INN GATEP GATEN BP6 BN6 D6 DB6 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW7 INP INN GATEP GATEN BP7 BN7 D7 DB7 P2 P2B VREFP VREFN VDD VSS unit_switches
XSW8 INP INN GATEP GATEN BP8 BN8 D8 DB8 P2 P2B VREFP VREFN VDD VSS unit_switches
XARRAY BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8
+ SUMP SUMN VCM VCM VSS capacitor_array

* ------------------------------------------------------------------------------
* Top plates to its own Vcmi
* ------------------------------------------------------------------------------
XBIAS  PD PDB VCMI NBIAS VBN VBP VBOOSTN VBOOSTP VDD VSS bias
XBOOTTOP VCMI TOPGATE P1E P1EB VDD VSS bootstrap
XTOPP  SUMP TOPGATE VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the stage's top-plate switch
XTOPN  SUMN TOPGATE VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XTOPP
CNBIAS NBIAS VSS 0.4p

* ------------------------------------------------------------------------------
* Comparator input networks, eight per side lumped
* ------------------------------------------------------------------------------
XCMPPN INP GATEP CBP VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  $ eight comparator input switches
XCMPNN INN GATEN CBN VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  $ as XCMPPN
XCHOLDP CBP VSS sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8  $ eight 30 fF hold capacitors
XCHOLDN CBN VSS sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8  $ as XCHOLDP
XCINP   VCMI CBP sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ eight 50 fF input capacitors
XCINN   VCMI CBN sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ as XCINP
CWCBP   CBP  VSS 72f
CWCBN   CBN  VSS 72f

* ------------------------------------------------------------------------------
* Ideal decisions, latched at the sampling instant
* ------------------------------------------------------------------------------
BC1 C1 VSS V = (v(INP) - v(INN) > {-7*vref/8}) ? v(VDD) : 0
BC2 C2 VSS V = (v(INP) - v(INN) > {-5*vref/8}) ? v(VDD) : 0
BC3 C3 VSS V = (v(INP) - v(INN) > {-3*vref/8}) ? v(VDD) : 0
BC4 C4 VSS V = (v(INP) - v(INN) > {-1*vref/8}) ? v(VDD) : 0
BC5 C5 VSS V = (v(INP) - v(INN) > {1*vref/8}) ? v(VDD) : 0
BC6 C6 VSS V = (v(INP) - v(INN) > {3*vref/8}) ? v(VDD) : 0
BC7 C7 VSS V = (v(INP) - v(INN) > {5*vref/8}) ? v(VDD) : 0
BC8 C8 VSS V = (v(INP) - v(INN) > {7*vref/8}) ? v(VDD) : 0
ATOBITS [C1 C2 C3 C4 C5 C6 C7 C8 P1EB] [L1 L2 L3 L4 L5 L6 L7 L8 LATCHL] decision_in
AL1 L1 LATCHL NULL NULL Q1 QB1 decision_latch
AL2 L2 LATCHL NULL NULL Q2 QB2 decision_latch
AL3 L3 LATCHL NULL NULL Q3 QB3 decision_latch
AL4 L4 LATCHL NULL NULL Q4 QB4 decision_latch
AL5 L5 LATCHL NULL NULL Q5 QB5 decision_latch
AL6 L6 LATCHL NULL NULL Q6 QB6 decision_latch
AL7 L7 LATCHL NULL NULL Q7 QB7 decision_latch
AL8 L8 LATCHL NULL NULL Q8 QB8 decision_latch
AFROMBITS [Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8]
+ [D1 D2 D3 D4 D5 D6 D7 D8 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8] decision_out
.model decision_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model decision_latch d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0
.model decision_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends next_stage
