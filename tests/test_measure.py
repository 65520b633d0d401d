# ==============================================================================
# test_measure.py  waveform measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import (MeasureError, average, column, crossings, dft_amplitude, difference,  # noqa: E402
                     read_wrdata, run_post, sample, worst)

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_read_small_record():
    columns = read_wrdata(CASES / "wrdata_small.txt")
    assert column(columns, "V(A)") == [0.0, 0.5, 1.0]
    assert column(columns, "time")[-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_nan.txt", "absent.txt"])
def test_bad_records_raise(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_missing_column_raises():
    with pytest.raises(MeasureError):
        column(read_wrdata(CASES / "wrdata_small.txt"), "v(c)")


# ------------------------------------------------------------------------------
# Edges and samples
# ------------------------------------------------------------------------------
def test_crossings_keep_their_edge():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert crossings(time, values, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert crossings(time, values, 0.5, "fall") == pytest.approx([1.5, 3.5])
    with pytest.raises(ValueError):
        crossings(time, values, 0.5, "both")


def test_crossing_interpolates_level():
    assert crossings([0, 1], [0, 2], 0.5, "rise") == pytest.approx([0.25])


def test_sample_and_range():
    assert sample([0, 2], [1, 3], 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        sample([0, 2], [1, 3], 2.5)


def test_average_of_ramp_and_step():
    assert average([0, 1], [0, 2], 0, 1) == pytest.approx(1.0)
    # 1 for a quarter of the window, 0 after
    assert average([0, 1, 1.000001, 4], [1, 1, 0, 0], 0, 4) == pytest.approx(0.25, rel=1e-4)
    with pytest.raises(MeasureError):
        average([0, 1], [0, 2], 0, 2)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.1, -0.3, 0.2]) == -0.3
    assert worst([0.2, -0.3, 0.1]) == -0.3
    assert worst([0.4, -0.3]) == 0.4
    assert worst([-0.3, 0.4]) == 0.4
    with pytest.raises(MeasureError):
        worst([])


# ------------------------------------------------------------------------------
# DFT
# ------------------------------------------------------------------------------
def tone(amplitude, frequency, offset=0.0, phase=0.3, steps=4000, periods=2):
    stop = periods / frequency
    time = [stop * index / steps for index in range(steps + 1)]
    values = [offset + amplitude * math.sin(2 * math.pi * frequency * t + phase) for t in time]
    return time, values, stop


def test_dft_finds_amplitude():
    time, values, stop = tone(0.02, 2e6, offset=0.9)
    assert dft_amplitude(time, values, 2e6, 0, stop) == pytest.approx(0.02, rel=1e-3)


def test_dft_rejects_other_tone():
    time, values, stop = tone(0.02, 4e6, periods=4)
    assert dft_amplitude(time, values, 2e6, 0, stop) < 1e-5


def test_dft_needs_whole_periods():
    time, values, stop = tone(0.02, 2e6)
    with pytest.raises(MeasureError):
        dft_amplitude(time, values, 2e6, 0, stop * 0.8)


# ------------------------------------------------------------------------------
# Post script frame
# ------------------------------------------------------------------------------
def test_run_post_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_post("bench", lambda folder: {"gain_db": 81.25, "count": 3, "folder_seen": float(folder == tmp_path)})
    assert capsys.readouterr().out.splitlines() == ["gain_db = 81.25", "count = 3", "folder_seen = 1"]


def test_run_post_fails_on_missing_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_post("bench", lambda folder: read_wrdata(folder / "absent.txt"))
    assert stop.value.code and "bench" in str(stop.value.code)


def test_difference_keeps_sign_and_order():
    columns = {"time": [0.0, 1.0], "v(a)": [1.0, 0.5], "v(b)": [0.25, 0.75]}
    assert difference(columns, "v(a)", "v(b)") == [0.75, -0.25]
    assert difference(columns, "v(b)", "v(a)") == [-0.75, 0.25]


def test_difference_of_missing_column_fails():
    with pytest.raises(MeasureError):
        difference({"time": [0.0], "v(a)": [1.0]}, "v(a)", "v(b)")
