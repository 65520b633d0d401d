Bias start-up after supply ramps and after power-down release

* ==============================================================================
* startup.sp  bias start-up time, three power-up cases
* ==============================================================================

* Copy A ramps VDD in 1 us and copy B in 100 us, both with PD low. Copy C ramps
* in 1 us with PD high and releases PD at 1.5 us. Each copy drives gate loads
* equal to the OTA tail, loads and booster tails and the eight comparators'
* tails. Currents must settle to 5% and Vcmi and the booster references to
* 5 mV.

.param release=1.5u

* ------------------------------------------------------------------------------
* Copy A
* ------------------------------------------------------------------------------
VDDA    VDDA    0      PWL(0 0 1u {vdd})
VPDA    PDSA    0      0
EPDBA   PDBSA   0      VDDA 0 1
RPDA    PDSA    PDA    100
RPDBA   PDBSA   PDBA   100
XBIASA  PDA PDBA VCMIA NBIASA VBNA VBPA VBOOSTNA VBOOSTPA VDDA 0 bias

* Tail and booster tails, drains near 0.2 V
VTAILA  TAILA   0      0.2
XTAILA  TAILA VBNA 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=69  $ OTA tail m=63 and two PMOS booster tails (3 copies each)

* Loads and booster tails, drains 0.4 V below VDD
ELOADA  LOADA   0      VDDA 0 1
VLOADA  LOADA   DLOADA 0.4
XLOADA  DLOADA VBPA VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=46  $ the loads' gate area on CMFB while INIT ties it to VBP, and booster tails

* Comparators' tails, booster inputs and top-plate switches
VCOMPA  DCOMPA  0      0.6
XCOMPA  DCOMPA NBIASA 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  $ the eight comparators' tails
CBNA    VBOOSTNA 0     40f
CBPA    VBOOSTPA 0     40f
CCMIA   VCMIA   0      50f

* ------------------------------------------------------------------------------
* Copy B
* ------------------------------------------------------------------------------
VDDB    VDDB    0      PWL(0 0 100u {vdd})
VPDB    PDSB    0      0
EPDBB   PDBSB   0      VDDB 0 1
RPDB    PDSB    PDB    100
RPDBB   PDBSB   PDBB   100
XBIASB  PDB PDBB VCMIB NBIASB VBNB VBPB VBOOSTNB VBOOSTPB VDDB 0 bias

* Tail and booster tails, drains near 0.2 V
VTAILB  TAILB   0      0.2
XTAILB  TAILB VBNB 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=69  $ OTA tail m=63 and two PMOS booster tails (3 copies each)

* Loads and booster tails, drains 0.4 V below VDD
ELOADB  LOADB   0      VDDB 0 1
VLOADB  LOADB   DLOADB 0.4
XLOADB  DLOADB VBPB VDDB VDDB sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=46  $ the loads' gate area on CMFB while INIT ties it to VBP, and booster tails

* Comparators' tails, booster inputs and top-plate switches
VCOMPB  DCOMPB  0      0.6
XCOMPB  DCOMPB NBIASB 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  $ the eight comparators' tails
CBNB    VBOOSTNB 0     40f
CBPB    VBOOSTPB 0     40f
CCMIB   VCMIB   0      50f

* ------------------------------------------------------------------------------
* Copy C
* ------------------------------------------------------------------------------
VDDC    VDDC    0      PWL(0 0 1u {vdd})
VPDC    PDSC    0      PWL(0 0 1u {vdd} {release} {vdd} {release + 0.5n} 0)
VPDBC   PDBSC   0      PWL(0 0 {release} 0 {release + 0.5n} {vdd})
RPDC    PDSC    PDC    100
RPDBC   PDBSC   PDBC   100
XBIASC  PDC PDBC VCMIC NBIASC VBNC VBPC VBOOSTNC VBOOSTPC VDDC 0 bias

* Tail and booster tails, drains near 0.2 V
VTAILC  TAILC   0      0.2
XTAILC  TAILC VBNC 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=69  $ OTA tail m=63 and two PMOS booster tails (3 copies each)

* Loads and booster tails, drains 0.4 V below VDD
ELOADC  LOADC   0      VDDC 0 1
VLOADC  LOADC   DLOADC 0.4
XLOADC  DLOADC VBPC VDDC VDDC sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=46  $ the loads' gate area on CMFB while INIT ties it to VBP, and booster tails

* Comparators' tails, booster inputs and top-plate switches
VCOMPC  DCOMPC  0      0.6
XCOMPC  DCOMPC NBIASC 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  $ the eight comparators' tails
CBNC    VBOOSTNC 0     40f
CBPC    VBOOSTPC 0     40f
CCMIC   VCMIC   0      50f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Settling of each bias current to 5% and each reference voltage to 5 mV
* ------------------------------------------------------------------------------
* Each case takes the last sample outside its band, less the time of its ramp
* end or PD fall.
tran 0.5n 3u 0 1n
let worst = 0
let start = 1u
foreach probe vtaila vloada vcompa
  let current = abs(i($probe))
  let final = current[length(current) - 1]
  let outside = abs(current - final) gt 0.05 * final
  let last = vecmax(time * outside) - start
  if last > worst
    let worst = last
  end
end
foreach node vcmia vboostna vboostpa
  let level = v($node)
  let final = level[length(level) - 1]
  let outside = abs(level - final) gt 5m
  let last = vecmax(time * outside) - start
  if last > worst
    let worst = last
  end
end
let start = 1.5u
foreach probe vtailc vloadc vcompc
  let current = abs(i($probe))
  let final = current[length(current) - 1]
  let outside = abs(current - final) gt 0.05 * final
  let last = vecmax(time * outside) - start
  if last > worst
    let worst = last
  end
end
foreach node vcmic vboostnc vboostpc
  let level = v($node)
  let final = level[length(level) - 1]
  let outside = abs(level - final) gt 5m
  let last = vecmax(time * outside) - start
  if last > worst
    let worst = last
  end
end
set first = $&worst

* Copy B is read only around the end of its ramp, so its steps may be longer.
tran 2n 103u 99u 20n
let worst = $first
let start = 100u
foreach probe vtailb vloadb vcompb
  let current = abs(i($probe))
  let final = current[length(current) - 1]
  let outside = abs(current - final) gt 0.05 * final
  let last = vecmax(time * outside) - start
  if last > worst
    let worst = last
  end
end
foreach node vcmib vboostnb vboostpb
  let level = v($node)
  let final = level[length(level) - 1]
  let outside = abs(level - final) gt 5m
  let last = vecmax(time * outside) - start
  if last > worst
    let worst = last
  end
end

let start_ns = worst * 1e9
echo "copy A and C: $first s"
echo "start_ns = $&start_ns"
.endc

.end
