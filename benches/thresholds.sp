* thresholds testbench: sub-ADC trip points by bisection, eight comparators at once
* ==============================================================================
* thresholds.sp  phases, bias, ladder and comparators, trip point search
* ==============================================================================
.include circuits/phases.spice
.include circuits/bias.spice
.include circuits/ladder.spice
.include circuits/comparator.spice
.include circuits/bootstrap.spice

* At the default reltol the trip points move with the time step. Two of the
* 30 slow_cold seeds read 10 mV worse there than at 3e-4, whose nominal tt and
* slow_cold results equal those at 1e-4.
.option klu reltol=3e-4

* ------------------------------------------------------------------------------
* Supply, references, clock and power-down
* ------------------------------------------------------------------------------
Vdd     vdd       0 {vdd}
Vrefp   refp_src  0 1.15
Rrefp   refp_src  refp 10
Vrefn   refn_src  0 0.65
Rrefn   refn_src  refn 10

* PD stays low, so the bias and the first auto-zero start from the operating
* point instead of spending up to 300 ns in start-up. CLK low at time zero fixes
* the phase generator's state, and nothing here reads INIT. CLK rises at 10 ns
* and every 100 ns after.
Vclk    clk_src   0 pulse(0 {vdd} 10n 0.5n 0.5n {0.5/fclk - 0.5n} {1/fclk})
Rclk    clk_src   clk 50
Vpd     pd_src    0 0
Rpd     pd_src    pd 50

* ------------------------------------------------------------------------------
* Phases and bias
* ------------------------------------------------------------------------------
Xphases clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb latch latchb init initb pdb
+       vdd 0 phases
Xbias   pd pdb vcmi nbias vbn vbp vboostn vboostp vdd 0 bias

* ------------------------------------------------------------------------------
* Sub-ADC
* ------------------------------------------------------------------------------
Xladder refp refn t1 t3 t5 t7 t9 t11 t13 t15 vcm pd pdb vdd 0 ladder

Xcmp1 inp1 inn1 gp1 gn1 t1  t15 d1 db1 p1 p1b p2 p2b latch latchb pd pdb nbias vdd 0 comparator
Xcmp2 inp2 inn2 gp2 gn2 t3  t13 d2 db2 p1 p1b p2 p2b latch latchb pd pdb nbias vdd 0 comparator
Xcmp3 inp3 inn3 gp3 gn3 t5  t11 d3 db3 p1 p1b p2 p2b latch latchb pd pdb nbias vdd 0 comparator
Xcmp4 inp4 inn4 gp4 gn4 t7  t9  d4 db4 p1 p1b p2 p2b latch latchb pd pdb nbias vdd 0 comparator
Xcmp5 inp5 inn5 gp5 gn5 t9  t7  d5 db5 p1 p1b p2 p2b latch latchb pd pdb nbias vdd 0 comparator
Xcmp6 inp6 inn6 gp6 gn6 t11 t5  d6 db6 p1 p1b p2 p2b latch latchb pd pdb nbias vdd 0 comparator
Xcmp7 inp7 inn7 gp7 gn7 t13 t3  d7 db7 p1 p1b p2 p2b latch latchb pd pdb nbias vdd 0 comparator
Xcmp8 inp8 inn8 gp8 gn8 t15 t1  d8 db8 p1 p1b p2 p2b latch latchb pd pdb nbias vdd 0 comparator

* bootstrapped input gates, one pair a comparator as each input differs
Xbootp1 inp1 gp1 p1 p1b vdd 0 bootstrap
Xbootn1 inn1 gn1 p1 p1b vdd 0 bootstrap
Xbootp2 inp2 gp2 p1 p1b vdd 0 bootstrap
Xbootn2 inn2 gn2 p1 p1b vdd 0 bootstrap
Xbootp3 inp3 gp3 p1 p1b vdd 0 bootstrap
Xbootn3 inn3 gn3 p1 p1b vdd 0 bootstrap
Xbootp4 inp4 gp4 p1 p1b vdd 0 bootstrap
Xbootn4 inn4 gn4 p1 p1b vdd 0 bootstrap
Xbootp5 inp5 gp5 p1 p1b vdd 0 bootstrap
Xbootn5 inn5 gn5 p1 p1b vdd 0 bootstrap
Xbootp6 inp6 gp6 p1 p1b vdd 0 bootstrap
Xbootn6 inn6 gn6 p1 p1b vdd 0 bootstrap
Xbootp7 inp7 gp7 p1 p1b vdd 0 bootstrap
Xbootn7 inn7 gn7 p1 p1b vdd 0 bootstrap
Xbootp8 inp8 gp8 p1 p1b vdd 0 bootstrap
Xbootn8 inn8 gn8 p1 p1b vdd 0 bootstrap

