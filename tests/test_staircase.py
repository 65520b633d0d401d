# ==============================================================================
# test_staircase.py  residue error against the chosen code
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import staircase  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
VREF = 0.5
PERIOD = 100e-9
WARMUP = 8


def record(error_at=None, error=0.0, gain=1.0, swap=False, bad_code_at=None, cycles=25,
           lead_p2e=False, ready_cycle=WARMUP, ota_gain=1000.0, static=0.0, common=0.0):
    """A clean staircase record: P1E falls at 60 ns, P2E at 98 ns of each cycle.

    READY rises at the start of ready_cycle, and the first point is sampled
    in that cycle.
    """
    inputs = [staircase.levels(VREF)[0]] * ready_cycle + staircase.levels(VREF) + [0.0]
    columns = {name: [] for name in ["time", "v(resp)", "v(resn)", "v(inps)", "v(inns)",
                                     "v(x1.xcore.p1e)", "v(x1.xcore.p2e)", "v(ready)",
                                     "v(x1.xcore.xmdac.sump)", "v(x1.xcore.xmdac.sumn)", "v(x1.xcore.vcm)",
                                     "v(refp)", "v(refp1)", "v(refn)", "v(refn1)"]}
    for k in range(1, 9):
        columns[f"v(x1.d{k})"] = []
    for bit in range(4):
        columns[f"v(code{bit})"] = []

    if lead_p2e:
        # P2 high before the first clock edge, as in a real start
        for offset, p2e in [(0, 0), (2, 1), (5, 0)]:
            columns["time"].append(-100e-9 + offset * 1e-9)
            for name in columns:
                if name != "time":
                    columns[name].append(VDD * p2e if name == "v(x1.xcore.p2e)" else
                                         (1.15 if name == "v(refp)" else 0.65 if name == "v(refn)" else
                                          1.15 if name == "v(refp1)" else 0.65 if name == "v(refn1)" else 0.9))

    previous_count = 0
    for cycle in range(cycles):
        vin = inputs[min(cycle, len(inputs) - 1)]
        count = sum(vin > threshold for threshold in staircase.thresholds(VREF))
        residue = gain * staircase.ideal_residue(vin, count, VREF) + static
        if cycle - ready_cycle == error_at:
            residue += error
        if swap:
            residue = -residue
        code = previous_count
        if cycle - 1 - ready_cycle == bad_code_at:
            code = (code + 1) % 9
        # sample instants within the cycle, in ns: P1E high, P1E low, P2E high, P2E low
        for offset, p1e, p2e in [(1, 0, 0), (20, 1, 0), (59, 1, 0), (61, 0, 0),
                                 (70, 0, 1), (97, 0, 1), (99, 0, 0)]:
            columns["time"].append(cycle * PERIOD + offset * 1e-9)
            columns["v(inps)"].append(0.9 + vin / 2)
            columns["v(inns)"].append(0.9 - vin / 2)
            columns["v(resp)"].append(0.9 + common + residue / 2)
            columns["v(resn)"].append(0.9 + common - residue / 2)
            columns["v(x1.xcore.xmdac.sump)"].append(1.0 + residue / ota_gain / 2)
            columns["v(x1.xcore.xmdac.sumn)"].append(1.0 - residue / ota_gain / 2)
            columns["v(x1.xcore.vcm)"].append(0.9)
            columns["v(ready)"].append(VDD if cycle >= ready_cycle and offset > 0 else 0.0)
            columns["v(x1.xcore.p1e)"].append(VDD * p1e)
            columns["v(x1.xcore.p2e)"].append(VDD * p2e)
            for k in range(1, 9):
                columns[f"v(x1.d{k})"].append(VDD if k <= count and offset > 60 else 0.0)
            for bit in range(4):
                columns[f"v(code{bit})"].append(VDD * ((code >> bit) & 1))
            columns["v(refp)"].append(1.15)
            columns["v(refp1)"].append(1.15 - 2e-6 * 10)
            columns["v(refn)"].append(0.65)
            columns["v(refn1)"].append(0.65 + 5e-7 * 10)
        previous_count = count
    return columns


