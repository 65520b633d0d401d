* bootstrap testbench: unit switch on-resistance and device stress
* ==============================================================================
* bootstrap.sp  bootstrapped input switch, one side
* ==============================================================================
.include circuits/bootstrap.spice
.include circuits/unit_switches.spice

* ------------------------------------------------------------------------------
* Supply, references and phases
* ------------------------------------------------------------------------------
Vdd     vdd    0 {vdd}
Vrefp   refp_src 0 {vcm+vref/2}
Rrefp   refp_src refp 10
Vrefn   refn_src 0 {vcm-vref/2}
Rrefn   refn_src refn 10
Vcm     sum 0 {vcm}

* Phases as the phase generator drives them, 1.5 ns gaps and 0.2 ns edges
Vp1     p1_src  0 pulse(0 {vdd} 1.5n 0.2n 0.2n {0.5/fclk-3.2n} {1/fclk})
Rp1     p1_src  p1 50
Vp1b    p1b_src 0 pulse({vdd} 0 1.5n 0.2n 0.2n {0.5/fclk-3.2n} {1/fclk})
Rp1b    p1b_src p1b 50
Vp2     p2_src  0 pulse(0 {vdd} {0.5/fclk+1.5n} 0.2n 0.2n {0.5/fclk-3.2n} {1/fclk})
Rp2     p2_src  p2 50
Vp2b    p2b_src 0 pulse({vdd} 0 {0.5/fclk+1.5n} 0.2n 0.2n {0.5/fclk-3.2n} {1/fclk})
Rp2b    p2b_src p2b 50

* D held high, so every unit returns to VREFP in P2
Vd      d_src  0 {vdd}
Rd      d_src  d 50
Vdb     db_src 0 0
Rdb     db_src db 50

* ------------------------------------------------------------------------------
* Input, 0.65, 0.9 and 1.15 V in three cycles, stepped in P2
* ------------------------------------------------------------------------------
Vin     in_src 0 pwl(0 0.65 75n 0.65 75.5n 0.9 175n 0.9 175.5n 1.15)
Rin     in_src in 50

* ------------------------------------------------------------------------------
* Device under test and its eight switches with their units
* ------------------------------------------------------------------------------
Xboot   in gate p1 p1b vdd 0 bootstrap
Cwire   gate 0 30f                                 $ estimated GATE wiring

X1 in sum gate 0 plate1 plate_n1 d db p2 p2b refp refn vdd 0 unit_switches
X2 in sum gate 0 plate2 plate_n2 d db p2 p2b refp refn vdd 0 unit_switches
X3 in sum gate 0 plate3 plate_n3 d db p2 p2b refp refn vdd 0 unit_switches
X4 in sum gate 0 plate4 plate_n4 d db p2 p2b refp refn vdd 0 unit_switches
X5 in sum gate 0 plate5 plate_n5 d db p2 p2b refp refn vdd 0 unit_switches
X6 in sum gate 0 plate6 plate_n6 d db p2 p2b refp refn vdd 0 unit_switches
X7 in sum gate 0 plate7 plate_n7 d db p2 p2b refp refn vdd 0 unit_switches
X8 in sum gate 0 plate8 plate_n8 d db p2 p2b refp refn vdd 0 unit_switches
XC1 sum plate1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2 sum plate2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC3 sum plate3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC4 sum plate4 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC5 sum plate5 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC6 sum plate6 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC7 sum plate7 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC8 sum plate8 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Ron is taken from a 10 uA test current through unit 1's switch, which sits in
* its triode region with 3 to 5 mV across it, as (v(plate1) - v(in)) / 10 uA.
* The current flows only inside P1, where the switch is on.
Itest   0 plate1 pulse(0 10u 5n 0.1n 0.1n 40n {1/fclk})

.control
set num_threads=1
save in gate plate1 p1 p1b vdd xboot.top xboot.bottom xboot.hold xboot.control xboot.guard
option trtol=1
* Steps of at most 20 ps resolve the kicks at the phase edges, which the
* default steps read up to 8 mV low.
tran 0.2n 300n 0 20p

* ------------------------------------------------------------------------------
* On-resistance late in each P1
* ------------------------------------------------------------------------------
let drop = v(plate1) - v(in)
meas tran drop_low  avg drop from=40n  to=44n
meas tran drop_mid  avg drop from=140n to=144n
meas tran drop_high avg drop from=240n to=244n
meas tran gate_high avg v(gate) from=240n to=244n
meas tran in_high   avg v(in)   from=240n to=244n
let ron_low  = drop_low/10u
let ron_mid  = drop_mid/10u
let ron_high = drop_high/10u
let ron_max  = max(ron_low, max(ron_mid, ron_high))
let boost    = gate_high - in_high

