======================
mountfold design review
======================

1 Scope
=======

The plan of the stage was reviewed before design work against the
specification, by working concrete cases through it: headroom, range,
stability and start-up at the worst corner with real loads, the logic's
sequences, and the CPU time of the longest run. Each fault below was shown
with its failing case, and the plan was changed. No limit was eased.

2 Findings
==========

The table lists each finding, its fix, and the run or test that covers it.
"Now" means the run exists and is run by CI at the typical corner at least.
"Later" means the covering run waits for a part that is still on the pending
list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
     - When
   * - R1
     - serious
     - The ladder's 20 uA through the 10 ohm reference pins that also feed
       the DAC leaves Vref 0.4 mV low inside the macro, 1.6 mV of residue
       error at codes 0 and 8.
     - Separate VREFP_LADDER and VREFN_LADDER pins. Every stage in a bench
       has its own source resistors.
     - staircase at every corner, and its lines vrefp_dc_ua and vrefn_dc_ua
       (DC current in VREFP and VREFN at the end of P2, below 1 uA)
     - now
   * - R2
     - serious
     - A 0.1% difference between the units of one half of the DAC and the
       other gives up to 2.0 mV of residue error.
     - Each extracted unit within 0.03% of the array mean, Cf within 0.1%.
       The model takes all eight unit values from the simulated netlist.
     - capacitor_array extraction check and model_agreement
     - later
   * - R3
     - serious
     - Floating CMFB capacitors leak off during PD, and four refreshes leave
       0.1 to 0.35 V of common-mode error.
     - PD shorts every CMFB capacitor. INIT holds them across VCM and the
       CMFB bias until the 4th CLK edge after PD falls.
     - wakeup, after 135 and 169 ns of power-down; a long power-down is
       not simulated
     - now
   * - R4
     - serious
     - PD is asynchronous, so READY on the 8th edge can come 7 periods and
       1 ns after PD falls, 75 ns sooner than a bench dropping PD mid-P1
       allows for.
     - The wake-up budget counts 7 periods. The bench drops PD mid-P1 and
       1 ns before a CLK rising edge, and reports the worse, in CLK edges.
     - wakeup, both PD phases in one run
     - now
   * - R5
     - serious
     - CI time left out the fault reruns and came to 38 to 96 minutes.
     - Fault reruns are counted and aimed at short benches, the thresholds
       bench holds only the ladder, comparators and phases, and each bench
       has a measured CPU limit.
     - CPU per run and CI wall time in the design notes
     - now
   * - R6
     - minor
     - Comparators and MDAC sampled on the same P1E edge from the same node.
     - Comparator input switches open on P1's fall, 0.5 ns after P1E.
     - staircase
     - now
   * - R7
     - minor
     - A single-rail D lets P2 close a reference switch on last cycle's
       decision, and a metastable D could short VREFP to VREFN.
     - Dual-rail D and DB, both reset in P1, each switch gated by its own
       rail.
     - staircase in CI, and the switches bench (both_on = 0 at all three
       corners), which runs under signoff sim only because no row reads it
     - now
   * - R8
     - minor
     - The next stage's units hold its last DAC levels, so the output steps
       up to 0.55 V, not 0.35 V.
     - Settling is budgeted as 8 tau from 0.55 V, and the staircase
       alternates residues of about +0.21 and -0.21 V.
     - staircase with a full second stage as load
     - now
   * - R9
     - minor
     - The staircase peaked at 0.199 V and never neared the budget's 0.35 V.
     - Levels 10 mV below and above each threshold. A 0.35 V residue arises
       only from threshold error, which the model covers.
     - staircase now; model later
     - now
   * - R10
     - minor
     - With two poles at 60 degrees and the CMFB caps left out of the load,
       settling error reaches 1.1 mV.
     - The OTA is designed for 65 degrees and a loop bandwidth over 31 MHz
       at slow_cold with a 1.7 pF load.
     - loop, staircase
     - now
   * - R11
     - minor
     - A 7 mV threshold sigma over 240 samples a corner gives an 8% to 27%
       chance of one sample over 25 mV.
     - Threshold sigma below 5.5 mV with the ladder, systematic below 2 mV,
       ladder segments at least 1.41 um wide.
     - thresholds with 30 seeds at every corner
     - now
   * - R12
     - minor
     - The SNDR margin left out Cf in kT/C and the residue error that the
       2 mV row allows.
     - SNDR stated at -1 dBFS, gain-type residue error held to 1 mV at
       0.35 V.
     - model_sndr (stretch)
     - later
   * - R13
     - minor
     - A comparator SR latch left at mid-rail in PD can draw 0.5 mA.
     - PD puts every latch in a known state. The power bench enters PD after
       running clocks, holds the clock high and low, and fails if a latch
       output lies between 20% and 80% of VDD.
     - power at fast_hot
     - now
   * - R14
     - minor
     - With PD low while VDD ramps, the logic comes up unknown and READY can
       be high while the bias starts.
     - PD must be high while VDD ramps (stated in the README). READY comes
       on the 8th edge, or the 9th when PD falls within a flip-flop's
       recovery time.
     - startup with PD high during the ramp now; logic reset test later
     - now and later

