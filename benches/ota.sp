OTA differential DC gain at +/-0.35 V output

* ==============================================================================
* ota.sp  OTA differential DC gain at +/-0.35 V output
* ==============================================================================

.include circuits/bias.spice

* ------------------------------------------------------------------------------
* Supplies, controls in the amplification phase
* ------------------------------------------------------------------------------
VDD     VDD      0     {vdd}
VLOW    LOW      0     0
VHIGH   HIGH     0     {vdd}
RPD     LOW      PD    100
RPDB    HIGH     PDB   100
RP1     LOW      P1    100
RP1B    HIGH     P1B   100
RP1E    LOW      P1E   100
RP1EB   HIGH     P1EB  100
RP2     HIGH     P2    100
RP2B    LOW      P2B   100
RINIT   LOW      INIT  100
RINITB  HIGH     INITB 100

* ------------------------------------------------------------------------------
* Ladder midpoint
* ------------------------------------------------------------------------------
VMID    MID      0     {vcm}
RMID    MID      VCM   6k

* ------------------------------------------------------------------------------
* Bias and OTA
* ------------------------------------------------------------------------------
XBIAS   PD PDB VCMI NBIAS VBN VBP VBOOSTN VBOOSTP VDD 0 bias
XOTA    SUMP SUMN OUTP OUTN VCMI VCM VBN VBP VBOOSTN VBOOSTP
+       P1 P1B P1E P1EB P2 P2B INIT INITB PD PDB VDD 0 ota
CNBIAS  NBIAS    0     100f

* ------------------------------------------------------------------------------
* DC feedback, inverting gain of one
* ------------------------------------------------------------------------------
* The drive sits at 2 Vcmi - VCM so the summing nodes rest at Vcmi. The 1 Gohm
* network loads each output far less than its own resistance of a few Mohm.
VDIFF   DIFF     0     0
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
BCMFB   XOTA.CMFB 0    V = min(max(v(VBP) + (v(OUTP) + v(OUTN))/2 - v(VCM), 0), {vdd})

* A 1 Tohm shunt on every node lets the operating point converge through the
* four booster loops; it is five decades above the output resistance.
.option rshunt=1e12

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Positive output, differential drive near -0.35 V
* ------------------------------------------------------------------------------
dc VDIFF -0.354 -0.346 0.001
let vout = v(OUTP) - v(OUTN)
let vin = v(SUMP) - v(SUMN)
let gain = deriv(vout) / deriv(vin)
meas dc gain_positive find gain when vout=0.35
let magnitude = abs(gain_positive)
set positive = $&magnitude

* ------------------------------------------------------------------------------
* Negative output
* ------------------------------------------------------------------------------
dc VDIFF 0.346 0.354 0.001
let vout = v(OUTP) - v(OUTN)
let vin = v(SUMP) - v(SUMN)
let gain = deriv(vout) / deriv(vin)
meas dc gain_negative find gain when vout=-0.35

let worst = abs(gain_negative)
if worst > $positive
  let worst = $positive
end
let dc_gain_db = 20 * log10(worst)
echo "gain at +0.35 V: $positive, at -0.35 V: $&gain_negative"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
