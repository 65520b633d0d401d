======================
mountfold design notes
======================

1 Design failures
=================

Each failure met while building the stage is listed with its cause and fix.
Figures are schematic, from the run named beside them.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - What failed
     - Cause
     - Fix
   * - READY rose on the 4th clock edge after PD fell in the first
       d_cosim run, not the 8th.
     - The logic's input bridge had an unknown band between its two
       thresholds. Icarus takes 0 to x and x to 1 as two rising edges, so
       every clock edge counted twice.
     - Both bridge thresholds at VDD/2, so no input passes through x.
   * - A second d_cosim instance, and a second transient in one ngspice
       process, stopped with "This VVP simulation has already run".
     - Icarus's run-time library holds one simulation per process.
     - Each bench with logic runs one transient. The load stage of the
       staircase, wake-up and supply benches is mountfold_core, the stage
       without its logic, whose outputs nothing in those benches reads.
   * - The logic came up with READY unknown and then high too early when PD
       started high at time zero.
     - An asynchronous reset acts on an edge, and a source already high at
       time zero gives none.
     - Benches start PD low and raise it 0.5 ns later. The datasheet states
       that PD must be high while VDD ramps, which gives the same edge in
       silicon.
   * - The pfet gm/ID table showed gm/ID of 15 at a gate voltage of 0.28 V.
     - Leakage bends gm/ID down at the bottom of the sweep, so a crossing
       was found below the peak.
     - The table searches only the falling side of the gm/ID curve after
       its peak.
   * - The comparator preamplifier's PMOS diode loads left its outputs at 0.72 V and starved the tail to 12 uA of 40.
     - The pfet threshold is about 0.95 V in this kit, so a diode load drops most of the supply.
     - 25 kohm res_high_po loads, outputs at 1.23 V.
   * - An NMOS auto-zero switch at the 1.2 V preamplifier output left the outputs 0.32 V apart.
     - The switch had too little gate drive at that level.
     - PMOS auto-zero switches driven from P2B.
   * - Input switch charge at P1's fall pulled the outer thresholds 8.75 mV toward zero.
     - The charge depends on the input level.
     - 150 fF hold capacitors on the bottom plates, and later the reference switches opening on P2 ahead of the auto-zero switches, so their charge is stored with the offset and cancels.
   * - The ladder's PD switches cost about 1.2 mV at the outer comparators.
     - 24 ohm switches plus the 10 ohm pins scale every tap.
     - Switches resized to 12 ohm, a PMOS at the top and an NMOS at the bottom.
   * - Comparators 3 to 6 were off by exactly 32.25 mV at slow_cold (thresholds bench, 30 seeds, worst 60 mV).
     - The minimum-width input and reference switches measured 2.3 Mohm (NMOS) and 1.4 Mohm (PMOS) near 0.9 V at ss, -20 C and 1.7 V, so the bottom plates never tracked.
     - NMOS w=4 and PMOS w=8 switches with each PMOS well on its own bottom plate. Worst 5.75 mV at slow_cold.
   * - The phase generator's instances XP1B and Xp1b collided, and an inner net merged with pin P1B.
     - ngspice names are case-insensitive.
     - Inner nets and instances renamed.
   * - The first phase generator had 2.1 ns gaps, a 0.6 ns P1E lead and 0.62 ns P1 edges.
     - Too many delay cells, and one inv_16 too weak for the first 0.5 pF estimate.
     - Shorter delay chains and stronger drivers.
   * - The whole stage with a second full stage as load had not finished the staircase after 30 minutes of CPU.
     - The phase generator expanded into 732 kit transistors, over half the stage, because its drivers were sized for loads twice the real ones.
     - Drivers sized for the measured loads (P1 230 fF, P2 315 fF): 310 transistors. The load became the next stage's sampling network built from the leaf cells, as the architecture allows when the staircase exceeds its CPU limit.
   * - The bootstrap put 2.5 V across a device at turn-on.
     - GATE's load pulled the floating boost capacitor's bottom plate 0.7 V below VSS.
     - A slow-falling local inverter holds the bottom plate at VSS while GATE charges.
   * - The bootstrap lost charge at turn-off.
     - Nothing turned the pass device off when P1 fell, and its gate coupled negative.
     - A PMOS pulls that gate to VDD while P1 is low.
   * - The reference PMOS switch settled in 2.7 ns, not 1 ns.
     - W=4 with body bias from a VDD well.
     - Well on VREFP, PMOS W=16, NMOS W=6.
   * - The bootstrap bench read 5 V of device stress.
     - An undefined name in an ngspice let evaluated silently to a number.
     - Name fixed. Every figure now comes from a meas that must succeed.
   * - The OTA's output common mode was 94 mV off.
     - Mirror devices of different finger widths fell in different model bins.
     - Tail, loads and input pair built as copies of the bias replicas.
   * - Holding the OTA outputs at VCM during INIT pulled VCM to 0.24 V at slow_cold.
     - The ladder midpoint's 6 kohm can't absorb the tail and load imbalance.
     - During INIT the CMFB capacitors sit across VCM and VBP, disconnected from the outputs, and reconnect charged to their settled value.
   * - The first OTA used lvt devices in its boosters and PMOS cascodes.
     - They are not among the devices that the specification allows.
     - Reworked on nfet_01v8 and pfet_01v8 only, with short-channel pfet inputs where the booster input sits low.
   * - The supply bench read a ripple of 16.4 mV for the 20 mV applied.
     - P2 is high before the first clock edge, so the first P2E fall came
       ahead of any cycle and the ten-sample window started one cycle early,
       before the ripple.
     - Samples are counted from the first sampling instant (P1E fall), as in
       the staircase. Rejection at tt moved from 91 to 84 dB.
   * - The wake-up bench found no residue in any cycle.
     - It looked for the P2E fall before each clock edge, but P2E falls
       0.45 ns after the edge that ends the amplification phase.
     - The residue of edge n is read at the P2E fall within half a period
       after it.
   * - The first bootstrapped-switch stage lost its summing nodes to 0.5 V
       and its residue to zero at every corner (165 mV error at tt,
       `signoff sim` staircase).
     - With INIT no longer holding CMFB, the switched capacitors alone had
       to pull the loads' 3.2 pF of gate down from VDD after PD, some 25
       cycles of charge sharing, so the outputs sat at a rail.
     - INIT holds CMFB on VBP for four clocks through one NMOS, which has
       drive at VBP's 0.46 to 0.6 V. The loads were also shortened to
       L 0.5, which cut the CMFB node to 1 pF.
   * - Vcmi stepped 25 mV when an eightfold replica stack, switched on
       during INIT for a fast start, let go.
     - The replica's current came through a second mirror, 2.5% off the
       bias cell's, and Vcmi's node conductance is only about 10 uS.
     - The replica was dropped. The Vcmi stack itself runs eight copies at
       80 uA, so its conductance is eight times higher.
   * - bias_start_up read 404 ns at slow_cold once the Vcmi and tail mirrors
       were widened.
     - Their gates hung on PB, whose 10 uA could not slew 1.4 pF.
     - The wide mirrors hang on their own diode PC, fed 40 uA from NB
       (259 ns at slow_cold).
   * - The loop bench's operating points failed at slow_cold and fell back
       to transient ones, which gave a CMFB unity gain of 5 MHz against 43 MHz
       at tt.
     - KLU's pivoting on a matrix with 1 F couplings and 1e15 ohm forcing
       resistors.
     - The deck uses the sparse solver and 1e12 ohm forcing resistors, with
       node sets, and resets the circuit before the P1 runs.
   * - The ladder midpoint dipped 30 mV through every P2.
     - The next-stage load held its outputs on this stage's VCM, so its
       Cf charge flowed into the ladder.
     - The load's outputs sit on a bench source of their own.
   * - power_down_current read 2.53 uA at fast_hot.
     - The read window began 170 ns after PD, while floating nodes were
       still leaking down, and the unit switches' minimum-length inverter
       pull-ups leaked 0.13 uA each.
     - Windows at the end of 2.4 us holds, and the pull-ups at L 0.25
       (1.70 uA, and 0.50 uA by operating point).
   * - The OTA layout script refused a netlist with the NMOS boosters at
       twice their width (its own short check between VBN and CMFB risers).
     - The riser columns do not move with the booster's width.
     - The NMOS boosters stay at 20 uA. Their unity gain is twice the
       loop's, and their phase margin is 65 degrees.
   * - With the real phases the thresholds showed 6.5 mV of systematic
       error at tt and 9.5 mV at fast_hot, the outer thresholds pulled
       toward zero.
     - The input switches' charge at P1's fall depends on the input level,
       and the auto-zero switch opened only 0.1 ns after the reference
       switches, so little of their cancelling charge was stored.
     - Minimum input switches, reference switches of 1.75 and 3.5 um, hold
       capacitors of 30 fF: within 1 mV nominal at every corner.
   * - A thresholds bench read 0.5 mV while the bias was still starting.
     - PD was released at the start, and NBIAS was 0.27 V at 150 ns at
       slow_cold when the search began.
     - PD held low from the start, and the bench fails if NBIAS moves more
       than 2 mV during the search.
   * - Trip points moved by up to 2 mV with the time step.
     - The default reltol.
     - reltol 1e-4 in the thresholds deck, where they agree with 1e-5.
   * - The capacitor array's first floorplan missed the 0.03% unit match
       (0.032%) and loaded each summing node with 120 fF.
     - Bottom-plate tracks and top-plate necks shared channels, and a met4
       ground mesh surrounded every top plate.
     - Alternate rows turned by 180 degrees so that each channel holds one
       kind of wiring, ground strips only between columns: 0.0047% and
       45 fF.
   * - The drawn OTA failed DRC on implant spacing, li at dummy ties,
       off-grid tracks, LU.3 in the wide PMOS core and tap-ring corners, and
       LVS on the estimated wiring capacitors.
     - Each was a drawing rule of the script.
     - Island gaps of 400 nm, ties from mid-stripe, tracks snapped to 5 nm,
       n-tap bars between load rows, ring contacts kept from corners, and
       the estimated wiring deleted from the drawn cell's schematic.
   * - The slow_cold residue kept a settling tail that grew slower toward
       the end of P2 (1.10 mV schematic, 1.74 mV extracted), while tt read
       0.09 mV.
     - Each comparator's input transmission gate, minimum size after R19,
       sat in the dead band near 1.05 V at ss, -20 C and 1.7 V, hundreds of
       kohm. In the next stage those eight branches hang on the residue, so
       the OTA kept charging them after its own loop had settled.
     - The comparator's input switches are single NMOS on the stage's own
       bootstrapped input gates. Their charge no longer follows the input,
       so the reference switches were cut to 0.84 and 1.68 um to keep the
       systematic threshold error within 1.5 mV.
   * - The CI run of 584ad61 failed the three loop rows at slow_cold: the
       P1 common-mode loop found no unity crossing.
     - Its operating point, taken after the P2 runs, fell back to a
       transient one, even with the sparse solver.
     - The P1 loop is measured first, from the node set, and the DC
       iteration limits are raised to 500. Every operating point at every
       corner then converges without stepping.
   * - At the default reltol two of the 30 slow_cold threshold seeds read
       16.5 and 13.5 mV, against 6.5 and 3.5 mV at 3e-4 (CI runs of eee17ee
       and 584ad61).
     - Trip points move with the time step when the tolerance is loose.
     - The thresholds bench stays at reltol 3e-4, at 51 s a run then and
       27 s in the CI run of cce0af7, after the phase-driver change below.
   * - The outputs' common mode fell 0.28 V at the start of every P2 and
       recovered over 30 ns at slow_cold.
     - The next stage's input bootstraps held their bottom plates at VSS
       through a slow hold while their gates rose, so IN and VSS were joined
       through XMinput and XMbottom, here the residue outputs.
     - The hold falls four times sooner (L 1), which keeps every device pair
       below 1.95 V (1.948 V at fast_hot).
   * - The start-up bench loaded VBN with 46 tail copies, fewer than the
       OTA's 63 plus the PMOS boosters' tails after the OTA grew.
     - The bench's load was sized for the 446 uA OTA.
     - 69 copies. Start-up stays 150, 259 and 113 ns.
   * - The whole-stage staircase spent 44 s of its 335 s at tt expanding
       subcircuits before the transient began, and each run held 1 GB.
     - Every kit transistor is a subcircuit whose 45 model bins are copied
       for each instance, about 1 MB each, and the expansion time grows
       faster than the instance count (1.0 s for 200 nfets, 7.4 s for 800).
       The phase drivers were kit inverter cells of 8 to 32 devices each.
     - Each driver is one NMOS and one PMOS with the kit cell's fingers as
       m (and mult), with junction areas: 120 fewer instances, staircase
       316 s at tt against 377 s, residue 0.0794 against 0.0789 mV.
   * - A unit of the drawn array made 1% large (35 nm more on each side of
       BP5) left the model's SNDR at 58.85 dB at tt, above the 58 dB stretch
       row, so it could not serve as the planted fault that moves a model
       figure. The transistors' residue error rose to 1.326 mV, the model's
       to 1.327 mV.
     - One unit 1% off moves the residue by about 1.3 mV at the codes that
       switch it, which costs under 1 dB of SNDR. From the model alone about
       1.25% is needed at fast_hot and 1.6% at tt.
     - The planted fault shortens the NMOS boosters' reference resistor to a
       tenth. ota_gain fails (47.4 dB at tt) and the model's figures move
       with it (loop gain 32.7 dB, SNDR 20.7 dB, `signoff sim` of the
       patched copy at tt).
   * - The same 1% unit made the array's own match bench stop ("MIM devices
       of 2 sizes, where every unit is one size"), which signoff counts as a
       crash and not as a catch.
     - array_match.py reads one MIM size to turn the extracted devices into
       capacitance.
     - array_match.py reads one MIM value for each drawn size, so the same
       unit now reads 0.93% from the mean at tt and fails unit_match, which
       a planted fault in the array's configuration checks.
   * - The flow's synthesis stopped at the return statement of the ones
       count.
     - The flow's default Verilog reader does not take that SystemVerilog.
     - The flow reads the logic with the built-in slang front end.
   * - Detailed routing of the logic looped through all 64 iterations (about
       19 CPU-minutes) and still left 2 violations.
     - With the default 1 um core margin a met3 pin sat against the vias of
       the last met4 supply stripe.
     - A 4 um core margin; the route is clean in 2 iterations, and a cap of
       20 iterations makes a route that can't converge fail quickly.
   * - The first slacks of the routed logic had no wire delay.
     - After extract_parasitics every driver was still without parasitics in
       the timer.
     - The slack script writes the SPEF and reads it back, and fails if any
       net with loads is left without parasitics.
   * - The bootstrap's stress list left out every pair on `hold` and
       VDD to control, and `hold` dipped to -0.16 V as P1 fell: 2.051 V
       across XMholdp at fast_hot on schematic, 2.063 V extracted.
     - The list had not been checked device by device, and the L 1 NMOS
       on P1 dumped its channel charge onto `hold` while it had little
       capacitance.
     - Every terminal pair of every device in the bench, listed by device.
       `hold` falls self-timed from `guard`, a PMOS on P1B cancels P1's kick,
       the bottom-plate switch is 24 um. Worst pair 1.930 V extracted at
       fast_hot.
   * - The drawn bootstrap first read 1.969 V of stress at fast_hot.
     - 1.03 fF of wiring between P1 and control lifted control 55 mV above
       VDD as P1 rose, about 38 mV a femtofarad.
     - P1 rises alone at the cell's edge and reaches its gates on short
       met4 buses.
   * - The drawn unit switches' VREFN path settled in 1.09 ns at slow_cold.
     - The inverters' outputs crossed the cell, 15 fF of wire each.
     - Each half's inverter sits in its half and the PMOS block is turned
       over: 0.957 ns extracted.
   * - The settling bench read 23 ns on the drawn unit switches.
     - 1.5 fF from the input switch's met2 tracks to the plate, under the
       bench's 0.5 ns input step.
     - The tracks run only over their own stripes (0.69 fF).
   * - The INIT switch read 525 ohm at fast_hot.
     - VBP rises to 0.83 V at fast_hot and the switch's gate is only at
       VDD.
     - w 6 um, 367 ohm.
   * - The redrawn OTA failed LVS: the tail row's sources reached VSS only
       through the substrate.
     - The core was lifted 1 um to clear two bus heights, and the VSS
       points that join its ring were still at the booster columns'
       height.
     - The core's VSS points sit on the core's own ring.
   * - The loop bench could not break the loop at the OTA's gates once the
       MDAC was one extracted cell.
     - The summing node is one net from the array's top plates to the
       OTA's gates.
     - The loop gain is the in-circuit gain, read with a differential
       current into the summing nodes, times the feedback factor, read with
       the outputs forced. The feedback factor now includes the OTA's input
       capacitance: 0.159 against 0.184.
   * - Under mismatch, some seeds of the MDAC bench found no operating point
       and fell back to transient ones again and again, for over 20 minutes.
     - The switched-capacitor CMFB node and the summing nodes hold only
       charge, and the default DC iteration limits were too low.
     - A choke from the CMFB's steady state, node-sets on the outputs and
       summing nodes, and 500 DC iterations.
   * - With the MDAC drawn, the residue's common mode rose to +80 mV at tt.
     - A met2 lane of BOTTOMN ran beside REFGATE (11.5 fF), so each edge of
       the bootstrapped gate moved the switched capacitor's charge.
     - Lanes reordered so no plate of the switched capacitors lies beside a
       bootstrapped gate: +61 mV at tt (Section 6).
   * - The summing-node coupling inside the OTA switches differed by
       0.22 fF between the halves, and the MDAC's gain error read 0.148,
       0.323 and 0.145%.
     - The cell's halves were not mirror images and no shield lay between
       summing-node and output shapes.
     - Mirror halves with a VSS strap between: 0.071, 0.254 and 0.058%.
   * - The stage benches took twice as long with the MDAC extracted.
     - Magic writes each finger as its own device, 1,149 transistors.
     - The stage benches simulate the extraction with each group of
       parallel fingers merged into one multiplied device (layout/merged.py),
       505 devices with the same areas and capacitors. The MDAC bench at tt
       gives the same offset and gain error either way (0.300 and 0.031%
       against 0.299 and 0.031%) in 56 s against 105 s.