3 Review of the first landing
=============================

The landed netlists, benches and notes were read again as a designer would,
with the waveforms of the first CI run at three corners. The table lists each
finding with its failing case, its fix and the run or test that now covers
it. Figures are schematic unless marked extracted, from `signoff sim` runs of
the commit that made the fix, at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15
     - serious
     - At ss, -20 C and 1.7 V a transmission gate passing 0.6 to 1.0 V is
       nearly off (20 kohm at 1.0 V for the top-plate pair), so the MDAC was
       never reset and the residue error was 302 mV at slow_cold.
     - Every switch that passes a mid-rail level is a single NMOS whose gate
       a bootstrap cell lifts to its own level plus VDD (top plates to Vcmi,
       output short, CMFB switched capacitors at the outputs, VCM and VBP).
       The switches moved out of the drawn OTA into the schematic cell
       ota_switches. The convergence failure of the withdrawn first attempt
       did not recur.
     - staircase and wakeup at slow_cold (residue error 1.35 mV, wake-up in
       5 clocks)
   * - R16
     - serious
     - Vcmi's 2 pF, charged from 10 uA through a stack of about 10 uS,
       drifted for 700 ns after PD at slow_cold, and bias_start_up looked
       only at currents.
     - The Vcmi stack runs eight copies at 80 uA, so Vcmi settles within
       150 ns. The tail and load biases run at 40 and 80 uA and hang on their
       own diode, so their gates slew within 50 ns. INIT holds CMFB on VBP
       for four clocks. startup counts Vcmi, VBOOSTN and VBOOSTP to 5 mV with
       the eight comparators' tails on NBIAS.
     - startup at every corner (259 ns at slow_cold); wakeup
   * - R17
     - serious
     - The next-stage load had NMOS-only top-plate switches that stayed off,
       ideal phases at tt timing and fixed decisions.
     - The load is built from the stage's cells with bootstrapped top-plate
       switches on its own bias cell's Vcmi, runs on the stage's own phases
       swapped, and switches each unit to the reference that the next
       stage's thresholds choose for the residue, latched at its sampling
       instant. Its comparator decisions are the only ideal part and are
       stated as such in the file.
     - staircase, wakeup, supply, power
   * - R18
     - serious
     - The staircase read its first points before READY, and the supply
       bench started at edge 7.
     - The staircase and supply benches take their first sampling instant
       after READY rises.
     - staircase and supply, and their tests with READY late
   * - R19
     - serious
     - The comparators' 150 fF hold capacitors made the next stage's input
       about 2.2 pF a side, against the 1.48 pF in the loop bench.
     - The hold capacitors are cut to 30 fF with minimum-size input
       switches, now single NMOS on the bootstrapped input gates, whose
       charge does not follow the input. A comparator's input falls from
       201 to about 56 fF a side (transient charge, tt, with the earlier
       transmission gates). The loop bench carries the real next-stage network and prints
       the loop's unity-gain frequency, 36.8 MHz at slow_cold with the drawn
       OTA extracted.
     - loop at every corner (loop_unity_mhz); thresholds
   * - R20
     - serious
     - Every tt residue was 0.46% short of 4(Vin - Vdac).
     - Found to be incomplete settling, not static gain. The OTA measures 89
       to 93 dB in ota.sp (extracted), while in the stage the residue was
       still rising at the P2E fall. Three causes were found and fixed: the
       loop's unity-gain frequency with the real load was 17 MHz at
       slow_cold (now 36.8 MHz, R19, with the OTA at 600 uA); the PMOS
       boosters were the slower (now at twice their current); and the next
       stage's input bootstraps held their bottom plates at VSS while their
       gates rose, so each turn-on pulled this stage's outputs' common mode
       0.28 V down at the start of P2 (the hold now falls four times
       sooner). A fourth cause held slow_cold at 1.74 mV extracted: the next
       stage's comparator input gates sat in the dead band near 1.05 V, a
       slow branch on the residue. They are now NMOS on the bootstrapped
       input gates, and slow_cold reads 0.19 mV extracted. The staircase
       prints the in-circuit gain, output over summing-node difference at
       the end of P2.
     - staircase (ota_gain_in_circuit_db), loop
   * - R21
     - minor
     - The wake-up, supply and power inputs gave the same residue on both
       levels.
     - The wake-up and power inputs alternate between +0.2 and -0.2 V, so the
       residue changes sign every cycle. The supply input alternates between
       two levels with the same +0.21 V residue on codes 4 and 6, because a
       residue that changes sign moves ripple-proportional error to 3 MHz
       (see S1).
     - wakeup, power, supply
   * - R22
     - minor
     - The thresholds bench used ideal phases and an ideal 10 uA. With the
       real phases the old comparator showed 6.5 mV of systematic error at
       tt and 9.5 mV at fast_hot.
     - The bench runs on the phases and bias cells, and the comparator was
       resized (R19) and its input switches bootstrapped (R20). Over 30
       seeds the worst errors are 9.5, 9.5 and 10.5 mV at tt, slow_cold and
       fast_hot (CI run of 584ad61), and the nominal errors 0.5, 0.5 and
       1.5 mV.
     - thresholds, 30 seeds at every corner
   * - R23
     - minor
     - Copies made with m share one mismatch draw.
     - Every copied device carries mult equal to m, which the kit's mismatch
       term divides by, so each draws for its whole area.
     - supply_rejection_mismatch
   * - R24
     - minor
     - The CM loop was checked in P2 only.
     - loop.sp measures the CM loop in P1 as well, with the outputs shorted
       and the switched capacitors on, and reports the worse margin.
     - loop
   * - R25
     - minor
     - ota.sp read gain from nV steps of a DC sweep, and loop.sp reused meas
       names.
     - ota.sp finds each operating point by a DC sweep and reads the gain
       from an AC run about it. loop.sp gives every meas its own name, so a
       failed one voids the run, and uses the sparse solver with raised DC
       iteration limits, with which every operating point converges.
     - ota, loop
   * - R26
     - minor
     - The gm/ID tables swept one width.
     - tables/gmid.py reads every finger width and length of the OTA, bias
       and comparator from their netlists and sweeps each at tt, ss and ff,
       42 sizes a corner.
     - make gmid, test_gmid
   * - R27
     - minor
     - Bootstrap stress 1.961 V at fast_hot, unit-switch settling 1.14 ns at
       slow_cold, PMOS booster unity gain 2.4 times the loop bandwidth.
     - Bootstrap: wider bottom-plate switch and control pull-up, stress
       1.948 V at fast_hot with the shorter hold of R20. Unit switches:
       reference switches of 32 and 9 um, 0.91 ns at slow_cold. The PMOS
       boosters run at twice their current. Both boosters' return ratios
       cross unity at about twice the loop's unity-gain frequency (75 and
       71 MHz against 36.8 MHz at slow_cold), short of the 3 times aimed at,
       with 65 degrees of margin. Doubling the NMOS boosters' current left
       the slow_cold staircase unchanged (1.105 against 1.097 mV,
       schematic), so the ratio is not what limits settling.
     - bootstrap, switches, loop

