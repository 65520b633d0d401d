Sampling and amplification noise of the stage, a .noise estimate

* ==============================================================================
* noise.sp  sampled charge noise in P1, output noise in P2
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, references and phase
* ------------------------------------------------------------------------------
* PHASE is 0 for sampling (P1) and 1 for amplification (P2). The switch gates
* that the bootstrap cells drive are held at their boosted levels, as in the
* loop bench, by sources that make no noise.
VDD     VDD      0     {vdd}
VPD     PD       0     0
VPDB    PDB      0     {vdd}
VPHASE  PHASE    0     0
VINIT   INIT     0     0
VMID    MID      0     {vcm}
RMID    MID      VCM   6k
VREFPS  REFPS    0     {vcm + vref/2}
VREFNS  REFNS    0     {vcm - vref/2}
RREFP   REFPS    VREFP 10
RREFN   REFNS    VREFN 10
VINS    INS      0     dc {vcm} ac 1
RINP    INS      INP   50
RINN    INS      INN   50
BP2     P2       0     V = v(PHASE) * {vdd}
BP2B    P2B      0     V = (1 - v(PHASE)) * {vdd}

* ------------------------------------------------------------------------------
* Stage: bias, OTA, its switches, capacitor array and unit switches
* ------------------------------------------------------------------------------
XBIAS   PD PDB VCMI NBIAS VBN VBP VBOOSTN VBOOSTP VDD 0 bias
XOTA    SUMP SUMN OUTP OUTN CMFB TOPP TOPN BOTTOMP BOTTOMN VBN VBP VBOOSTN VBOOSTP
+       PD PDB VDD 0 ota
XOTASW  TOPSWP TOPSWN OUTP OUTN TOPP TOPN BOTTOMP BOTTOMN CMFB VCMI VCM VBP
+       TOPGATE SHORTGATE REFGATE BOTTOMGATE BIASGATE INIT 0 ota_switches
BTOPG   TOPGATE    0   V = (1 - v(PHASE)) * (v(VCMI) + {vdd})
BSHORTG SHORTGATE  0   V = (1 - v(PHASE)) * (v(VCM) + {vdd})
BBOTG   BOTTOMGATE 0   V = (1 - v(PHASE)) * (v(VBP) + {vdd})
BREFG   REFGATE    0   V = v(PHASE) * (v(VCM) + {vdd})
BBIASG  BIASGATE   0   V = v(PHASE) * (v(VBP) + {vdd})
CNBIAS  NBIAS      0   0.4p

XARRAY  BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8
+       SUMP SUMN OUTP OUTN 0 capacitor_array
* mid code: units 1 to 4 high
BINGATE INGATE   0     V = (1 - v(PHASE)) * ({vcm} + {vdd})
XSW1 INP INN INGATE INGATE BP1 BN1 VDD 0 P2 P2B VREFP VREFN VDD 0 unit_switches
XSW2 INP INN INGATE INGATE BP2 BN2 VDD 0 P2 P2B VREFP VREFN VDD 0 unit_switches
XSW3 INP INN INGATE INGATE BP3 BN3 VDD 0 P2 P2B VREFP VREFN VDD 0 unit_switches
XSW4 INP INN INGATE INGATE BP4 BN4 VDD 0 P2 P2B VREFP VREFN VDD 0 unit_switches
XSW5 INP INN INGATE INGATE BP5 BN5 0 VDD P2 P2B VREFP VREFN VDD 0 unit_switches
XSW6 INP INN INGATE INGATE BP6 BN6 0 VDD P2 P2B VREFP VREFN VDD 0 unit_switches
XSW7 INP INN INGATE INGATE BP7 BN7 0 VDD P2 P2B VREFP VREFN VDD 0 unit_switches
XSW8 INP INN INGATE INGATE BP8 BN8 0 VDD P2 P2B VREFP VREFN VDD 0 unit_switches

* ------------------------------------------------------------------------------
* Sampled charge
* ------------------------------------------------------------------------------
* The summing node's charge changes only through its top-plate switch, so the
* charge frozen when P1E falls is the integral of that switch's current. Each
* side's current is integrated on CQ, so v(QDIFF) is the differential charge
* over 1 pF.
VQP     TOPSWP   SUMP  0
VQN     TOPSWN   SUMN  0
FQP     0        QDIFF VQP 1
FQN     QDIFF    0     VQN 1
CQ      QDIFF    0     1p
RQ      QDIFF    0     1e15 noisy=0

