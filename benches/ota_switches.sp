* ota_switches testbench: on-resistance of each OTA phase switch at its own level
* ==============================================================================
* ota_switches.sp  OTA phase switches on their bootstraps
* ==============================================================================
.include circuits/ota_switches.spice
.include circuits/bootstrap.spice
.include circuits/bias.spice

* ------------------------------------------------------------------------------
* Supply and levels
* ------------------------------------------------------------------------------
* VCMI and VBP come from the bias cell. VCM is the ladder's middle tap, eight
* 1563 ohm segments each way.
Vdd     vdd      0 {vdd}
Xbias   0 vdd vcmi nbias vbn vbp vboostn vboostp vdd 0 bias
Vvcm    vcm_src  0 {vcm}
Rvcm    vcm_src  vcm 6.25k

* ------------------------------------------------------------------------------
* Phases, 1.5 ns gaps and 0.2 ns edges, P1E falling 0.5 ns ahead of P1
* ------------------------------------------------------------------------------
Vp1     p1_src   0 pulse(0 {vdd} 1.5n 0.2n 0.2n {0.5/fclk-3.2n} {1/fclk})
Rp1     p1_src   p1 50
Vp1b    p1b_src  0 pulse({vdd} 0 1.5n 0.2n 0.2n {0.5/fclk-3.2n} {1/fclk})
Rp1b    p1b_src  p1b 50
Vp1e    p1e_src  0 pulse(0 {vdd} 1.5n 0.2n 0.2n {0.5/fclk-3.7n} {1/fclk})
Rp1e    p1e_src  p1e 50
Vp1eb   p1eb_src 0 pulse({vdd} 0 1.5n 0.2n 0.2n {0.5/fclk-3.7n} {1/fclk})
Rp1eb   p1eb_src p1eb 50
Vp2     p2_src   0 pulse(0 {vdd} {0.5/fclk+1.5n} 0.2n 0.2n {0.5/fclk-3.2n} {1/fclk})
Rp2     p2_src   p2 50
Vp2b    p2b_src  0 pulse({vdd} 0 {0.5/fclk+1.5n} 0.2n 0.2n {0.5/fclk-3.2n} {1/fclk})
Rp2b    p2b_src  p2b 50

* INIT held high, as in the first four clocks after PD, so CMFB sits on VBP
Vinit   init_src 0 {vdd}
Rinit   init_src init 50

* ------------------------------------------------------------------------------
* Bootstraps as the MDAC wires them
* ------------------------------------------------------------------------------
Xboottop    vcmi topgate    p1e p1eb vdd 0 bootstrap
Xbootshort  vcm  shortgate  p1  p1b  vdd 0 bootstrap
Xbootbottom vbp  bottomgate p1  p1b  vdd 0 bootstrap
Xbootref    vcm  refgate    p2  p2b  vdd 0 bootstrap
Xbootbias   vbp  biasgate   p2  p2b  vdd 0 bootstrap
Cwtop       topgate    0 10f                       $ estimated gate wiring
Cwshort     shortgate  0 10f                       $ estimated gate wiring
Cwbottom    bottomgate 0 10f                       $ estimated gate wiring
Cwref       refgate    0 10f                       $ estimated gate wiring
Cwbias      biasgate   0 10f                       $ estimated gate wiring

* ------------------------------------------------------------------------------
* Device under test and the OTA side it switches
* ------------------------------------------------------------------------------
Xdut sump sumn outp outn topp topn bottomp bottomn cmfb vcmi vcm vbp
+    topgate shortgate refgate bottomgate biasgate init 0 ota_switches

Csump   sump    0       1.1p                       $ array top plates and OTA input
Csumn   sumn    0       1.1p                       $ array top plates and OTA input
Coutp   outp    0       1.2p                       $ feedback plates and the next stage's units
Coutn   outn    0       1.2p                       $ feedback plates and the next stage's units
Ccsp    topp    bottomp 300f                       $ CMFB switched capacitor
Ccsn    topn    bottomn 300f                       $ CMFB switched capacitor
Ccsnp   outp    cmfb    150f                       $ CMFB sense capacitor
Ccsnn   outn    cmfb    150f                       $ CMFB sense capacitor
Cload   cmfb    vdd     3.2p                       $ OTA load gates

* The OTA holds its output common mode; OUTN alone is tied, so that the output
* short carries every current that reaches OUTP.
Rcm     outn    vcm_src 1k

