# ==============================================================================
# test_supply.py  2 MHz ripple rejection from sampled residue errors
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import staircase  # noqa: E402
import supply  # noqa: E402
from measure import MeasureError, dft_samples  # noqa: E402

VDD = 1.8
VREF = 0.5
LEVELS = (0.0525, 0.3025)


def record(residue_ripple, ripple=0.02, cycles=20, ready_cycle=8, phase=0.7, offset_error=0.0,
           alternating_error=0.0, swap=False):
    """Stage record: P1E falls at 60 ns, P2E at 98 ns, READY from ready_cycle.

    The residue is 4(Vin - Vdac) plus a 2 MHz error of residue_ripple, a
    constant offset_error and an error that alternates with the input level.
    """
    columns = {name: [] for name in ["time", "v(vdd)", "v(resp)", "v(resn)", "v(inps)", "v(inns)",
                                     "v(x1.xcore.p1e)", "v(x1.xcore.p2e)", "v(ready)"]}
    for k in range(1, 9):
        columns[f"v(x1.d{k})"] = []
    for cycle in range(cycles):
        vin = LEVELS[cycle % 2]
        count = sum(vin > threshold for threshold in staircase.thresholds(VREF))
        for offset, p1e, p2e in [(1, 0, 0), (20, 1, 0), (59, 1, 0), (61, 0, 0),
                                 (70, 0, 1), (97, 0, 1), (99, 0, 0)]:
            t = (cycle * 100 + offset) * 1e-9
            tone = math.sin(2 * math.pi * 2e6 * t + phase)
            residue = (staircase.ideal_residue(vin, count, VREF) + residue_ripple * tone
                       + offset_error + alternating_error * (-1) ** cycle)
            if swap:
                residue = -residue
            columns["time"].append(t)
            columns["v(vdd)"].append(VDD + ripple * tone)
            columns["v(resp)"].append(0.9 + residue / 2)
            columns["v(resn)"].append(0.9 - residue / 2)
            columns["v(inps)"].append(0.9 + vin / 2)
            columns["v(inns)"].append(0.9 - vin / 2)
            columns["v(x1.xcore.p1e)"].append(VDD * p1e)
            columns["v(x1.xcore.p2e)"].append(VDD * p2e)
            columns["v(ready)"].append(VDD if cycle >= ready_cycle else 0.0)
            for k in range(1, 9):
                columns[f"v(x1.d{k})"].append(VDD if k <= count and offset > 60 else 0.0)
    return columns


def test_known_rejection():
    # 0.8 mV at the output is 0.2 mV at the input: 20 mV / 0.2 mV = 40 dB
    figures = supply.evaluate(record(0.8e-3), VDD, VREF)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(20.0, rel=1e-3)


def test_stage_gain_divides_once():
    assert supply.evaluate(record(1.6e-3), VDD, VREF)["psrr_db"] == pytest.approx(34.0, abs=0.05)


def test_static_and_alternating_errors_do_not_leak():
    figures = supply.evaluate(record(0.8e-3, offset_error=1e-3, alternating_error=2e-3), VDD, VREF)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["residue_error_mean_mv"] == pytest.approx(1.0, abs=0.3)


def test_swapped_outputs_are_not_a_clean_pass():
    # a swapped residue is 0.42 V off at every sample, all of it at DC, and the
    # ripple's own 2 MHz part still counts
    figures = supply.evaluate(record(0.8e-3, swap=True), VDD, VREF)
    assert figures["residue_error_mean_mv"] == pytest.approx(-420.0, abs=0.5)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=0.05)


def test_samples_start_after_ready():
    # READY late: the ten samples still fit, and the result is unchanged
    figures = supply.evaluate(record(0.8e-3, ready_cycle=9, cycles=21), VDD, VREF)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=0.05)


def test_sampled_tone_amplitude():
    values = [0.5 * math.cos(2 * math.pi * 2 * index / 10 + 0.4) for index in range(10)]
    assert dft_samples(values, 2) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        dft_samples(values, 5)


def test_no_ripple_raises():
    with pytest.raises(MeasureError):
        supply.evaluate(record(0.8e-3, ripple=0.0), VDD, VREF)


def test_short_record_raises():
    with pytest.raises(MeasureError):
        supply.evaluate(record(0.8e-3, cycles=15), VDD, VREF)


def test_ready_never_rising_raises():
    columns = record(0.8e-3)
    columns["v(ready)"] = [0.0] * len(columns["v(ready)"])
    with pytest.raises(MeasureError):
        supply.evaluate(columns, VDD, VREF)
