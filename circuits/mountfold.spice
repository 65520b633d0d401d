* ==============================================================================
* mountfold.spice  stage top level with its logic
* ==============================================================================

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------
* Comparator k reads taps 2k-1 and 17-2k, for a threshold of (2k - 9) x 62.5 mV,
* and drives unit k on both sides.

.subckt mountfold_core INP INN VREFP VREFN VREFP_LADDER VREFN_LADDER CLK PD RESP RESN
+ D1 D2 D3 D4 D5 D6 D7 D8 VDD VSS

* phases and bias
XPHASES CLK PD P1 P1B P1E P1EB P2 P2B P2E P2EB LATCH LATCHB INIT INITB PDB VDD VSS phases
XBIAS PD PDB VCMI NBIAS VBN VBP VBOOSTN VBOOSTP VDD VSS bias

* sub-ADC
XLADDER VREFP_LADDER VREFN_LADDER T1 T3 T5 T7 T9 T11 T13 T15 VCM PD PDB VDD VSS ladder
XCMP1 INP INN GATEP GATEN T1  T15 D1 DB1 P1 P1B P2 P2B LATCH LATCHB PD PDB NBIAS VDD VSS comparator
XCMP2 INP INN GATEP GATEN T3  T13 D2 DB2 P1 P1B P2 P2B LATCH LATCHB PD PDB NBIAS VDD VSS comparator
XCMP3 INP INN GATEP GATEN T5  T11 D3 DB3 P1 P1B P2 P2B LATCH LATCHB PD PDB NBIAS VDD VSS comparator
XCMP4 INP INN GATEP GATEN T7  T9  D4 DB4 P1 P1B P2 P2B LATCH LATCHB PD PDB NBIAS VDD VSS comparator
XCMP5 INP INN GATEP GATEN T9  T7  D5 DB5 P1 P1B P2 P2B LATCH LATCHB PD PDB NBIAS VDD VSS comparator
XCMP6 INP INN GATEP GATEN T11 T5  D6 DB6 P1 P1B P2 P2B LATCH LATCHB PD PDB NBIAS VDD VSS comparator
XCMP7 INP INN GATEP GATEN T13 T3  D7 DB7 P1 P1B P2 P2B LATCH LATCHB PD PDB NBIAS VDD VSS comparator
XCMP8 INP INN GATEP GATEN T15 T1  D8 DB8 P1 P1B P2 P2B LATCH LATCHB PD PDB NBIAS VDD VSS comparator

* MDAC, drawn as one cell
XMDAC INP INN GATEP GATEN RESP RESN D1 D2 D3 D4 D5 D6 D7 D8
+ DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 P1 P1B P1E P1EB P2 P2B VREFP VREFN
+ VCMI VCM VBN VBP VBOOSTN VBOOSTP INIT PD PDB VDD VSS mdac

* estimated wire loads between blocks
CWINP   INP   VSS 60f
CWINN   INN   VSS 60f
CWGATEP GATEP VSS 30f
CWGATEN GATEN VSS 30f
CWP1    P1    VSS 80f
CWP1B   P1B   VSS 80f
CWP1E   P1E   VSS 20f
CWP1EB  P1EB  VSS 20f
CWP2    P2    VSS 80f
CWP2B   P2B   VSS 80f
CWLATCH LATCH VSS 50f
CWLATB  LATCHB VSS 50f
CWINIT  INIT  VSS 20f
CWINITB INITB VSS 20f
CWPDB   PDB   VSS 40f
CWVCMI  VCMI  VSS 20f
CWVCM   VCM   VSS 20f
CWNBIAS NBIAS VSS 40f
CWVBN   VBN   VSS 20f
CWVBP   VBP   VSS 20f
CWVBSTN VBOOSTN VSS 20f
CWVBSTP VBOOSTP VSS 20f
CWD1 D1 VSS 10f
CWD2 D2 VSS 10f
CWD3 D3 VSS 10f
CWD4 D4 VSS 10f
CWD5 D5 VSS 10f
CWD6 D6 VSS 10f
CWD7 D7 VSS 10f
CWD8 D8 VSS 10f
CWDB1 DB1 VSS 10f
CWDB2 DB2 VSS 10f
CWDB3 DB3 VSS 10f
CWDB4 DB4 VSS 10f
CWDB5 DB5 VSS 10f
CWDB6 DB6 VSS 10f
CWDB7 DB7 VSS 10f
CWDB8 DB8 VSS 10f
CWT1  T1  VSS 10f
CWT3  T3  VSS 10f
CWT5  T5  VSS 10f
CWT7  T7  VSS 10f
CWT9  T9  VSS 10f
CWT11 T11 VSS 10f
CWT13 T13 VSS 10f
CWT15 T15 VSS 10f
.ends mountfold_core

* ------------------------------------------------------------------------------
* Stage with logic
* ------------------------------------------------------------------------------
* The logic runs in Icarus through d_cosim. Icarus serves one instance per
* ngspice process, so a bench that needs a second stage uses mountfold_core.
* The bridges switch at VDD/2 with no unknown band, because an unknown between
* two levels gives Icarus two rising edges per clock edge.

.subckt mountfold INP INN VREFP VREFN VREFP_LADDER VREFN_LADDER CLK PD RESP RESN
+ CODE3 CODE2 CODE1 CODE0 READY VDD VSS
XCORE INP INN VREFP VREFN VREFP_LADDER VREFN_LADDER CLK PD RESP RESN
+ D1 D2 D3 D4 D5 D6 D7 D8 VDD VSS mountfold_core
ATOLOGIC [PD CLK D8 D7 D6 D5 D4 D3 D2 D1]
+ [PDL CLKL DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1] logic_in
ALOGIC [PDL CLKL DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1] [READYL CODEL3 CODEL2 CODEL1 CODEL0] logic
AFROMLOGIC [READYL CODEL3 CODEL2 CODEL1 CODEL0] [READY CODE3 CODE2 CODE1 CODE0] logic_out
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/mountfold_logic.vvp"]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends mountfold
