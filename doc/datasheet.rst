===================
mountfold datasheet
===================

1 Design
========

mountfold is the 3-bit first stage of a 10-bit, 10 MS/s pipelined ADC, a
SKY130 hard macro for the readout of a CMOS image sensor. It samples a
differential input of 1.0 V peak-to-peak about 0.9 V on eight unit
capacitors per side, resolves it with eight comparators into a count of 0
to 8, and amplifies the residue 4(Vin - Vdac) into the next stage, a copy
of itself. The comparators' thresholds sit at 7/8 of the reference, so the
residue stays within half the reference and a gain-boosted telescopic OTA
with a switched-capacitor common-mode loop can run from 1.7 V. Every
mid-rail switch is an NMOS whose gate a bootstrap cell lifts to its level
plus VDD, so no switch depends on the threshold voltages near mid-rail at
the slow corner. A counter raises READY eight clocks after PD falls (seven
or nine when PD falls near an edge, Section 6), so the sensor's logic can
sleep the stage between frames.

The block diagram shows the signal path and the cells.

::

    INP,INN --50R--> bootstrap --> unit_switches --> capacitor_array --> ota --> RESP,RESN --> next stage
                         |              ^    ^        (8 units + Cf      ^   ^
                         |       D, DB  |    VREFP,    per side)     ota_switches (bootstrapped)
                         |              |    VREFN                       |   VCM (ladder midpoint)
                         +--> comparator x8 <-- ladder <-- VREFP_LADDER,     Vcmi, biases <-- bias <-- PD
                                   |                       VREFN_LADDER
                                   +--> logic (SystemVerilog) --> CODE[3:0], READY
    CLK, PD --> phases --> P1, P1E, P2, P2E, LATCH, INIT to the cells

The transfer is set by the comparators' count k. Comparator k trips at
(2k - 9) x 62.5 mV, the DAC level is (k - 4) x 125 mV, and Cf is two units,
so the gain is 4. The plot shows the residue and its error at the sixteen
staircase points at each corner.

.. image:: residue_transfer.png

2 Pins
======

The macro has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - INP, INN
     - analog in
     - 0.9 V +/- 0.25 V each side
   * - VREFP, VREFN
     - analog in
     - 1.15 V and 0.65 V for the DAC's unit switches only
   * - VREFP_LADDER, VREFN_LADDER
     - analog in
     - the same voltages for the comparator ladder alone, so that its 20 uA
       stays off the DAC's reference path
   * - CLK
     - digital in
     - 10 MHz, 50% duty; high is sampling, low is amplification
   * - PD
     - digital in
     - high powers the stage down; asynchronous; must be high while VDD ramps
   * - RESP, RESN
     - analog out
     - residue about 0.9 V, into the next stage
   * - CODE[3:0]
     - digital out
     - 0 to 8, the count of comparators high, registered on CLK rising,
       one cycle after its sample
   * - READY
     - digital out
     - high from the 8th CLK rising edge after PD falls, or the 7th or 9th
       when PD falls near an edge (Section 6)

3 Operating conditions
======================

Every figure in this datasheet was simulated under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Corners
     - tt (1.8 V, 27 C), slow_cold (ss, res and cap high, 1.7 V, -20 C),
       fast_hot (ff, res and cap low, 1.9 V, 70 C)
   * - Input
     - 1.0 V peak-to-peak differential full scale about 0.9 V, from 50 ohm per
       side
   * - References
     - VREFP 1.15 V and VREFN 0.65 V, from 10 ohm per pin, separate sources
       for the ladder pins
   * - Clock
     - 10 MHz, 50% duty, 0.5 ns edges, from 50 ohm
   * - Load
     - the next stage's sampling network built from this stage's cells
       (units, unit switches, bootstraps, comparator inputs), on this
       stage's phases swapped

4 Electrical characteristics
============================

