mountfold staircase: 16 points about the thresholds, loaded by a second stage
* ==============================================================================
* staircase.sp  residue error and codes on a 16-point staircase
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
* Clocks and power-down
* ------------------------------------------------------------------------------
* A short PD pulse resets the logic and starts INIT.
VCLK1   clks1  0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
RCLK1   clks1  clk1 50
VPD     pds    0 pwl(0 0 0.5n {vdd} 5n {vdd} 5.5n 0)
RPD1    pds    pd1  50

* ------------------------------------------------------------------------------
* Input staircase
* ------------------------------------------------------------------------------
* The first level is held until READY has risen on the 8th edge at 710 ns,
* then one level a cycle, changed in P2 and held through the next sampling
* instant. Each source is half the differential level about vcm, moved by
* input_cm_shift where a crossing runs the input at another common mode.
.param input_cm_shift=0
VCMP    cmp    0 {vcm + input_cm_shift}
VCMN    cmn    0 {vcm + input_cm_shift}
VSTP    inps   cmp pwl(0 -0.22375 785n -0.22375 786n -0.21375 885n -0.21375 886n -0.16125 985n -0.16125
+ 986n -0.15125 1085n -0.15125 1086n -0.09875 1185n -0.09875 1186n -0.08875 1285n
+ -0.08875 1286n -0.03625 1385n -0.03625 1386n -0.02625 1485n -0.02625 1486n
+ 0.02625 1585n 0.02625 1586n 0.03625 1685n 0.03625 1686n 0.08875 1785n 0.08875
+ 1786n 0.09875 1885n 0.09875 1886n 0.15125 1985n 0.15125 1986n 0.16125 2085n
+ 0.16125 2086n 0.21375 2185n 0.21375 2186n 0.22375 2285n 0.22375 2286n 0)
VSTN    cmn    inns pwl(0 -0.22375 785n -0.22375 786n -0.21375 885n -0.21375 886n -0.16125 985n -0.16125
+ 986n -0.15125 1085n -0.15125 1086n -0.09875 1185n -0.09875 1186n -0.08875 1285n
+ -0.08875 1286n -0.03625 1385n -0.03625 1386n -0.02625 1485n -0.02625 1486n
+ 0.02625 1585n 0.02625 1586n 0.03625 1685n 0.03625 1686n 0.08875 1785n 0.08875
+ 1786n 0.09875 1885n 0.09875 1886n 0.15125 1985n 0.15125 1986n 0.16125 2085n
+ 0.16125 2086n 0.21375 2185n 0.21375 2186n 0.22375 2285n 0.22375 2286n 0)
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
save v(resp) v(resn) v(inps) v(inns) v(x1.xcore.p1e) v(x1.xcore.p2e)
+ v(x1.d1) v(x1.d2) v(x1.d3) v(x1.d4) v(x1.d5) v(x1.d6) v(x1.d7) v(x1.d8)
+ v(code3) v(code2) v(code1) v(code0) v(refp) v(refp1) v(refn) v(refn1)
+ v(ready) v(x1.xcore.xmdac.sump) v(x1.xcore.xmdac.sumn) v(x1.xcore.vcm)
tran 0.1n 2370n 0 2n
wrdata staircase.txt v(resp) v(resn) v(inps) v(inns) v(x1.xcore.p1e) v(x1.xcore.p2e)
+ v(x1.d1) v(x1.d2) v(x1.d3) v(x1.d4) v(x1.d5) v(x1.d6) v(x1.d7) v(x1.d8)
+ v(code3) v(code2) v(code1) v(code0) v(refp) v(refp1) v(refn) v(refn1)
+ v(ready) v(x1.xcore.xmdac.sump) v(x1.xcore.xmdac.sumn) v(x1.xcore.vcm)
.endc
.end
