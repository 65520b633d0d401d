mountfold wakeup: clocks from PD falling to a settled residue and READY
* ==============================================================================
* wakeup.sp  wake-up after power-down, two PD phases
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
* Supplies and references, own source resistors for each stage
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
* Clock and power-down
* ------------------------------------------------------------------------------
* The run starts from an operating point with the bias on. PD is high from
* 0.5 ns and falls mid-P1 at 135 ns; it rises again at 1140 ns and falls at
* 1309 ns, 1 ns before the clock edge at 1310 ns. Both releases follow a short
* power-down, so the bench does not cover a release from a long one.
VCLK1   clks1  0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
RCLK1   clks1  clk1 50
VPD     pds    0 pwl(0 0 0.5n {vdd} 135n {vdd} 135.5n 0 1140n 0 1140.5n {vdd}
+ 1308.5n {vdd} 1309n 0)
RPD1    pds    pd1  50

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* +-0.2 V differential on alternate cycles, codes 6 and 2, so the residue
* swings between -0.2 and +0.2 V every cycle.
VCMP    cmp    0 {vcm}
VCMN    cmn    0 {vcm}
VSTP    inps   cmp pulse(-0.1 0.1 85n 1n 1n 99n 200n)
VSTN    cmn    inns pulse(-0.1 0.1 85n 1n 1n 99n 200n)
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
save v(resp) v(resn) v(inps) v(inns) v(clks1) v(pds) v(ready)
+ v(x1.xcore.p1e) v(x1.xcore.p2e)
+ v(x1.d1) v(x1.d2) v(x1.d3) v(x1.d4) v(x1.d5) v(x1.d6) v(x1.d7) v(x1.d8)
tran 0.1n 2280n 0 2n
wrdata wakeup.txt v(resp) v(resn) v(inps) v(inns) v(clks1) v(pds) v(ready)
+ v(x1.xcore.p1e) v(x1.xcore.p2e)
+ v(x1.d1) v(x1.d2) v(x1.d3) v(x1.d4) v(x1.d5) v(x1.d6) v(x1.d7) v(x1.d8)
.endc
.end