The table gives every row of the specification at the three corners. The
drawn MDAC is simulated extracted, as one flat cell, in every stage bench,
and the bias, sub-ADC and phases as schematic with junction areas on every
device. Figures come from `.ci/run` on a clean clone of commit a5f859b on
8 cores, which ended SIGNOFF PASS. Threshold errors are the worst of 30
fixed mismatch seeds at each corner. The plots in this datasheet were drawn
by doc/plots.py from the records of the CI run of cce0af7, with the OTA and
array extracted and the switches schematic, and were not redrawn.

.. list-table::
   :header-rows: 1
   :widths: 27 16 11 11 11 24

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - residue_error (mV)
     - at most 2
     - 0.286
     - 0.356
     - 0.379
     - extracted MDAC
   * - function_every_corner (points)
     - 0
     - 0
     - 0
     - 0
     - extracted MDAC
   * - ota_gain (dB)
     - at least 75
     - 89.9
     - 94.1
     - 80.2
     - schematic OTA
   * - loop_phase_margin (deg)
     - at least 60
     - 87.6
     - 88.1
     - 87.1
     - extracted MDAC
   * - loop unity-gain frequency (MHz)
     - none
     - 33.0
     - 27.4
     - 39.5
     - extracted MDAC
   * - cm_loop_phase_margin (deg)
     - at least 45
     - 61.6
     - 60.5
     - 63.1
     - extracted MDAC
   * - booster_phase_margin (deg)
     - at least 45
     - 64.5
     - 64.7
     - 65.6
     - extracted MDAC
   * - threshold_error (mV)
     - at most 25
     - 9.5
     - 9.5
     - 10.5
     - schematic, 30 seeds
   * - supply_rejection (dB)
     - at least 45
     - 76.1
     - 78.5
     - 71.9
     - extracted MDAC
   * - supply_rejection_mismatch (dB, stretch)
     - at least 40
     - 53.2
     -
     -
     - extracted MDAC, 5 seeds
   * - wake_up (clocks)
     - at most 8
     - 5
     - 4
     - 5
     - extracted MDAC, PD released after 135 and 169 ns of power-down
   * - ready_no_earlier (clocks)
     - at least 0
     - 3
     - 4
     - 3
     - extracted MDAC, PD released after 135 and 169 ns of power-down
   * - bias_start_up (ns)
     - at most 300
     - 150
     - 259
     - 113
     - schematic
   * - active_power (mW)
     - at most 7
     - 2.65
     -
     -
     - extracted MDAC
   * - power_down_current (uA)
     - at most 2
     -
     -
     - 0.38
     - extracted MDAC
   * - model_agreement (mV)
     - at most 0.5
     - 0.231
     - 0.235
     - 0.312
     - model against extracted MDAC
   * - model_sndr (dB, stretch)
     - at least 58
     - 59.7
     - 60.0
     - 59.3
     - model, noise a .noise estimate
   * - logic_bench, logic_reset (failures)
     - 0
     - 0, 0
     -
     -
     - RTL in Icarus
   * - flow_violations, setup and hold slack
     - 0, at least 0 ns
     - 0, 4.39 ns, 0.156 ns
     -
     -
     - routed logic, slow and fast Liberty

The residue's static offset under mismatch is read by the MDAC bench at code 4
with ten fixed seeds at each corner. Cf is reset, not sampled, so the OTA's
input offset, set mostly by its input pair and then by its loads, reaches
the residue times five. The worst seed reads 23.5, 23.6 and 23.2 mV at tt,
slow_cold and fast_hot, against 50 mV: the next stage's redundancy absorbs
the offset together with four times the threshold error (at most 42 mV
here), since a residue of 0.25 V plus 0.1 V stays inside the 0.35 V that
the next stage resolves, and the sensor's digital CDS removes what is left
as a constant. The residue error with each seed's mean error removed, the
figure for linearity, is at most 0.456 mV over three seeds at tt. The
residue's common mode sits 61, 51 and 71 mV above VCM at the end of P2, over
the 10 mV aimed at (design notes, Section 6).

Each comparator samples the input on capacitors, auto-zeroes its
preamplifier on its ladder tap in P2 and decides on LATCH. The plot shows
every comparator's trip error over the 30 mismatch seeds at each corner.

