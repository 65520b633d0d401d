mountfold power: converting, then power-down with the clock held high and low
* ==============================================================================
* power.sp  active power and power-down current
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
VDD     vdd    0 {vdd}
VREFPS  refp   0 {vcm + vref/2}
VREFNS  refn   0 {vcm - vref/2}
VLADPS  ladp   0 {vcm + vref/2}
VLADNS  ladn   0 {vcm - vref/2}
VDDL    vddl   0 {vdd}
RREFP   refp   refp1   10
RREFN   refn   refn1   10
RLADP   ladp   ladp1   10
RLADN   ladn   ladn1   10

* ------------------------------------------------------------------------------
* Clock and power-down
* ------------------------------------------------------------------------------
* Six cycles converting, PD from 630 ns, clock held high to 3 us, then low to
* 5.4 us. The leakage of nodes left floating by PD decays over microseconds, so
* each window is read at the end of its hold.
VCLK    clks   0 pwl(0 0 10n 0 10.5n {vdd} 60n {vdd} 60.5n 0 110n 0 110.5n {vdd}
+ 160n {vdd} 160.5n 0 210n 0 210.5n {vdd} 260n {vdd} 260.5n 0 310n 0 310.5n {vdd}
+ 360n {vdd} 360.5n 0 410n 0 410.5n {vdd} 460n {vdd} 460.5n 0 510n 0 510.5n {vdd}
+ 560n {vdd} 560.5n 0 610n 0 610.5n {vdd} 3000n {vdd} 3000.5n 0)
RCLK    clks   clk  50
VPD     pds    0 pwl(0 0 0.5n {vdd} 5n {vdd} 5.5n 0 630n 0 630.5n {vdd})
RPD     pds    pd   50

* ------------------------------------------------------------------------------
* Input and stage
* ------------------------------------------------------------------------------
* +-0.2 V differential on alternate cycles, codes 6 and 2, so the residue
* swings between -0.2 and +0.2 V every cycle.
VCMP    cmp    0 {vcm}
VCMN    cmn    0 {vcm}
VSTP    inps   cmp pulse(-0.1 0.1 85n 1n 1n 99n 200n)
VSTN    cmn    inns pulse(-0.1 0.1 85n 1n 1n 99n 200n)
RINP    inps   inp  50
RINN    inns   inn  50
X1 inp inn refp1 refn1 ladp1 ladn1 clk pd resp resn code3 code2 code1 code0 ready vdd 0 mountfold

* the load runs on this stage's own phases, swapped, from its own supply and
* references, so that none of its current is counted, and its missing OTA
* holds its outputs at VCM
VLOADCM loadcm 0 {vcm}
VREFPL  refpls 0 {vcm + vref/2}
VREFNL  refnls 0 {vcm - vref/2}
RREFPL  refpls refpl   10
RREFNL  refnls refnl   10
X2 resp resn refpl refnl x1.xcore.p2 x1.xcore.p2b x1.xcore.p2e x1.xcore.p2eb
+ x1.xcore.p1 x1.xcore.p1b pd x1.xcore.pdb loadcm vddl 0 next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vrefps) i(vrefns) i(vladps) i(vladns)
+ v(x1.d1) v(x1.d2) v(x1.d3) v(x1.d4) v(x1.d5) v(x1.d6) v(x1.d7) v(x1.d8)
+ v(x1.xcore.db1) v(x1.xcore.db2) v(x1.xcore.db3) v(x1.xcore.db4)
+ v(x1.xcore.db5) v(x1.xcore.db6) v(x1.xcore.db7) v(x1.xcore.db8)
tran 0.1n 5400n 0 5n
wrdata power.txt i(vdd) i(vrefps) i(vrefns) i(vladps) i(vladns)
+ v(x1.d1) v(x1.d2) v(x1.d3) v(x1.d4) v(x1.d5) v(x1.d6) v(x1.d7) v(x1.d8)
+ v(x1.xcore.db1) v(x1.xcore.db2) v(x1.xcore.db3) v(x1.xcore.db4)
+ v(x1.xcore.db5) v(x1.xcore.db6) v(x1.xcore.db7) v(x1.xcore.db8)
.endc
.end
