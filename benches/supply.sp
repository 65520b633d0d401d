mountfold supply: input-referred rejection of a 2 MHz, 20 mV supply ripple
* ==============================================================================
* supply.sp  residue error under a 2 MHz supply ripple
* ==============================================================================

.include circuits/mountfold.spice
.include circuits/mdac.spice
.include circuits/phases.spice
.include circuits/bias.spice
.include circuits/ladder.spice
.include circuits/comparator.spice
.include circuits/bootstrap.spice
.include circuits/unit_switches.spice
.include circuits/capacitor_array.spice
.include circuits/ota.spice
.include circuits/ota_switches.spice
.include benches/next_stage.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* The stage and its load share the rippled supply. The ripple starts before
* the first sampling instant after READY and runs over the ten samples, two of
* its periods.
VDDR    vdd    0 sin({vdd} 0.02 2e6 700n)
VREFPS  refp   0 {vcm + vref/2}
VREFNS  refn   0 {vcm - vref/2}
RREFP1  refp   refp1   10
RREFN1  refn   refn1   10
RLADP1  refp   ladp1   10
RLADN1  refn   ladn1   10
RREFP2  refp   refp2   10
RREFN2  refn   refn2   10

* ------------------------------------------------------------------------------
* Clock and power-down
* ------------------------------------------------------------------------------
* A short PD pulse resets the logic and starts INIT.
VCLK1   clks1  0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
RCLK1   clks1  clk1 50
VPD     pds    0 pwl(0 0 0.5n {vdd} 5n {vdd} 5.5n 0)
RPD1    pds    pd1  50

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* Two levels 10 mV below the thresholds of comparators 5 and 7 alternate, so
* the codes and the logic switch every cycle while the residue stays at
* +0.21 V. An error that the ripple modulates in proportion to the residue then
* stays at 2 MHz, where a residue that changed sign would move it to 3 MHz.
VCMP    cmp    0 {vcm}
VCMN    cmn    0 {vcm}
VSTP    inps   cmp pulse({(vref/8 - 0.01)/2} {(5*vref/8 - 0.01)/2} 85n 1n 1n 99n 200n)
VSTN    cmn    inns pulse({(vref/8 - 0.01)/2} {(5*vref/8 - 0.01)/2} 85n 1n 1n 99n 200n)
RINP    inps   inp  50
RINN    inns   inn  50

* ------------------------------------------------------------------------------
* Stage under test and its load
* ------------------------------------------------------------------------------
X1 inp inn refp1 refn1 ladp1 ladn1 clk1 pd1 resp resn code3 code2 code1 code0 ready vdd 0 mountfold
* the load runs on this stage's own phases, swapped, and its missing OTA holds
* its outputs at VCM
VLOADCM loadcm 0 {vcm}
X2 resp resn refp2 refn2 x1.xcore.p2 x1.xcore.p2b x1.xcore.p2e x1.xcore.p2eb
+ x1.xcore.p1 x1.xcore.p1b pd1 x1.xcore.pdb loadcm vdd 0 next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(resp) v(resn) v(inps) v(inns) v(x1.xcore.p1e) v(x1.xcore.p2e) v(ready)
+ v(x1.d1) v(x1.d2) v(x1.d3) v(x1.d4) v(x1.d5) v(x1.d6) v(x1.d7) v(x1.d8)
tran 0.1n 1720n 0 2n
wrdata supply.txt v(vdd) v(resp) v(resn) v(inps) v(inns) v(x1.xcore.p1e) v(x1.xcore.p2e) v(ready)
+ v(x1.d1) v(x1.d2) v(x1.d3) v(x1.d4) v(x1.d5) v(x1.d6) v(x1.d7) v(x1.d8)
.endc
.end