.. image:: thresholds.png

5 Phases and timing
===================

The phase generator turns CLK into two non-overlapping phases with early
copies, and drives them from inverters of 2 to 16 fingers. The gap between
the phases is 1.5 ns at tt, 1.9 ns at slow_cold and 1.19 ns at fast_hot, and
P1 rises in 0.32 ns at tt and 0.45 ns at slow_cold, from the phases bench
on its load estimates (not run by CI). The table lists each phase and its
role.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Phase
     - Role
   * - P1
     - CLK high less the gap: bottom plates track the input, OTA outputs
       shorted, Cf reset, comparator outputs cleared
   * - P1E
     - falls 0.5 ns ahead of P1; its fall is the sampling instant
   * - LATCH
     - comparator strobe, 1 ns after P1 falls
   * - P2
     - CLK low less the gap: units to the references by D and DB, OTA
       amplifies, comparators auto-zero on their ladder taps
   * - P2E
     - falls 0.5 ns ahead of P2; the next stage's sampling instant
   * - INIT
     - holds CMFB on VBP from PD until the 4th CLK rising edge

The residue settles within the amplification phase with a time constant of
4.8 ns at tt, read by doc/plots.py from the error's decay between 15 and
30 ns into the phase. The plot shows the last staircase point's residue and
its error against 4(Vin - Vdac) over its P2 at tt.

.. image:: settling.png

6 Wake-up and READY
===================

PD is asynchronous. Once it falls, the bias starts within 300 ns, INIT holds
the common-mode loop until the 4th clock edge, and every residue from the 5th
edge on is within 2 mV. READY rises on the 8th CLK rising edge, or the 9th
when PD falls within a flip-flop's recovery time of an edge, and stays high.
The kit's Liberty gives the synchroniser's flip-flop a negative recovery
time at these edge rates, so it can also take an edge that PD falls up to
about 0.45 ns after, and READY then comes one edge earlier. The residue is
settled by then at every corner. The wake-up bench releases PD mid-P1 after
135 ns of power-down and 1 ns before an edge after 169 ns of power-down, so
its figures do not cover a release from a long power-down. The plot shows
the residue error at each edge after PD falls.

.. image:: wakeup.png

7 Power modes
=============

While converting at 10 MS/s the stage draws 2.65 mW at tt from VDD and both
references. With PD high and the clock held, it draws 0.38 uA at fast_hot:
PD opens the ladder and every bias path, shorts the CMFB capacitors and
clears every latch. The logic's leakage is not in this figure because the
logic runs in Icarus in the benches.

8 Error model and noise
=======================

The error model in model/ computes the residue of each sample from the
stage's own figures at the corner: the eight extracted units and Cf of each
side, the loop's static gain (the OTA's DC gain times the loop's feedback
factor), a two-pole settling error from the loop's unity-gain frequency and
phase margin over the 44 ns left of P2, the comparators' trip points, and
the sampled noise. An ideal back end resolves the residue to the remaining
7 bits, so the model gives the 10-bit converter's code. Its bench simulates
each of these figures at the corner and its own 16-point staircase on
transistors, and compares the two residue errors point by point.

The noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The sampled part is the
charge frozen on the summing nodes by the top-plate switches in P1, and the
amplified part the output noise in P2 with the next-stage load, both
integrated from 1 kHz to 100 GHz and referred to the input. The table gives
the model's figures at each corner in the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - model_agreement (mV, at most 0.5)
     - 0.231
     - 0.235
     - 0.312
   * - model_sndr (dB, stretch, at least 58)
     - 59.7
     - 60.0
     - 59.3
   * - SNDR with MIM mismatch, 5 seeds (dB)
     - 59.6 to 59.8
     - 59.9 to 60.0
     - 59.1 to 59.3
   * - noise, .noise estimate, input-referred (uV rms)
     - 161
     - 136
     - 195
   * - static loop gain used (dB)
     - 73.9
     - 78.4
     - 63.9
   * - settling left at the end of P2 (ppm)
     - 74
     - 400
     - 10