4 Second review of the plan
===========================

Two more cases were found by reading the plan. Each was checked against the
design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - #
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Ripple error in proportion to a residue that alternates in sign
       appears at 3 MHz, so a 2 MHz DFT over ten samples reads nothing, and a
       zero input hides it too.
     - The supply bench holds the residue at +0.21 V on two codes and takes
       the 2 MHz bin of the residue error against 4(Vin - Vdac). Its test
       checks that a static and an alternating error leave the bin alone.
     - supply, test_supply
   * - S2
     - Power-down current through the ladder pins could be left out, and an
       INIT switch could tie VCM to the CMFB bias in PD.
     - The power bench already summed the magnitude of every pin's current,
       the ladder's too. INIT now only ties CMFB to VBP, and PD holds both at
       VDD, so no reference pin is involved.
     - power at fast_hot

5 Review of the logic's bench
=============================

The logic's testbench read the kit's Liberty for its recovery window and
found one case in the plan's READY rule. It is recorded here, unfixed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - #
     - Failing case
     - Fix
     - Covered by
   * - L1
     - The plan gives READY on the 9th edge when PD falls within a
       flip-flop's recovery time of an edge. At 0.5 ns edges the
       sky130_fd_sc_hd__dfrtp_1 table in the ss 100 C 1.60 V Liberty gives a
       recovery of about -0.45 ns and a removal of about 0.92 ns, so a
       synchroniser flip-flop can still take an edge that PD falls up to
       0.45 ns after. READY can then rise on the 7th edge after PD falls,
       7 periods less up to 1 ns later.
     - None yet. The wake-up bench shows every residue settled by the 6th
       edge at every corner (two edges ahead of READY), so a READY one edge
       early still comes after a settled residue. The RTL bench has no
       recovery or removal time and checks the 8th edge outside the window,
       either the 8th or the 9th inside it. A gate-level run of the routed
       logic with the kit's timing checks would settle the rule.
     - logic_bench (RTL only), wakeup

