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
-20 C) and fast_hot (ff, 1.9 V, 70 C). The drawn OTA and capacitor array are
simulated extracted in every stage bench, and the switches, bias, sub-ADC
and phases as schematic. Figures come from `.ci/run` on a clean clone of
commit cce0af7 on 8 cores (`signoff run signoff/mountfold.toml`, whose report
is build/signoff/mountfold/report.json), which ended SIGNOFF PASS for
mountfold, the OTA and the capacitor array, in 19.8 minutes and
144 minutes of CPU. The stretch rows are printed by every run and gate
nothing. The datasheet, doc/datasheet.rst, gives the same figures with the
design's curves.

| Row | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| residue_error | at most 2 mV | 0.079 | 0.192 | 0.110 | extracted core | met |
| ota_gain | at least 75 dB | 89.1 | 93.4 | 81.5 | extracted OTA | met |
| loop_phase_margin | at least 60 deg | 88.1 | 89.0 | 87.0 | extracted core | met |
| threshold_error, worst of 30 seeds | at most 25 mV | 10.5 | 9.5 | 11.5 | schematic | met |
| supply_rejection | at least 45 dB | 77.9 | 79.3 | 79.9 | extracted core | met |
| wake_up | at most 8 clocks | 6 | 5 | 6 | extracted core | met |
| ready_no_earlier | at least 0 clocks | 2 | 3 | 2 | extracted core | met |
| power_down_current | at most 2 uA | | | 0.54 | extracted core | met (fast corner only) |
| active_power | at most 7 mW | 2.61 | | | extracted core | met (typical only) |
| model_agreement | at most 0.5 mV | 0.021 | 0.105 | 0.035 | model against extracted core | met |
| function_typical | at most 2 mV | 0.079 | | | extracted core | met (typical only) |
| function_every_corner | at most 0 points | 0 | 0 | 0 | extracted core | met |
| cm_loop_phase_margin | at least 45 deg | 59.6 | 58.1 | 61.4 | extracted core | met |
| booster_phase_margin | at least 45 deg | 64.8 | 64.9 | 65.9 | extracted OTA | met |
| bias_start_up | at most 300 ns | 150 | 259 | 113 | schematic | met |
| logic_bench | 0 failures | 0 | | | RTL in Icarus | met |
| logic_reset | 0 unknowns | 0 | | | RTL in Icarus | met |
| flow_violations | 0 | 0 | | | routed logic | met |
| flow_setup_slack | at least 0 ns | 4.39 | | | routed logic, slow and fast Liberty | met |
| flow_hold_slack | at least 0 ns | 0.156 | | | routed logic, slow and fast Liberty | met |
| model_sndr (stretch) | at least 58 dB | 59.6 | 60.0 | 58.9 | model, noise a .noise estimate | met |
| supply_rejection_mismatch (stretch) | at least 40 dB | 55.1 (worst of 5) | | | extracted core, 5 seeds | met |

The drawn cells are signed off in their own configurations, each ending
SIGNOFF PASS in the same run: the OTA (signoff/ota.toml, 8113 um2, zero DRC
errors in KLayout and Magic, LVS match, extracted gain 89.1, 93.4 and
81.5 dB) and the capacitor array (signoff/capacitor_array.toml, 9240 um2,
worst extracted unit 0.0054% from the mean of sixteen, Cf within 0.0003% of
two units). The loop's unity-gain frequency with the real next-stage load is
35.2, 29.5 and 41.5 MHz. The model's SNDR with the units' MIM mismatch
drawn for five seeds is 59.4 to 59.6, 59.8 to 60.0 and 58.7 to 58.9 dB.
The planted faults are caught: a short booster reference (ota_gain), a
start-up pull-up on the wrong node (bias_start_up) and READY one edge early
(logic_bench) in the stage's configuration, and a missing via (lvs) and a
unit drawn 1% large (unit_match) in the array's. The last was added after
that run, with the array's match bench reading each drawn size's own MIM
value; it lowers the model's SNDR at tt from 59.6 to 58.85 dB (`signoff sim`
of the model bench on a patched copy).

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
| READY | digital out | high from the 8th CLK rising edge after PD falls |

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