The SNDR is that of a coherent sine of 819 periods in 8192 samples near
1 MHz at -1 dBFS. The noise estimate sits above the plan's 0.16 mV, mostly
from the OTA's flicker noise below 1 MHz, so fast_hot is the worst corner.
The spectrum is the model's output at each corner.

.. image:: spectrum.png

9 Drawn MDAC
============

The MDAC is drawn whole and simulated extracted, as one flat cell, in every
stage bench. It places the drawn capacitor array, the OTA, the OTA's phase
switches, the eight unit switch pairs in an abutted row under the array and
the seven bootstraps (two for the input switches below the row, five for
the mid-rail switches above the OTA) in a 96 x 454 um cell (43,581 um2).
Each cell is drawn by its own gdstk script from one module of the kit's
layers, rules and device primitives, and each route between them is listed
by hand. The summing nodes run on met5 from the array's straps into the OTA
switches and onto the OTA's gate bars as mirror images, under and beside
grounded metal, and the outputs run mirrored down the innermost lanes to Cf.
No lane of a switched capacitor's plate runs beside a bootstrapped gate. The
table gives each drawn cell's size and its own row from its configuration,
extracted, in the CI run of commit a5f859b.

.. list-table::
   :header-rows: 1
   :widths: 18 12 40 10 10 10

   * - Cell
     - Area (um2)
     - Row
     - tt
     - slow_cold
     - fast_hot
   * - ota
     - 7,843
     - DC gain at 0.35 V (dB), at least 75
     - 89.9
     - 94.1
     - 80.2
   * - capacitor_array
     - 9,240
     - worst unit against the mean (%), at most 0.03
     - 0.0047
     - 0.0041
     - 0.0054
   * - bootstrap
     - 1,242
     - worst voltage across a device (V), at most 1.95
     - 1.834
     - 1.822
     - 1.930
   * - bootstrap
     -
     - unit input switch on-resistance (ohm), at most 400
     - 340
     - 367
     - 313
   * - unit_switches
     - 432
     - bottom plate to 0.1% of its reference step (ns), at most 1
     - 0.586
     - 0.952
     - 0.458
   * - ota_switches
     - 214
     - worst switch on-resistance (ohm), at most 500
     - 463
     - 492
     - 431
   * - mdac
     - 43,581
     - closed-loop gain error at code 4, +/-0.21 V (%), at most 0.28
     - 0.071
     - 0.250
     - 0.058

The OTA's input pair lies in two rows of finger pairs, the upper the lower
with the two devices exchanged, with a dummy gate at each end of each row, so
both devices share one centroid. The array is a common centroid of 4 x 5
capacitors inside a ring of 22 dummies. The bootstrap's NMOS whose gate or
channel follows the input sit in isolated p-wells over deep n-well, tied as
the schematic names them. Each summing node couples 9.28 fF to its own
output, all of it the array's matched Cf fringe, and the two differ by under
0.01 fF. The stage benches simulate Magic's extraction of the MDAC with each
group of parallel fingers merged into one multiplied device of the same
junction areas, which gives the same figures in half the time.

.. image:: mdac.png

.. image:: ota.png

.. image:: capacitor_array.png

10 Logic
========

The logic registers the comparators' outputs on CLK rising, counts the ones
(a swapped pair leaves the count unchanged) and drives CODE one cycle later.
PD resets it asynchronously through a two-flip-flop synchroniser, and READY
rises on the 8th edge, or the 7th or 9th when PD falls near an edge
(Section 6). Its testbench checks every thermometer code with one
and two bubbles and 117 PD releases over the clock period against a
reference model, and its reset test starts with every register unknown.
Through the kit's stock OpenROAD flow on sky130hd it takes 85 cells and
822 um2, routes with no violation, and keeps 4.39 ns of setup slack (the
5 ns bound on PD's path to the resets) and 0.156 ns of hold slack over the
ss 100 C 1.60 V and ff -40 C 1.95 V Liberty with a 5% derate.