* ------------------------------------------------------------------------------
* Test currents, 10 uA inside each on-window
* ------------------------------------------------------------------------------
* Currents enter the P side and leave the N side, and the INIT switch's is
* taken from VBP itself, so that no level drifts under a net current. The
* windows run 5 to 45 ns into each P1 and P2.
Isump   0    sump    pulse(0 10u 5n 0.1n 0.1n 40n {1/fclk})
Isumn   sumn 0       pulse(0 10u 5n 0.1n 0.1n 40n {1/fclk})
Ioutp   0    outp    pulse(0 10u 5n 0.1n 0.1n 40n {1/fclk})
Icmfb   vbp  cmfb    pulse(0 10u 5n 0.1n 0.1n 40n {1/fclk})
Itopp   0    topp    pulse(0 10u 5n 0.1n 0.1n 40n {0.5/fclk})
Itopn   topn 0       pulse(0 10u 5n 0.1n 0.1n 40n {0.5/fclk})
Ibotp   0    bottomp pulse(0 10u 5n 0.1n 0.1n 40n {0.5/fclk})
Ibotn   bottomn 0    pulse(0 10u 5n 0.1n 0.1n 40n {0.5/fclk})

.control
set num_threads=1
save sump sumn outp outn topp topn bottomp bottomn cmfb vcmi vcm vbp
option trtol=1
tran 0.2n 200n

* ------------------------------------------------------------------------------
* Drops late in the second cycle's P1 and P2
* ------------------------------------------------------------------------------
let across_nt1 = v(sump)-v(vcmi)
let across_nt2 = v(vcmi)-v(sumn)
let across_ns  = v(outp)-v(outn)
let across_nc1 = v(topp)-v(outp)
let across_nc2 = v(outn)-v(topn)
let across_nc3 = v(bottomp)-v(cmfb)
let across_nc4 = v(cmfb)-v(bottomn)
let across_ni  = v(cmfb)-v(vbp)
let across_nr1 = v(topp)-v(vcm)
let across_nr2 = v(vcm)-v(topn)
let across_nr3 = v(bottomp)-v(vbp)
let across_nr4 = v(vbp)-v(bottomn)
meas tran drop_nt1 avg across_nt1 from=140n to=144n
meas tran drop_nt2 avg across_nt2 from=140n to=144n
meas tran drop_ns  avg across_ns  from=140n to=144n
meas tran drop_nc1 avg across_nc1 from=140n to=144n
meas tran drop_nc2 avg across_nc2 from=140n to=144n
meas tran drop_nc3 avg across_nc3 from=140n to=144n
meas tran drop_nc4 avg across_nc4 from=140n to=144n
meas tran drop_ni  avg across_ni  from=140n to=144n
meas tran drop_nr1 avg across_nr1 from=190n to=194n
meas tran drop_nr2 avg across_nr2 from=190n to=194n
meas tran drop_nr3 avg across_nr3 from=190n to=194n
meas tran drop_nr4 avg across_nr4 from=190n to=194n
meas tran level_vcmi avg v(vcmi) from=140n to=144n
meas tran level_vcm  avg v(vcm)  from=190n to=194n
meas tran level_vbp  avg v(vbp)  from=190n to=194n

* The output short carries OUTP's own current and the one through XNC1.
let ron_nt1 = drop_nt1/10u
let ron_nt2 = drop_nt2/10u
let ron_ns  = drop_ns/20u
let ron_nc1 = drop_nc1/10u
let ron_nc2 = drop_nc2/10u
let ron_nc3 = drop_nc3/10u
let ron_nc4 = drop_nc4/10u
let ron_ni  = drop_ni/10u
let ron_nr1 = drop_nr1/10u
let ron_nr2 = drop_nr2/10u
let ron_nr3 = drop_nr3/10u
let ron_nr4 = drop_nr4/10u
let figures = vector(12)
let figures[0]  = ron_nt1
let figures[1]  = ron_nt2
let figures[2]  = ron_ns
let figures[3]  = ron_nc1
let figures[4]  = ron_nc2
let figures[5]  = ron_nc3
let figures[6]  = ron_nc4
let figures[7]  = ron_ni
let figures[8]  = ron_nr1
let figures[9]  = ron_nr2
let figures[10] = ron_nr3
let figures[11] = ron_nr4
let ron_max = vecmax(figures)
let ron_min = vecmin(figures)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_nt1_ohm = $&ron_nt1"
echo "ron_nt2_ohm = $&ron_nt2"
echo "ron_ns_ohm = $&ron_ns"
echo "ron_nc1_ohm = $&ron_nc1"
echo "ron_nc2_ohm = $&ron_nc2"
echo "ron_nc3_ohm = $&ron_nc3"
echo "ron_nc4_ohm = $&ron_nc4"
echo "ron_ni_ohm = $&ron_ni"
echo "ron_nr1_ohm = $&ron_nr1"
echo "ron_nr2_ohm = $&ron_nr2"
echo "ron_nr3_ohm = $&ron_nr3"
echo "ron_nr4_ohm = $&ron_nr4"
echo "vcmi_v = $&level_vcmi"
echo "vcm_v = $&level_vcm"
echo "vbp_v = $&level_vbp"
.endc
.end
