# mountfold

mountfold is the 3-bit first stage of a 10-bit, 10 MS/s pipelined ADC, a hard
macro on SKY130 for a CMOS image sensor's readout. It samples a differential
input of 1.0 V peak-to-peak about 0.9 V, resolves it with eight comparators
into a nine-level code, and amplifies the residue 4(Vin - Vdac) for the next
stage, a copy of itself. The transfer folds at 7/8 of the reference, so the
residue stays within half the reference and a gain-boosted telescopic OTA
runs from 1.7 V. The OTA's input common mode Vcmi = Vt + 2Vov comes from its
own bias stack with no buffer, as in "A low power 12-b 40-MS/s pipeline ADC",
Section 3.1.

```
 INP,INN --50R--> bootstrap --> unit_switches --> capacitor_array --> ota --> RESP,RESN --> next stage
                      |               ^    ^             (8 units + Cf     ^   ^
                      |        D, DB  |    VREFP,VREFN    per side)    ota_switches (bootstrapped)
                      |               |                                    |   VCM (ladder midpoint)
                      +--> comparator x8 <-- ladder <-- VREFP_LADDER,       Vcmi, biases <-- bias <-- PD
                                 |                      VREFN_LADDER
                                 +--> logic (SystemVerilog) --> CODE[3:0], READY
 CLK, PD --> phases --> P1, P1E, P2, P2E, LATCH, INIT to the blocks
```

## 1 Results

The table gives each row of the specification at the three corners of
process, supply and temperature: tt (1.8 V, 27 C), slow_cold (ss, 1.7 V,
-20 C) and fast_hot (ff, 1.9 V, 70 C). The drawn MDAC (capacitor array, OTA,
phase switches, unit switches and bootstraps with their routes) is simulated
extracted, as one flat cell, in every stage bench; the bias, sub-ADC and
phases are schematic. The MDAC's netlist is Magic's extraction with each
group of parallel fingers merged into one multiplied device, so signoff's
own table calls it the project's extraction and marks the stage rows "on the
schematic". Figures come from `.ci/run` on a clean clone of commit a5f859b
in a folder named with capitals, on 8 cores, which ended SIGNOFF PASS for
every configuration (mountfold, mdac, ota, capacitor_array, bootstrap,
unit_switches, ota_switches) in 54.2 minutes and 337 minutes of CPU, over
the aims of 30 and 200 (signoff/pending, ci_time). The stretch rows are
printed by every run and gate nothing. The datasheet, doc/datasheet.rst,
gives the same figures with the design's curves.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| residue_error | at most 2 mV | 0.286 | 0.356 | 0.379 | extracted MDAC | met |
| ota_gain | at least 75 dB | 89.9 | 94.1 | 80.2 | schematic OTA (89.9, 94.1 and 80.2 dB extracted in its own configuration) | met |
| loop_phase_margin | at least 60 deg | 87.6 | 88.1 | 87.1 | extracted MDAC | met |
| threshold_error, worst of 30 seeds | at most 25 mV | 9.5 | 9.5 | 10.5 | schematic | met |
| supply_rejection | at least 45 dB | 76.1 | 78.5 | 71.9 | extracted MDAC | met |
| wake_up | at most 8 clocks | 5 | 4 | 5 | extracted MDAC, PD released after 135 and 169 ns of power-down | met |
| ready_no_earlier | at least 0 clocks | 3 | 4 | 3 | extracted MDAC, PD released after 135 and 169 ns of power-down | met |
| power_down_current | at most 2 uA | | | 0.38 | extracted MDAC | met (fast corner only) |
| active_power | at most 7 mW | 2.65 | | | extracted MDAC | met (typical only) |
| model_agreement | at most 0.5 mV | 0.231 | 0.235 | 0.312 | model against extracted MDAC | met |
| function_typical | at most 2 mV | 0.286 | | | extracted MDAC | met (typical only) |
| function_every_corner | at most 0 points | 0 | 0 | 0 | extracted MDAC | met |
| cm_loop_phase_margin | at least 45 deg | 61.6 | 60.5 | 63.1 | extracted MDAC | met |
| booster_phase_margin | at least 45 deg | 64.5 | 64.7 | 65.6 | extracted MDAC | met |
| bias_start_up | at most 300 ns | 150 | 259 | 113 | schematic | met |
| logic_bench | 0 failures | 0 | | | RTL in Icarus | met |
| logic_reset | 0 unknowns | 0 | | | RTL in Icarus | met |
| flow_violations | 0 | 0 | | | routed logic | met |
| flow_setup_slack | at least 0 ns | 4.39 | | | routed logic, slow and fast Liberty | met |
| flow_hold_slack | at least 0 ns | 0.156 | | | routed logic, slow and fast Liberty | met |
| model_sndr (stretch) | at least 58 dB | 59.7 | 60.0 | 59.3 | model, noise a .noise estimate | met |
| supply_rejection_mismatch (stretch) | at least 40 dB | 53.2 (worst of 5) | | | extracted MDAC, 5 seeds | met |