* ------------------------------------------------------------------------------
* Next stage's sampling network as load
* ------------------------------------------------------------------------------
BLGATEP LGATEP   0     V = v(PHASE) * (v(OUTP) + {vdd})
BLGATEN LGATEN   0     V = v(PHASE) * (v(OUTN) + {vdd})
BLTOPG  LTOPG    0     V = v(PHASE) * (v(LVCMI) + {vdd})
VLCM    LCM      0     {vcm}
XLBIAS  PD PDB LVCMI LNBIAS LVBN LVBP LVBOOSTN LVBOOSTP VDD 0 bias
CLNBIAS LNBIAS   0     0.4p
XLSW1 OUTP OUTN LGATEP LGATEN LBP1 LBN1 VDD 0 P2B P2 VREFP VREFN VDD 0 unit_switches
XLSW2 OUTP OUTN LGATEP LGATEN LBP2 LBN2 VDD 0 P2B P2 VREFP VREFN VDD 0 unit_switches
XLSW3 OUTP OUTN LGATEP LGATEN LBP3 LBN3 VDD 0 P2B P2 VREFP VREFN VDD 0 unit_switches
XLSW4 OUTP OUTN LGATEP LGATEN LBP4 LBN4 VDD 0 P2B P2 VREFP VREFN VDD 0 unit_switches
XLSW5 OUTP OUTN LGATEP LGATEN LBP5 LBN5 0 VDD P2B P2 VREFP VREFN VDD 0 unit_switches
XLSW6 OUTP OUTN LGATEP LGATEN LBP6 LBN6 0 VDD P2B P2 VREFP VREFN VDD 0 unit_switches
XLSW7 OUTP OUTN LGATEP LGATEN LBP7 LBN7 0 VDD P2B P2 VREFP VREFN VDD 0 unit_switches
XLSW8 OUTP OUTN LGATEP LGATEN LBP8 LBN8 0 VDD P2B P2 VREFP VREFN VDD 0 unit_switches
XLARRAY LBP1 LBP2 LBP3 LBP4 LBP5 LBP6 LBP7 LBP8 LBN1 LBN2 LBN3 LBN4 LBN5 LBN6 LBN7 LBN8
+       LSUMP LSUMN LCM LCM 0 capacitor_array
XLTOPP  LSUMP LTOPG LVCMI 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the stage's top-plate switch
XLTOPN  LSUMN LTOPG LVCMI 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XLTOPP

* eight comparator input networks per side, lumped as in the next-stage load
XLCMPPN OUTP LGATEP LCBP 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  $ eight comparator input switches
XLCMPNN OUTN LGATEN LCBN 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  $ as XLCMPPN
XLCHOLDP LCBP 0 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8  $ eight 30 fF hold capacitors
XLCHOLDN LCBN 0 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8  $ as XLCHOLDP
XLCINP  LVCMI LCBP sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ eight 50 fF input capacitors
XLCINN  LVCMI LCBN sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ as XLCINP
CWLCBP  LCBP     0   72f
CWLCBN  LCBN     0   72f

* ------------------------------------------------------------------------------
* DC operating point
* ------------------------------------------------------------------------------
* The summing nodes hold only charge in P2, so 1 Gohm paths give them a DC
* level at Vcmi. They make no noise, because on a floating node their noise
* would swamp the kT/C being measured.
BDRVP   DRVP     0     V = 2*v(VCMI) - v(VCM)
RDRVP   DRVP     SUMP  1G noisy=0
RDRVN   DRVP     SUMN  1G noisy=0
RFBP    OUTP     SUMP  1G noisy=0
RFBN    OUTN     SUMN  1G noisy=0

* The switched-capacitor CMFB's DC state comes through a 1 MH choke, as in
* the loop bench.
BCMFB   CMFBDC   0     V = min(max(v(VBP) + (v(OUTP) + v(OUTN))/2 - v(VCM), 0), {vdd})
LCMFB   CMFBDC   CMFB  1e6
.option rshunt=1e12

* KLU breaks .noise, so this deck uses the sparse solver, with the loop
* bench's iteration limits and node set for ss at -20 C.
.option sparse itl1=500 itl2=500
.nodeset v(OUTP)={vcm} v(OUTN)={vcm} v(SUMP)=1 v(SUMN)=1

RLSUMP  LSUMP    LVCMI 1G noisy=0
RLSUMN  LSUMN    LVCMI 1G noisy=0
RLCBP   LCBP     LVCMI 1G noisy=0
RLCBN   LCBN     LVCMI 1G noisy=0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Sampling phase, charge on the summing nodes
* ------------------------------------------------------------------------------
* Noise below the 1 kHz start falls under the lowest bin of the model's
* 8192-sample record, where it reads as offset.
noise v(QDIFF) VINS dec 20 1k 100g
let sampled_charge = onoise_total * 1e-12
echo "sampled_charge_c = $&sampled_charge"

* ------------------------------------------------------------------------------
* Amplification phase, differential output
* ------------------------------------------------------------------------------
alter vphase dc = 1
noise v(OUTP, OUTN) VINS dec 20 1k 100g
let output_noise = onoise_total
echo "output_noise_v = $&output_noise"
.endc

.end