6 Review of the stage as built
==============================

The netlists, benches and layout scripts of the stage as built were read
again as a designer would, with short benches and clean clones of the
repository. The table lists each finding with its fix and the run or test
that covers it. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R28
     - serious
     - The model bench wrote the compiled logic's absolute path into its own
       staircase deck, and ngspice lowercases a .model line's strings, so
       in a checkout under a folder named with capitals the logic was not
       found, READY never rose and the model rows had no value.
     - The bench links every $ROOT path of a deck into its run folder under
       the same relative name, and includes the corner's header, netlist
       and copied files by relative paths.
     - test_decks_hold_no_absolute_path (decks prepared under a folder
       named with capitals); .ci/run on a clean clone in such a folder
   * - R29
     - serious
     - The residue's static offset under mismatch was neither measured nor
       budgeted. Cf is reset, so the OTA's input offset reaches the residue
       times five.
     - The MDAC bench reads the offset at code 4 with ten fixed seeds at
       every corner, against a row of the project's own (at most 50 mV).
       The staircase prints the residue error with its mean removed, the
       linearity figure, from three seeds at tt (at most 2 mV). The design
       notes name the input pair and the loads as the devices that set it.
     - residue_offset, residue_linearity
   * - R30
     - serious
     - No wiring between the drawn cells existed in any netlist, so the
       summing-node to output coupling, 0.5% of gain a femtofarad, was
       missing from every figure.
     - The switches and bootstraps are drawn, and the MDAC is drawn whole
       and simulated extracted as one cell in every stage bench.
     - residue_error, loop_phase_margin and supply_rejection with the drawn
       MDAC (0.286 to 0.379 mV, 87.1 deg and 71.9 dB at worst, CI run of
       a5f859b); mdac configuration
   * - R31
     - minor
     - wakeup.py counted a READY that never rose as edge 11, so
       ready_no_earlier passed without READY.
     - A READY that never rises within the run is a measurement error.
     - test_ready_that_never_rises_raises
   * - R32
     - minor
     - The input pair was interdigitated ABAB in one row, so the two
       devices' centroids sat one finger pair apart.
     - Two rows of finger pairs, the upper the lower with the devices
       exchanged. Both devices share one centroid along the rows and lie
       within one finger pair of each other across them. Each row has a
       dummy at each end.
     - ota configuration (LVS, extracted gain 80.8 dB worst, at fast_hot)
   * - R33
     - minor
     - `make staircase` and `make test` failed on a fresh machine without
       gdstk, NumPy and pytest.
     - A `packages` target installs them, and every target that imports
       them depends on it. .ci/run uses the same target.
     - the README's commands with an empty HOME
   * - R34
     - minor
     - The residue's common mode sat 45 to 78 mV above VCM at the end of
       P2, and the next stage samples it.
     - VBP's diode at the loads' W and L, 11% under their density, which
       also takes up the common-mode shift of the CMFB switches, and the
       switched capacitors' plates routed away from the bootstrapped gates (design
       notes, Section 6). The staircase prints output_cm_mv: within 10 mV
       with the switches schematic, but +61, +51 and +71 mV with the MDAC
       extracted (CI run of a5f859b), so the item stays on signoff/pending.
     - staircase at every corner; make crossings
   * - R35
     - minor
     - The datasheet claimed a wake-up from a long power-down; the pin
       tables gave READY on the 8th edge only.
     - The documents give the 135 and 169 ns power-downs and READY's 7th
       or 9th edge.
     - wakeup