2 Simulation time
=================

Every bench runs one ngspice thread, so a run's duration in a whole CI run,
where signoff keeps one run on each core, stands for its CPU time. The
table gives the seconds of each run in the CI run of commit a5f859b on 8
cores (run.sp to the last line of the run's log), with the MDAC extracted
in every stage bench. Eight runs at once slow each other: the thresholds
bench, which did not change, took 48 s a run here against 27 s in the CI run
of cce0af7.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 14 30

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Runs
     - Note
   * - staircase
     - 619 s
     - 616 s
     - 578 s
     - 3 + 3 seeds
     - 24 cycles to READY and the 16 points; the seeds give the linearity
   * - supply
     - 480 s
     - 481 s
     - 463 s
     - 3 + 5 seeds
     - 17 cycles; the five mismatch seeds are the stretch row's
   * - model
     - 750 s
     - 845 s
     - 758 s
     - 3
     - its own staircase takes 630 to 660 s of it
   * - wakeup
     - 567 s
     - 599 s
     - 556 s
     - 3
     - two PD releases, 10 edges each
   * - mdac (offset)
     - 82 s
     - 106 s
     - 62 s
     - 30 seeds
     - three cycles from the CMFB's steady state
   * - thresholds
     - 49 s
     - 49 s
     - 48 s
     - 90 seeds
     - schematic comparators, ladder, bias and phases
   * - power
     - 238 s
     -
     - 239 s
     - 2
     - 6 converting cycles, then 4.8 us of PD
   * - loop, ota, startup
     - 43, 6, 10 s
     - 81, 16, 9 s
     - 27, 6, 10 s
     - 3 each
     - within a minute
   * - flow, logic
     - 213 s, under 1 s
     -
     -
     - 1 each
     - the flow on 2 threads
   * - drawn cells' benches
     - 
     - 
     - 
     - 3 each
     - mdac 168 to 192 s on Magic's own netlist, the others under 40 s

The runs summed to 336 minutes. The whole `.ci/run` took 54.2 minutes on 8
cores and 337 minutes of CPU (user and system), over the aims of 30 and 200
minutes, and ended SIGNOFF PASS for every configuration. The extracted MDAC
roughly doubled each stage bench against the schematic switches, and the
offset row and the linearity seeds added about 100 minutes. This is on
signoff/pending as ci_time.

The CI run of commit 4e9d4a2, on a clean clone with the same benches and the
same figures to the printed digits, took 23.2 minutes on 8 cores and 146
minutes of CPU (user 8619 s, system 150 s) on this machine in a later
session: staircase 303, 273 and 291 s, wakeup 270, 254 and 249 s, supply
189, 182 and 212 s, power 104 and 109 s, loop 13, 21 and 8 s at tt,
slow_cold and fast_hot. Each run took about half its time in the table
above, so the host got faster, not the benches. The aims hold on that host
and not on the one of a5f859b, and ci_time stays on signoff/pending.

The table records each attempt on the CI time.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - #
     - Change
     - Result
   * - 1
     - KLU in every run, the supply bench on one stage, thresholds on real
       phases and bias at the default reltol (commit eee17ee).
     - 28.5 minutes and 195 minutes of CPU, but two slow_cold threshold
       seeds moved by 10 mV with the time step.
   * - 2
     - Thresholds back at reltol 3e-4 (commit 584ad61, then dd6464f).
     - 32.1 minutes and 219 minutes of CPU; 31.8 minutes in the CI of
       dd6464f.
   * - 3
     - Phase drivers as single multiplied devices instead of kit inverter
       cells (120 fewer instances, Section 1), wake-up bench on 10 edges
       after each PD release instead of 12 (commit f8db3dc). Then the
       model, logic and flow benches were added (commit cce0af7).
     - 19.8 minutes and 144 minutes of CPU with every bench of the
       specification, the model's three runs included.
   * - 4
     - The MDAC drawn and extracted in every stage bench: Magic writes each
       finger as its own device, 1,149 transistors. The stage benches
       simulate the extraction with parallel fingers merged into multiplied
       devices, 505 (commit 4bb06c3).
     - At tt, alone on the machine: MDAC bench 56 s against 105 s, loop
       56 s against 90 s, with the same figures; staircase 660 s against
       804 s.
   * - 5
     - The MDAC bench reads its offset in the second and third cycles from
       the CMFB's steady state, in place of a wake-up with INIT; the
       linearity from three staircase seeds in place of five.
     - 30 offset runs of 62 to 106 s and three seeds of about 620 s in the
       CI run of a5f859b: 54.2 minutes and 337 minutes of CPU in all, still
       over the aims.

3 Corners
=========

The first landing converted at tt and fast_hot but not at slow_cold (ss,
-20 C, 1.7 V), where the staircase residue error was 302 mV (first
whole-stage CI run, schematic). Its mid-rail switches were transmission gates
that are nearly off there, and Vcmi drifted for 700 ns after PD. The table
records each attempt on the slow_cold rows. Each figure is the staircase's
residue_error_mv from `signoff sim signoff/mountfold.toml staircase --corner
slow_cold` at the state named, extracted where the drawn cells' layout keys
were set.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - Change
     - Result
   * - 1
     - Top-plate pairs to NMOS w=8 and PMOS w=24 with the PMOS wells on
       VCMI, output short to NMOS w=12 and PMOS w=24.
     - In an 8-cycle slow_cold run the errors at the first two coded
       points fell from -69 and -298 mV to +2.2 and -5.1 mV. The whole-stage
       staircase at tt then stopped at its first time point with "too many
       iterations without convergence", so the change was withdrawn.
   * - 2
     - Every mid-rail switch a single NMOS whose gate a bootstrap cell lifts
       to its level plus VDD, in the new cell ota_switches. Vcmi stack at
       eight copies, tail and load biases at 40 and 80 uA on their own
       diode, INIT holding CMFB on VBP (commit 894036a, schematic).
     - 2.46 mV at slow_cold, code errors 0. The residue was 1.1% short and
       still rising at the P2E fall: the loop's unity-gain frequency with
       the real load was 17 MHz.
   * - 3
     - OTA at 600 uA, loads at L 0.5, PMOS boosters at twice their current
       (commit 4bf081b, array extracted, OTA schematic).
     - 1.35 mV at slow_cold, 1.30 mV at tt, 0.15 mV at fast_hot; wake-up in
       5 clocks at slow_cold with READY 3 clocks later.
   * - 4
     - Comparator hold capacitors cut to 30 fF, so the loop reaches
       36.8 MHz at slow_cold; bootstrap hold four times shorter (commit
       0404b88, OTA and array extracted).
     - 1.74 mV at slow_cold extracted, against 1.10 mV with every cell
       schematic, still a tail whose time constant grew from 8 to 13 ns
       toward the end of P2.
   * - 5
     - Comparator input switches moved from transmission gates to single
       NMOS on the stage's bootstrapped input gates (commit after 0404b88,
       OTA and array extracted). The next stage's comparators had sat in the
       dead band near 1.05 V, a slow R-C branch on the residue.
     - 0.19 mV at slow_cold extracted, in-circuit gain 77 dB. Replacing the
       load's comparator switches by ideally driven ones had first shown
       the cause: 0.04 mV on schematic against 1.10 mV.

