Amplification-phase loop gains of the OTA: differential, common mode, boosters

* ==============================================================================
* loop.sp  differential, CMFB and booster loop phase margins
* ==============================================================================

.include circuits/mdac.spice
.include circuits/ota_switches.spice

* ------------------------------------------------------------------------------
* Supplies, references and phase
* ------------------------------------------------------------------------------
* PHASE is 1 for the amplification phase (P2) and 0 for sampling (P1). The
* switch gates that the bootstrap cells drive in the stage are held here at
* their boosted levels, the level they pass plus VDD.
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
VINS    INS      0     {vcm}
RINP    INS      INP   50
RINN    INS      INN   50
BP2     P2       0     V = v(PHASE) * {vdd}
BP2B    P2B      0     V = (1 - v(PHASE)) * {vdd}

* ------------------------------------------------------------------------------
* Stage: bias and the MDAC on mid code, units 1 to 4 high
* ------------------------------------------------------------------------------
BP1     P1       0     V = (1 - v(PHASE)) * {vdd}
BP1B    P1B      0     V = v(PHASE) * {vdd}
XBIAS   PD PDB VCMI NBIAS VBN VBP VBOOSTN VBOOSTP VDD 0 bias
XMDAC   INP INN INGATE INGATE OUTP OUTN VDD VDD VDD VDD 0 0 0 0 0 0 0 0 VDD VDD VDD VDD
+       P1 P1B P1 P1B P2 P2B VREFP VREFN VCMI VCM VBN VBP VBOOSTN VBOOSTP INIT PD PDB VDD 0 mdac
CNBIAS  NBIAS      0   0.4p

* The MDAC's own bootstraps have no steady state in an AC run, so their gates
* are held at their boosted levels, the level passed plus VDD.
BINGATE INGATE     0   V = (1 - v(PHASE)) * ({vcm} + {vdd})
BTOPG   XMDAC.TOPGATE    0   V = (1 - v(PHASE)) * (v(VCMI) + {vdd})
BSHORTG XMDAC.SHORTGATE  0   V = (1 - v(PHASE)) * (v(VCM) + {vdd})
BBOTG   XMDAC.BOTTOMGATE 0   V = (1 - v(PHASE)) * (v(VBP) + {vdd})
BREFG   XMDAC.REFGATE    0   V = v(PHASE) * (v(VCM) + {vdd})
BBIASG  XMDAC.BIASGATE   0   V = v(PHASE) * (v(VBP) + {vdd})

* ------------------------------------------------------------------------------
* Next stage's sampling network as load
* ------------------------------------------------------------------------------
* Its input switches are bootstrapped, so their gates follow the residue at
* VDD above it. It samples in this stage's P2 and holds its outputs at VCM.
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
* level at Vcmi and close the loop in DC. Above 1 kHz they are open.
BDRVP   DRVP     0     V = 2*v(VCMI) - v(VCM)
RDRVP   DRVP     XMDAC.SUMP 1G
RDRVN   DRVP     XMDAC.SUMN 1G
RFBP    OUTP     XMDAC.SUMP 1G
RFBN    OUTN     XMDAC.SUMN 1G

* The switched-capacitor CMFB's DC state, CMFB - Vout,cm = VBP - VCM, comes
* through a 1 MH choke that is open at every frequency analysed.
BCMFB   CMFBDC   0     V = min(max(v(VBP) + (v(OUTP) + v(OUTN))/2 - v(VCM), 0), {vdd})
LCMFB   CMFBDC   XMDAC.CMFB  1e6
.option rshunt=1e12

* The sparse solver and more DC iterations, because with KLU, or with the
* default 100 iterations in P1, the operating points at ss and -20 C fail to
* converge and fall back to transient ones.
.option sparse itl1=500 itl2=500

* The operating point starts from the settled state, because at ss and -20 C
* the solver otherwise stops on a state with the outputs at 0.66 V.
.nodeset v(OUTP)={vcm} v(OUTN)={vcm} v(XMDAC.SUMP)=1 v(XMDAC.SUMN)=1

* The load's top plates and comparator plates float while it holds (P1), so
* 1 Gohm paths give them a DC level.
RLSUMP  LSUMP    LVCMI 1G
RLSUMN  LSUMN    LVCMI 1G
RLCBP   LCBP     LVCMI 1G
RLCBN   LCBN     LVCMI 1G

* ------------------------------------------------------------------------------
* Differential loop gain as the product of the OTA's gain and the feedback
* ------------------------------------------------------------------------------
* The summing node is one net of the drawn MDAC, from the array's top plates to
* the OTA's gates, so the loop is not broken. A differential current into the
* summing nodes gives the OTA's in-circuit gain, output over summing node, and
* the outputs forced from an ideal source give the capacitive feedback factor.
IINJ    XMDAC.SUMN XMDAC.SUMP DC 0 AC 0
VFORCED FORCED   0     DC 0 AC 0.5
CFORCED FORCED   XFORCED 1
RFDP    XFORCED  OUTP  1e12
EFDN    FORCEDN  0     FORCED 0 -1
CFORCEN FORCEDN  XFORCEN 1
RFDN    XFORCEN  OUTN  1e12