The project's own rows are in the same run. The residue's static offset
under mismatch, read by the MDAC bench at code 4 with ten fixed seeds a
corner, is at most 23.5, 23.6 and 23.2 mV (limit 50 mV, which with threshold
errors under 12.5 mV keeps the residue inside 0.35 V). The residue error
with each seed's mean error removed, the figure for linearity, is at most
0.456 mV over three seeds at tt (limit 2 mV; three seeds rather than five
because each run takes about 11 minutes of CPU). The drawn cells' own rows,
extracted, are given in the table below.

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| mdac | closed-loop gain error at code 4, +/-0.21 V | at most 0.28% | 0.071 | 0.250 | 0.058 |
| ota | DC gain at 0.35 V | at least 75 dB | 89.9 | 94.1 | 80.2 |
| capacitor_array | worst unit against the mean | at most 0.03% | 0.0047 | 0.0041 | 0.0054 |
| bootstrap | worst voltage across a device | at most 1.95 V | 1.834 | 1.822 | 1.930 |
| bootstrap | unit input switch on-resistance | at most 400 ohm | 340 | 367 | 313 |
| unit_switches | bottom plate to 0.1% of its step | at most 1 ns | 0.586 | 0.952 | 0.458 |
| ota_switches | worst switch on-resistance | at most 500 ohm | 463 | 492 | 431 |

Every drawn cell passes DRC in KLayout and Magic and LVS in netgen in its
own configuration. The planted faults are caught: a short booster
reference (ota_gain), a start-up pull-up on the wrong node (bias_start_up)
and READY one edge early (logic_bench) in the stage's configuration, a
missing via and a unit drawn 1% large in the array's, unit 5's bottom-plate
via left out of the MDAC (lvs), and the VREFN switches of the unit pair a
digit narrow (reference_settling). The residue's common mode sits 61, 51
and 71 mV above VCM at the end of P2 with the MDAC extracted, over the
10 mV aimed at, and stays on signoff/pending.

## 2 Pins

The macro has the pins below. Every bench drives each input through its
source impedance, and every stage in a bench has its own source resistors.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | analog in | 0.9 V +/- 0.25 V each side, from 50 ohm per side |
| VREFP, VREFN | analog in | 1.15 V and 0.65 V for the unit switches only, 10 ohm per pin in benches |
| VREFP_LADDER, VREFN_LADDER | analog in | the same voltages for the comparator ladder alone, so its 20 uA stays off the DAC's reference path |
| CLK | digital in | 10 MHz, 50% duty; high is sampling, low is amplification |
| PD | digital in | high powers the stage down; asynchronous; must be high while VDD ramps |
| RESP, RESN | analog out | residue 4(Vin - Vdac) about 0.9 V, into the next stage |
| CODE[3:0] | digital out | 0 to 8, the count of comparators high, registered on CLK rising, one cycle latency |
| READY | digital out | high from the 8th CLK rising edge after PD falls, or the 7th or 9th when PD falls near an edge (Section 4) |

## 3 Use

The main job is the 16-point staircase of the whole stage at the typical
corner, with its logic, loaded by the next stage's sampling network:

    make staircase

The tests of the measurement code and the design tables:

    make test

The drawn cells (the OTA, the capacitor array, the bootstrap, the unit
switches, the OTA's phase switches and the MDAC that places them) are
written by gdstk scripts, and `make pictures` draws doc/CELL.png from each.
`make extracted` extracts the MDAC with the sign-off command and merges its
parallel fingers into multiplied devices, the netlist that the stage
benches simulate:

    make layout
    make extracted

The error model at the three corners, each run with its own block
simulations and its own staircase on transistors:

    make model

The logic's testbench and reset test in Icarus, and the logic through the
kit's stock OpenROAD flow with its slow and fast corners:

    make logic-bench
    make flow

The crossings of the ranges outside CI (slow devices at 70 C, fast devices
at -20 C and at 1.7 V) run the staircase and wake-up benches, and the
staircase again with its input at the residue's own common mode:

    make crossings

The datasheet's curves are drawn from the records of a whole sign-off run
(it needs matplotlib):

    python3 doc/plots.py "NAME OF THE RUN"

## 4 Requirements

The project needs ngspice 45 with d_cosim, Icarus Verilog, GNU make,
Python 3 with pytest, NumPy and gdstk, KLayout, Magic and netgen for the
drawn cells' checks, OpenROAD with its flow scripts under `$FLOW_HOME`, the
SKY130 kit under `$PDK_ROOT`, and the sign-off
command `signoff`, which judges every figure against the specification's
limits. `signoff run signoff/mountfold.toml` ends in one verdict line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list in signoff/pending, which CI prints. Each drawn cell
has its own configuration (signoff/ota.toml, capacitor_array.toml,
bootstrap.toml, unit_switches.toml, ota_switches.toml and mdac.toml) for
DRC, LVS and its extracted row. The make targets install the Python
packages that they import.

PD must be held high while VDD ramps. READY then rises on the 8th CLK rising
edge after PD falls, or on the 9th when PD falls within a flip-flop's
recovery time of an edge. The kit's Liberty gives the synchroniser's
flip-flop a negative recovery time at 0.5 ns edges, so READY can also come
on the 7th edge when PD falls just after an edge (design review, L1); the
residue is settled by then.

## 5 Source tree

The table gives each folder's contents.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level mountfold.spice |
| layout/ | the gdstk scripts of the drawn cells and the MDAC, their shared module of layers, rules and device primitives, the picture script and the finger merge of the extracted MDAC |
| logic/ | the encoder and wake-up counter in SystemVerilog, its testbench and reset test in logic/tb/ |
| benches/ | ngspice decks and their measurement scripts |
| model/ | the error and noise model of the stage, its command bench and its .noise deck |
| flow/ | the settings, constraints and script that run the stock OpenROAD flow on the logic |
| tables/ | the gm/ID sweep (`make gmid`) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, with tests/cases/ for inputs written here and tests/faults/ for the planted faults |
| doc/ | the datasheet with its curves and their script, the design review and the design notes |