4 Crossings
===========

`make crossings` runs the staircase and wake-up benches outside CI where the
specification's ranges cross: slow devices at 70 C on 1.7 V, fast devices at
-20 C on 1.9 V, and fast devices at 70 C on 1.7 V. The table gives the
figures of `signoff sim ... --at` runs at commit e21fd6a, after the phase
drivers changed, with the drawn OTA and array extracted. Every crossing
meets the rows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Crossing
     - staircase residue error (code errors)
     - wake-up clocks (READY margin)
   * - ss, 70 C, 1.7 V
     - 0.242 mV (0), in-circuit gain 74.5 dB
     - 6 clocks (2)
   * - ff, -20 C, 1.9 V
     - 0.072 mV (0), in-circuit gain 83.5 dB
     - 5 clocks (3)
   * - ff, 70 C, 1.7 V
     - 0.138 mV (0), in-circuit gain 80.9 dB
     - 6 clocks (2)

The next stage samples this stage's residue at its common mode, which sits
61 to 71 mV above VCM with the MDAC extracted (Section 6). `make crossings`
therefore also runs the staircase with its input common mode 71 mV high
(input_cm_shift, the worst output_cm_mv of the CI run of a5f859b), MDAC
extracted, at commit a5f859b. The table gives its figures beside those of the
CI run at 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Input at VCM + 71 mV
     - Input at VCM (CI run)
   * - tt
     - 0.362 mV (0), in-circuit gain 90.1 dB
     - 0.286 mV (0), in-circuit gain 88.9 dB
   * - slow_cold
     - 0.461 mV (0), in-circuit gain 77.9 dB
     - 0.356 mV (0), in-circuit gain 78.6 dB
   * - fast_hot
     - 0.425 mV (0), in-circuit gain 85.3 dB
     - 0.379 mV (0), in-circuit gain 83.6 dB