* ------------------------------------------------------------------------------
* Forcing sources for the inner loops
* ------------------------------------------------------------------------------
* The CMFB loop closes inside the OTA, so it is taken as the product of its two
* halves, each driven from an ideal source at the node where it starts. RF* is
* 1e12 except in the run that forces that node.
VFORCE  FORCE    0     DC 0 AC 1
CFORCE  FORCE    XFORCE 1
RFOUTP  XFORCE   OUTP  1e12
RFOUTN  XFORCE   OUTN  1e12
RFCMFB  XFORCE   XMDAC.CMFB 1e12
RFBSTN  XFORCE   VBOOSTN 1e12
RFBSTP  XFORCE   VBOOSTP 1e12

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Common-mode loop in P1
* ------------------------------------------------------------------------------
* In P1 the outputs are shorted, the next stage is off the outputs and the
* switched capacitors sit between the outputs and CMFB. It is measured first,
* from the node set, because at ss and -20 C an operating point in P1 after
* the P2 runs fails to converge.
alter rfoutp = 1e-3
alter rfoutn = 1e-3
ac dec 40 1k 10g
let sense_p1 = v(XMDAC.CMFB) / v(FORCE)
set sense_plot = $curplot
alter rfoutp = 1e12
alter rfoutn = 1e12
alter rfcmfb = 1e-3
ac dec 40 1k 10g
let drive = (v(OUTP) + v(OUTN)) / 2 / v(FORCE)
let loop = -drive * {$sense_plot}.sense_p1
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac cm1_unity when magnitude=0 cross=last
meas ac cm1_phase find phase when magnitude=0 cross=last
let cm1_margin = 180 + cm1_phase
set cm1_pm = $&cm1_margin
set cm1_hz = $&cm1_unity
alter rfcmfb = 1e12
alter vphase dc = 1

* ------------------------------------------------------------------------------
* Differential loop in P2
* ------------------------------------------------------------------------------
alter iinj ac = 1u
ac dec 40 1k 10g
let gain = -(v(OUTP) - v(OUTN)) / (v(XMDAC.SUMP) - v(XMDAC.SUMN))
set gain_plot = $curplot
alter iinj ac = 0
alter rfdp = 1e-3
alter rfdn = 1e-3
ac dec 40 1k 10g
let feedback = (v(XMDAC.SUMP) - v(XMDAC.SUMN)) / (v(OUTP) - v(OUTN))
let loop = {$gain_plot}.gain * feedback
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac diff_unity when magnitude=0 cross=last
meas ac diff_phase find phase when magnitude=0 cross=last
let diff_margin = 180 + diff_phase
let loop_unity_mhz = diff_unity / 1e6
set diff_pm = $&diff_margin
set diff_mhz = $&loop_unity_mhz
* feedback factor at 1 MHz and loop gain at 1 kHz, for the error model
let feedback_mag = mag(feedback)
meas ac beta_1meg find feedback_mag at=1e6
let loop_gain_low = magnitude[0]
set beta = $&beta_1meg
set loop_gain_low = $&loop_gain_low
alter rfdp = 1e12
alter rfdn = 1e12

* ------------------------------------------------------------------------------
* Common-mode loop in P2, output to CMFB and CMFB to output
* ------------------------------------------------------------------------------
alter rfoutp = 1e-3
alter rfoutn = 1e-3
ac dec 40 1k 10g
let sense_p2 = v(XMDAC.CMFB) / v(FORCE)
set sense_plot = $curplot
alter rfoutp = 1e12
alter rfoutn = 1e12
alter rfcmfb = 1e-3
ac dec 40 1k 10g
let drive = (v(OUTP) + v(OUTN)) / 2 / v(FORCE)
let loop = -drive * {$sense_plot}.sense_p2
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac cm2_unity when magnitude=0 cross=last
meas ac cm2_phase find phase when magnitude=0 cross=last
let cm2_margin = 180 + cm2_phase
set cm2_pm = $&cm2_margin
set cm2_hz = $&cm2_unity
alter rfcmfb = 1e12

* ------------------------------------------------------------------------------
* Boosters in P2, driven at their reference inputs
* ------------------------------------------------------------------------------
* With the loop closed, the booster pair sees only VBOOSTN - SOURCEP, so the
* ratio of the cascode source to that difference is the return ratio of the
* booster input pair.
alter rfbstn = 1e-3
ac dec 40 1k 10g
let loop = v(XMDAC.XOTA.SOURCEP) / (v(VBOOSTN) - v(XMDAC.XOTA.SOURCEP))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac boostn_unity when magnitude=0 cross=last
meas ac boostn_phase find phase when magnitude=0 cross=last
let boostn_margin = 180 + boostn_phase
set boostn_pm = $&boostn_margin
set boostn_hz = $&boostn_unity
alter rfbstn = 1e12

alter rfbstp = 1e-3
ac dec 40 1k 10g
let loop = v(XMDAC.XOTA.DRAINP) / (v(VBOOSTP) - v(XMDAC.XOTA.DRAINP))
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac boostp_unity when magnitude=0 cross=last
meas ac boostp_phase find phase when magnitude=0 cross=last
let boostp_margin = 180 + boostp_phase
set boostp_pm = $&boostp_margin
set boostp_hz = $&boostp_unity
alter rfbstp = 1e12

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let booster_worst = $boostn_pm
if $boostp_pm < $boostn_pm
  let booster_worst = $boostp_pm
end
let cm_worst = $cm2_pm
if $cm1_pm < $cm2_pm
  let cm_worst = $cm1_pm
end
echo "CMFB unity $cm2_hz Hz in P2 and $cm1_hz Hz in P1, margins $cm2_pm and $cm1_pm deg"
echo "boosters unity $boostn_hz Hz and $boostp_hz Hz, margins $boostn_pm and $boostp_pm deg"
echo "loop_unity_mhz = $diff_mhz"
echo "phase_margin_deg = $diff_pm"
echo "feedback_factor = $beta"
echo "loop_gain_db = $loop_gain_low"
echo "cm_phase_margin_deg = $&cm_worst"
echo "booster_phase_margin_deg = $&booster_worst"
.endc

.end