def test_clean_record():
    figures = staircase.evaluate(record(), VDD, VREF)
    assert figures["residue_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["code_errors"] == 0
    assert figures["residue_peak_v"] == pytest.approx(0.21, abs=1e-6)
    assert figures["vrefp_dc_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["vrefn_dc_ua"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("error", [1.5e-3, -1.5e-3])
def test_error_at_one_point(error):
    figures = staircase.evaluate(record(error_at=7, error=error), VDD, VREF)
    assert figures["residue_error_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["point_errors_mv"][7] == pytest.approx(error * 1e3, abs=1e-6)


def test_worst_of_two_points_in_both_orders():
    first = record(error_at=2, error=1e-3)
    second = record(error_at=12, error=1e-3)
    assert staircase.evaluate(first, VDD, VREF)["residue_error_mv"] == pytest.approx(1.0, abs=1e-6)
    assert staircase.evaluate(second, VDD, VREF)["residue_error_mv"] == pytest.approx(1.0, abs=1e-6)


def test_gain_error_scales_with_residue():
    # 1% gain error on a 0.21 V residue is 2.1 mV
    figures = staircase.evaluate(record(gain=1.01), VDD, VREF)
    assert figures["residue_error_mv"] == pytest.approx(2.1, abs=1e-6)


def test_swapped_outputs_are_caught():
    figures = staircase.evaluate(record(swap=True), VDD, VREF)
    assert figures["residue_error_mv"] == pytest.approx(420.0, abs=1e-6)


def test_wrong_code_counts_once():
    assert staircase.evaluate(record(bad_code_at=5), VDD, VREF)["code_errors"] == 1


def test_early_p2e_fall_is_skipped():
    figures = staircase.evaluate(record(lead_p2e=True, error_at=0, error=1e-3), VDD, VREF)
    assert figures["residue_error_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["point_errors_mv"][0] == pytest.approx(1.0, abs=1e-6)
    assert figures["code_errors"] == 0


def test_short_record_raises():
    with pytest.raises(MeasureError):
        staircase.evaluate(record(cycles=20), VDD, VREF)


def test_points_start_after_ready():
    # READY two cycles late: the points follow it, and an error planted at the
    # first point after READY is found there
    figures = staircase.evaluate(record(ready_cycle=10, cycles=27, error_at=0, error=1e-3), VDD, VREF)
    assert figures["point_errors_mv"][0] == pytest.approx(1.0, abs=1e-6)
    assert figures["code_errors"] == 0


def test_ready_never_rising_raises():
    columns = record()
    columns["v(ready)"] = [0.0] * len(columns["v(ready)"])
    with pytest.raises(MeasureError):
        staircase.evaluate(columns, VDD, VREF)


@pytest.mark.parametrize("ota_gain, expected_db", [(1000.0, 60.0), (100.0, 40.0)])
def test_in_circuit_gain(ota_gain, expected_db):
    figures = staircase.evaluate(record(ota_gain=ota_gain), VDD, VREF)
    assert figures["ota_gain_in_circuit_db"] == pytest.approx(expected_db, abs=1e-6)


def test_input_off_plan_raises():
    columns = record()
    columns["v(inps)"] = [value + 0.01 for value in columns["v(inps)"]]
    with pytest.raises(MeasureError):
        staircase.evaluate(columns, VDD, VREF)


def test_ideal_residue_folds_within_half_reference():
    for vin in staircase.levels(VREF):
        code = sum(vin > threshold for threshold in staircase.thresholds(VREF))
        assert abs(staircase.ideal_residue(vin, code, VREF)) == pytest.approx(0.21, abs=1e-9)


# ------------------------------------------------------------------------------
# Offset, linearity and output common mode
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [12e-3, -12e-3])
def test_static_offset_leaves_linearity(offset):
    figures = staircase.evaluate(record(static=offset), VDD, VREF)
    assert figures["residue_error_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["residue_offset_mv"] == pytest.approx(offset * 1e3, abs=1e-6)
    assert figures["residue_linearity_mv"] == pytest.approx(0.0, abs=1e-6)


def test_linearity_of_one_point_against_the_mean():
    # 1.6 mV at one of 16 points moves the mean by 0.1 mV
    figures = staircase.evaluate(record(static=5e-3, error_at=3, error=1.6e-3), VDD, VREF)
    assert figures["residue_offset_mv"] == pytest.approx(5.1, abs=1e-6)
    assert figures["residue_linearity_mv"] == pytest.approx(1.5, abs=1e-6)


def test_gain_error_is_linearity():
    # 1% gain error: +/-2.1 mV about a zero mean
    figures = staircase.evaluate(record(gain=1.01), VDD, VREF)
    assert figures["residue_linearity_mv"] == pytest.approx(2.1, abs=1e-6)


@pytest.mark.parametrize("common", [0.06, -0.03])
def test_output_common_mode_with_its_sign(common):
    figures = staircase.evaluate(record(common=common), VDD, VREF)
    assert figures["output_cm_mv"] == pytest.approx(common * 1e3, abs=1e-6)


def test_missing_vcm_column_raises():
    columns = record()
    del columns["v(x1.xcore.vcm)"]
    with pytest.raises(MeasureError):
        staircase.evaluate(columns, VDD, VREF)


def test_linearity_of_nothing_raises():
    with pytest.raises(MeasureError):
        staircase.linearity([])