* ------------------------------------------------------------------------------
* Stress, every terminal pair of every device
* ------------------------------------------------------------------------------
* Checked against circuits/bootstrap.spice device by device, each pair listed
* once under the first device that has it, then the isolated p-wells against
* the deep n-well and unit 1's input switch. The unit switch's gate to bulk
* (GATE to VSS) is the only pair left out. Wells against the substrate are
* junctions, not device pairs.
let top     = v(xboot.top)
let bottom  = v(xboot.bottom)
let hold    = v(xboot.hold)
let control = v(xboot.control)
let guard   = v(xboot.guard)
let pairs     = vector(33)
* Xboost
let pairs[0]  = vecmax(abs(top - bottom))
* XMcharge
let pairs[1]  = vecmax(abs(v(vdd) - v(gate)))
let pairs[2]  = vecmax(abs(v(vdd) - top))
let pairs[3]  = vecmax(abs(v(gate) - top))
* XMbottom
let pairs[4]  = vecmax(abs(bottom - hold))
let pairs[5]  = vecmax(abs(bottom))
let pairs[6]  = vecmax(abs(hold))
* XMholdp
let pairs[7]  = vecmax(abs(hold - v(p1)))
let pairs[8]  = vecmax(abs(v(vdd) - hold))
let pairs[9]  = vecmax(abs(v(vdd) - v(p1)))
* XMholdn
let pairs[10] = vecmax(abs(hold - guard))
let pairs[11] = vecmax(abs(guard))
* XMcancel
let pairs[12] = vecmax(abs(hold - v(p1b)))
let pairs[13] = vecmax(abs(v(vdd) - v(p1b)))
* XMpass
let pairs[14] = vecmax(abs(v(gate) - control))
let pairs[15] = vecmax(abs(control - top))
* XMinput
let pairs[16] = vecmax(abs(v(in) - v(gate)))
let pairs[17] = vecmax(abs(v(in) - bottom))
let pairs[18] = vecmax(abs(v(gate) - bottom))
* XMstart
let pairs[19] = vecmax(abs(control - v(p1)))
let pairs[20] = vecmax(abs(control - bottom))
let pairs[21] = vecmax(abs(v(p1) - bottom))
* XMhigh
let pairs[22] = vecmax(abs(v(vdd) - control))
* XMcontrolcap
let pairs[23] = vecmax(abs(control))
* XMguard
let pairs[24] = vecmax(abs(v(gate) - guard))
let pairs[25] = vecmax(abs(v(vdd) - guard))
* XMpull
let pairs[26] = vecmax(abs(guard - v(p1b)))
let pairs[27] = vecmax(abs(v(p1b)))
* bottom's p-well against the deep n-well (guard's is XMguard's gate to body)
let pairs[28] = vecmax(abs(v(vdd) - bottom))
* unit 1's input switch
let pairs[29] = vecmax(abs(v(in) - v(plate1)))
let pairs[30] = vecmax(abs(v(gate) - v(plate1)))
let pairs[31] = vecmax(abs(v(in)))
let pairs[32] = vecmax(abs(v(plate1)))
let vmax_stress = vecmax(pairs)
meas tran gate_peak max v(gate) from=0 to=300n

* ------------------------------------------------------------------------------
* Turn-off, P1 falling to GATE at 0.5 V, with IN at 1.15 V
* ------------------------------------------------------------------------------
let half = v(vdd)[0]/2
meas tran t_p1_fall   when v(p1)=$&half fall=3
meas tran t_gate_fall when v(gate)=0.5  fall=3
let gate_off = (t_gate_fall - t_p1_fall)*1e9
let gate_over_vdd = gate_peak - v(vdd)[0]

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "ron_max_ohm = $&ron_max"
echo "ron_low_ohm = $&ron_low"
echo "ron_mid_ohm = $&ron_mid"
echo "ron_high_ohm = $&ron_high"
echo "boost_v = $&boost"
echo "vmax_stress_v = $&vmax_stress"
echo "gate_over_vdd_v = $&gate_over_vdd"
echo "gate_off_ns = $&gate_off"
.endc
.end