* ------------------------------------------------------------------------------
* Inputs, one pair per comparator
* ------------------------------------------------------------------------------
* The control section moves each pair while P1 is low.
Vinp1   inp1_src  0 0.9
Rinp1   inp1_src  inp1 50
Vinn1   inn1_src  0 0.9
Rinn1   inn1_src  inn1 50
Vinp2   inp2_src  0 0.9
Rinp2   inp2_src  inp2 50
Vinn2   inn2_src  0 0.9
Rinn2   inn2_src  inn2 50
Vinp3   inp3_src  0 0.9
Rinp3   inp3_src  inp3 50
Vinn3   inn3_src  0 0.9
Rinn3   inn3_src  inn3 50
Vinp4   inp4_src  0 0.9
Rinp4   inp4_src  inp4 50
Vinn4   inn4_src  0 0.9
Rinn4   inn4_src  inn4 50
Vinp5   inp5_src  0 0.9
Rinp5   inp5_src  inp5 50
Vinn5   inn5_src  0 0.9
Rinn5   inn5_src  inn5 50
Vinp6   inp6_src  0 0.9
Rinp6   inp6_src  inp6 50
Vinn6   inn6_src  0 0.9
Rinn6   inn6_src  inn6 50
Vinp7   inp7_src  0 0.9
Rinp7   inp7_src  inp7 50
Vinn7   inn7_src  0 0.9
Rinn7   inn7_src  inn7 50
Vinp8   inp8_src  0 0.9
Rinp8   inp8_src  inp8 50
Vinn8   inn8_src  0 0.9
Rinn8   inn8_src  inn8 50

* ------------------------------------------------------------------------------
* Estimated loads
* ------------------------------------------------------------------------------
* Phase nets carry the bootstraps, unit switches, OTA and top-level wiring: the
* phase generator's load estimate less the gate charge of the comparators.
Cp1     p1      0 138f
Cp1b    p1b     0 118f
Cp1e    p1e     0 30f
Cp1eb   p1eb    0 35f
Cp2     p2      0 228f
Cp2b    p2b     0 103f
Cp2e    p2e     0 10f
Cp2eb   p2eb    0 10f
Clatch  latch   0 58f
Clatchb latchb  0 50f
Cinit   init    0 30f
Cinitb  initb   0 30f
Cnbias  nbias   0 40f
* VCM feeds the OTA's switched-capacitor CMFB.
Cvcm    vcm     0 300f
* D and DB each drive one unit_switches cell and the logic input.
Cd1  d1  0 20f
Cd2  d2  0 20f
Cd3  d3  0 20f
Cd4  d4  0 20f
Cd5  d5  0 20f
Cd6  d6  0 20f
Cd7  d7  0 20f
Cd8  d8  0 20f
Cdb1 db1 0 20f
Cdb2 db2 0 20f
Cdb3 db3 0 20f
Cdb4 db4 0 20f
Cdb5 db5 0 20f
Cdb6 db6 0 20f
Cdb7 db7 0 20f
Cdb8 db8 0 20f

.control
set num_threads=1
save vdd nbias d1 d2 d3 d4 d5 d6 d7 d8 db1 db2 db3 db4 db5 db6 db7 db8

* ------------------------------------------------------------------------------
* Search window
* ------------------------------------------------------------------------------
* Comparator k trips at (2k - 9) x 62.5 mV. The search starts at the ideal
* threshold and each of six decisions halves a 64 mV window, down to 1 mV.
let ideal   = (2*vector(8) - 7)*0.0625
let low     = ideal - 0.032
let high    = ideal + 0.032
let probe   = ideal
let invalid = 0
let center  = 0.9

foreach k 1 2 3 4 5 6 7 8
  let value = probe[$k - 1]
  let plus  = center + value/2
  let minus = center - value/2
  alter vinp$k dc = $&plus
  alter vinn$k dc = $&minus
end

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Decision n is sampled in the P1 that ends at 60 ns + n x 100 ns, and read
* 10 ns after CLK falls, while P1 is low and the inputs may move.
foreach n 0 1 2 3 4 5
  let when = 70e-9 + $n*100e-9
  stop when time = $&when
end
tran 5n 571n

foreach n 0 1 2 3 4 5
  let last = length(time) - 1
  foreach k 1 2 3 4 5 6 7 8
    let rails = v(d$k)[last] - v(db$k)[last]
    let value = probe[$k - 1]
    if rails > 0.6*v(vdd)[last]
      let high[$k - 1] = value
    else
      if rails < -0.6*v(vdd)[last]
        let low[$k - 1] = value
      else
        let invalid = invalid + 1
      end
    end
    let value = (low[$k - 1] + high[$k - 1])/2
    let probe[$k - 1] = value
    let plus  = center + value/2
    let minus = center - value/2
    alter vinp$k dc = $&plus
    alter vinn$k dc = $&minus
  end
  if $n < 5
    resume
  end
end

* ------------------------------------------------------------------------------
* Result
* ------------------------------------------------------------------------------
* A trip point outside the window ends 31.5 mV from the ideal, so it fails.
* NBIAS must not move between the first auto-zero and the last decision.
meas tran nbias_first find v(nbias) at=5n
meas tran nbias_last  find v(nbias) at=565n
let drift = abs(nbias_last - nbias_first)
let error = 1000*((low + high)/2 - ideal)
foreach k 1 2 3 4 5 6 7 8
  let value = error[$k - 1]
  echo "comparator $k trip error $&value mV"
end
if invalid > 0
  echo "error: $&invalid decisions left D and DB without exactly one high"
end
if drift > 2e-3
  echo "error: NBIAS moved $&drift V during the search"
end
if invalid = 0 & drift <= 2e-3
  let worst = vecmax(abs(error))
  echo "threshold_error_mv = $&worst"
end
.endc
.end