The other crossings were not rerun with the MDAC extracted; their figures
above are those of commit e21fd6a.

5 Error model
=============

The model met model_agreement at its first full runs at every corner. Its
largest differences against the transistors sit at slow_cold, where it reads
about half the transistors' residue error (about 0.09 against 0.19 mV at
the worst point). The model's settling starts the output from zero, while
in the stage it starts from the next stage's units holding their last DAC
levels, a larger step; this was not tested.

The sampled noise, a .noise estimate, is 173, 142 and 224 uV rms
input-referred at tt, slow_cold and fast_hot, above the plan's 0.16 mV. At
tt about 0.25 mV of the 0.51 mV of output noise in P2 is the OTA's flicker
noise between 1 kHz and 1 MHz. The model's SNDR is therefore lowest at
fast_hot (58.9 dB against the 58 dB stretch row), and the OTA's input pair
is where more margin would come from.

Every thresholds run prints "doAnalyses: Too many iterations without
convergence" at its first stop (70 ns) and then continues, while the later
stops report a pause. Neither the thresholds bench nor the model's bench
treats it as a failure, and its cause was not investigated.

6 Output common mode
====================

The residue's common mode sat 45 to 78 mV above VCM at the end of P2 (0.962,
0.945 and 0.978 V at tt, slow_cold and fast_hot in the CI run of ffb8b27),
and the next stage samples it. The switched-capacitor CMFB holds the output
common mode at VCM plus the difference between the loads' gate voltage and
VBP, so VBP must be the voltage that the loads need. The table records each
attempt. Staircase figures are output_cm_mv from `signoff sim
signoff/mountfold.toml staircase` at the three corners, OTA and array
extracted, the other cells schematic. Fixture figures come from the MDAC
bench run for ten cycles, schematic, where the common mode settles by the
ninth.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - Change
     - Result
   * - 1
     - VBP diode at the loads' W and L (4 um, 0.5 um) and 10 uA a copy, in
       place of 8 um at L 1. The NMOS boosters' tail, which mirrors VBP,
       moved to the same size.
     - Staircase +12.8, +10.6 and +12.2 mV. The operating point of the
       loop bench, whose CMFB is a DC source, reads -2.8, -1.5 and -4.1 mV,
       so about 14 mV comes from the switches.
   * - 2
     - Sense capacitors doubled to 300 fF (fixture only).
     - Fixture at fast_hot -30 mV against -12 mV, worse. Withdrawn.
   * - 3
     - The CMFB-side switches opened first, BOTTOMGATE on P1E and BIASGATE
       on P2E (fixture only).
     - Fixture at fast_hot +23.6 mV, worse. The switched capacitor's
       voltage jumps by 20 to 35 mV at each phase change whichever side
       opens first, and the jumps nearly cancel. Withdrawn.
   * - 4
     - VBP diode 11% under the loads' density (nine copies at 80 uA), so
       VBP sits higher by the common-mode shift that the switches add.
     - Staircase -3.5, -2.0 and -6.2 mV, within 10 mV at every corner
       with the switches schematic.
   * - 5
     - The MDAC drawn and extracted in every stage bench.
     - Staircase at tt +80 mV. A lane of BOTTOMN ran beside REFGATE
       (11.5 fF), so each edge of that bootstrapped gate moved the switched
       capacitor's charge; in P1 the switched and sense capacitors held
       0.267 V against the 0.227 V of VCM - VBP, and the sense capacitors
       0.322 V in P2.
   * - 6
     - MDAC lanes reordered, so no plate of the switched capacitors lies
       beside a bootstrapped gate (each plate's neighbours are its own output
       or other plate and VBP).
     - Staircase +61, +51 and +71 mV in the CI run of a5f859b, over the
       10 mV aimed at. The remaining couplings of the CMFB nets (CMFB to
       VBP 12 fF and to VCMI 7.5 fF, each plate to VBP 8.5 to 12 fF) were
       not traced further; the row stays on signoff/pending.

7 Residue offset
================

Cf is reset, not sampled, so the OTA's input offset reaches the residue
times five. The MDAC bench reads the offset at code 4 from the mean error of
a -0.21 V and a +0.21 V residue in the second and third cycles, with ten
fixed mismatch seeds at each corner. Its operating point holds the CMFB node
at the switched capacitors' steady state through a choke, because a start
with INIT left the output common mode 0.2 V low for several cycles; the
residues of the second and fourth cycles then agree within 6 uV at every
corner. At the operating point of the loop bench at tt
(schematic) the input pair has gm = 3.38 mS and each load 2.83 mS at
297 uA, so a load's threshold mismatch reaches the input at 0.84 of its
size. With the pair's 18 um2 a device against the loads' 62 um2, the input
pair XM1 and XM2 sets most of the offset and the loads XM7 and XM8 the rest.
The top-plate switches' charge mismatch adds a smaller part. In the CI run of
a5f859b, with the MDAC extracted, the worst of ten seeds is 23.5, 23.6 and
23.2 mV at tt, slow_cold and fast_hot, against the 50 mV row, and the
nominal offset (mdac configuration) is -0.32, -0.29 and -0.37 mV. The residue error with each seed's mean
removed is at most 0.456 mV over three seeds at tt.
