OTA differential DC gain at +/-0.35 V output

* ==============================================================================
* ota.sp  OTA differential DC gain at +/-0.35 V output
* ==============================================================================

.include circuits/bias.spice

* ------------------------------------------------------------------------------
* Supplies and power-down
* ------------------------------------------------------------------------------
VDD     VDD      0     {vdd}
VLOW    LOW      0     0
VHIGH   HIGH     0     {vdd}
RPD     LOW      PD    100
RPDB    HIGH     PDB   100

* ------------------------------------------------------------------------------
* Ladder midpoint
* ------------------------------------------------------------------------------
VMID    MID      0     {vcm}
RMID    MID      VCM   6k

* ------------------------------------------------------------------------------
* Bias and OTA
* ------------------------------------------------------------------------------
XBIAS   PD PDB VCMI NBIAS VBN VBP VBOOSTN VBOOSTP VDD 0 bias
XOTA    SUMP SUMN OUTP OUTN CMFB TOPP TOPN BOTTOMP BOTTOMN VBN VBP VBOOSTN VBOOSTP
+       PD PDB VDD 0 ota

* switched capacitors as in P2
RTOPP   TOPP     VCM   1k
RTOPN   TOPN     VCM   1k
RBOTP   BOTTOMP  VBP   1k
RBOTN   BOTTOMN  VBP   1k
CNBIAS  NBIAS    0     100f

* ------------------------------------------------------------------------------
* DC feedback, inverting gain of one
* ------------------------------------------------------------------------------
* The drive sits at 2 Vcmi - VCM so the summing nodes rest at Vcmi. The 1 Gohm
* network loads each output far less than its own resistance of a few Mohm.
VDIFF   DIFF     0     dc 0 ac 0
BDRVP   DRVP     0     V = 2*v(VCMI) - v(VCM) + v(DIFF)/2
BDRVN   DRVN     0     V = 2*v(VCMI) - v(VCM) - v(DIFF)/2
RINP    DRVP     SUMP  1G
RINN    DRVN     SUMN  1G
RFBP    OUTP     SUMP  1G
RFBN    OUTN     SUMN  1G

* ------------------------------------------------------------------------------
* CMFB in DC
* ------------------------------------------------------------------------------
* DC analysis opens every capacitor, so the switched-capacitor CMFB has no DC
* solution of its own. Its settled state holds CMFB - Vout,cm = VBP - VCM, which
* this source imposes on the OTA's CMFB node, clamped to the rails so that the
* solver never visits a state above VDD.
BCMFB   CMFB     0    V = min(max(v(VBP) + (v(OUTP) + v(OUTN))/2 - v(VCM), 0), {vdd})

* A 1 Tohm shunt on every node lets the operating point converge through the
* four booster loops; it is five decades above the output resistance.
.option rshunt=1e12

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Drive for each output sign
* ------------------------------------------------------------------------------
* Each operating point is found by a DC sweep. The gain is then an AC run
* about it, because the summing-node difference at 90 dB is tens of nV, below
* the DC solver's tolerances.
dc VDIFF -0.41 0.41 0.04
let vout = v(OUTP) - v(OUTN)
meas dc drive_positive find v(DIFF) when vout=0.35
meas dc drive_negative find v(DIFF) when vout=-0.35
set positive_drive = $&drive_positive
set negative_drive = $&drive_negative

* ------------------------------------------------------------------------------
* Positive output
* ------------------------------------------------------------------------------
alter VDIFF dc = $positive_drive
alter VDIFF ac = 1
ac dec 1 1 10
let gain_positive = mag((v(OUTP) - v(OUTN)) / (v(SUMP) - v(SUMN)))
let positive_dc = gain_positive[0]
set positive = $&positive_dc

* ------------------------------------------------------------------------------
* Negative output
* ------------------------------------------------------------------------------
alter VDIFF dc = $negative_drive
ac dec 1 1 10
let gain_negative = mag((v(OUTP) - v(OUTN)) / (v(SUMP) - v(SUMN)))
let negative_dc = gain_negative[0]
set negative = $&negative_dc

let worst = negative_dc
if worst > $positive
  let worst = $positive
end
let dc_gain_db = 20 * log10(worst)
echo "gain at +0.35 V: $positive, at -0.35 V: $negative"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
