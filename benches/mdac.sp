mountfold mdac: closed-loop gain error and residue offset with fixed codes
* ==============================================================================
* mdac.sp  MDAC gain error and offset on code 4
* ==============================================================================

.include circuits/mdac.spice
.include circuits/phases.spice
.include circuits/bias.spice
.include circuits/ladder.spice
.include circuits/bootstrap.spice
.include circuits/unit_switches.spice
.include circuits/capacitor_array.spice
.include circuits/ota.spice
.include circuits/ota_switches.spice
.include benches/next_stage.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDD     vdd    0 {vdd}
VREFPS  refp   0 {vcm + vref/2}
VREFNS  refn   0 {vcm - vref/2}
RREFP1  refp   refp1   10
RREFN1  refn   refn1   10
RLADP1  refp   ladp1   10
RLADN1  refn   ladn1   10
RREFP2  refp   refp2   10
RREFN2  refn   refn2   10

* ------------------------------------------------------------------------------
* Clock, power-down and INIT
* ------------------------------------------------------------------------------
* The run starts in P1 with PD low, so the operating point holds the bias
* settled and the top plates on Vcmi, and the residues of the second and third
* cycles are settled. The CMFB node holds only charge, so a
* 1 MH choke from a source at the switched capacitors' steady state,
* CMFB - Vout,cm = VBP - VCM, gives it a DC level, and passes no current in
* the transient. INIT stays low.
VCLK    clks   0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)
RCLK    clks   clk  50
VPD     pds    0 0
RPD     pds    pd   50
VINIT   inits  0 0
RINIT   inits  init 50
BCMFB   cmfbdc 0 V = min(max(v(vbp) + (v(resp) + v(resn))/2 - v(vcm), 0), {vdd})
LCMFB   cmfbdc xmdac.cmfb 1e6

* The outputs start from VCM and the summing nodes near Vcmi, with more DC
* iterations, because under mismatch the solver otherwise fails to find the
* operating point and falls back, again and again, to transient ones.
.nodeset v(resp)={vcm} v(resn)={vcm} v(xmdac.sump)=1 v(xmdac.sumn)=1
.option itl1=500 itl2=500

* ------------------------------------------------------------------------------
* Decisions of code 4
* ------------------------------------------------------------------------------
* Comparators 1 to 4 high and 5 to 8 low, each rail set 2.5 ns after CLK falls,
* as the latch decides, and reset as P1 begins.
VDH     dhs    0 pulse(0 {vdd} 52.5n 0.2n 0.2n 47.3n 100n)
RDH     dhs    dhigh 50
VDL     dls    0 0
RDL     dls    dlow  50

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* +0.0525 and -0.0525 V differential in alternate cycles, so the residue
* alternates between +0.21 and -0.21 V. Each level changes in P2.
VCMP    cmp    0 {vcm}
VCMN    cmn    0 {vcm}
VSTP    inps   cmp pulse(0.02625 -0.02625 75n 1n 1n 99n 200n)
VSTN    cmn    inns pulse(0.02625 -0.02625 75n 1n 1n 99n 200n)
RINP    inps   inp  50
RINN    inns   inn  50

* ------------------------------------------------------------------------------
* MDAC with its phases, bias, ladder midpoint and load
* ------------------------------------------------------------------------------
* The phases drive the MDAC and the next stage only. The comparators' load on
* them is left out, so the edges here are somewhat faster than in the stage.
XPHASES clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb latch latchb init_unused initb_unused pdb vdd 0 phases
XBIAS   pd pdb vcmi nbias vbn vbp vboostn vboostp vdd 0 bias
XLADDER ladp1 ladn1 t1 t3 t5 t7 t9 t11 t13 t15 vcm pd pdb vdd 0 ladder
XMDAC   inp inn gatep gaten resp resn dhigh dhigh dhigh dhigh dlow dlow dlow dlow
+       dlow dlow dlow dlow dhigh dhigh dhigh dhigh p1 p1b p1e p1eb p2 p2b refp1 refn1
+       vcmi vcm vbn vbp vboostn vboostp init pd pdb vdd 0 mdac
CNBIAS  nbias  0 0.4p                                 $ eight comparator tails' gates

* the load runs on the stage's phases, swapped, and its missing OTA holds its
* outputs at VCM
VLOADCM loadcm 0 {vcm}
XLOAD   resp resn refp2 refn2 p2 p2b p2e p2eb p1 p1b pd pdb loadcm vdd 0 next_stage

.control
set num_threads=1
save v(resp) v(resn) v(p2e) v(vdd)
tran 0.1n 305n 0 2n

* ------------------------------------------------------------------------------
* Residues at the ends of the second and third P2
* ------------------------------------------------------------------------------
let half = v(vdd)[0]/2
let residue = v(resp) - v(resn)
meas tran t_second when v(p2e)=$&half fall=2
meas tran t_third  when v(p2e)=$&half fall=3
meas tran r_second find residue at=$&t_second
meas tran r_third  find residue at=$&t_third

let ideal = 4*0.0525
let offset = ((r_second + ideal) + (r_third - ideal))/2
let gain_error = ((r_third - r_second)/(2*ideal) - 1)*100
let offset_mag = abs(offset)*1e3
let offset_signed = offset*1e3
let gain_mag = abs(gain_error)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "offset_mv = $&offset_mag"
echo "offset_signed_mv = $&offset_signed"
echo "gain_error_pct = $&gain_mag"
echo "gain_error_signed_pct = $&gain_error"
.endc
.end
