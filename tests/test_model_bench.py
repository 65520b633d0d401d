# ==============================================================================
# test_model_bench.py  the model bench's netlist reading and log parsing
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import stage as model  # noqa: E402
from bench import BenchError  # noqa: E402

CORNER = {"vdd": 1.8, "vref": 0.5, "vcm": 0.9, "fclk": 10e6, "temp": 27.0}
FIGURES = {"ota_gain_db": 89.1, "feedback_factor": 0.184, "loop_gain_db": 75.4,
           "loop_unity_mhz": 35.2, "phase_margin_deg": 88.1}


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Figures in a log
# ------------------------------------------------------------------------------
def test_echoed_and_measured_figures():
    assert bench.figure(case("model_ota.log"), "dc_gain_db") == pytest.approx(89.1092)
    assert bench.figure(case("model_loop.log"), "beta_1meg") == pytest.approx(0.1839797)
    assert bench.figure(case("model_noise.log"), "sampled_charge_c") == pytest.approx(9.73029e-17)


def test_missing_figure():
    with pytest.raises(BenchError, match="0 times"):
        bench.figure(case("model_ota.log"), "phase_margin_deg")


def test_figure_printed_twice():
    with pytest.raises(BenchError, match="2 times"):
        bench.figure(case("model_ota.log") + "dc_gain_db = 90\n", "dc_gain_db")


@pytest.mark.parametrize("garbled", ["89.1x92", "nan", "", "89.1 dB", "inf"])
def test_garbled_figure(garbled):
    with pytest.raises(BenchError, match="not a number|not finite"):
        bench.figure(case("model_ota.log").replace("89.1092", garbled), "dc_gain_db")


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["model_ota.log", "model_loop.log", "model_thresholds.log", "model_noise.log"])
def test_clean_logs_pass(name):
    bench.check_log(name, case(name))


@pytest.mark.parametrize("line", [
    "Error: measure  beta_1meg  (FIND) : out of interval",
    " meas ac beta_1meg find feedback at=1e6 failed!",
    "noise simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-22: trouble with node",
    "error: 2 decisions left D and DB without exactly one high",
])
def test_error_lines_fail(line):
    with pytest.raises(BenchError, match="ngspice reported"):
        bench.check_log("loop", case("model_loop.log") + line + "\n")


# ------------------------------------------------------------------------------
# Trip errors
# ------------------------------------------------------------------------------
def test_trip_errors():
    assert bench.trip_errors(case("model_thresholds.log")) == pytest.approx(
        (-0.5e-3, -1.5e-3, -0.5e-3, 0.5e-3, -0.5e-3, 0.5e-3, 2.5e-3, 0.5e-3))


@pytest.mark.parametrize("old, new", [
    ("comparator 7 trip error 2.5 mV\n", ""),
    ("comparator 7 trip error 2.5 mV\n", "comparator 7 trip error 2.5 mV\ncomparator 7 trip error 2.5 mV\n"),
    ("trip error 2.5 mV", "trip error 2.5x mV"),
    ("threshold_error_mv = 2.5\n", ""),
])
def test_trip_errors_missing_or_garbled(old, new):
    with pytest.raises(BenchError):
        bench.trip_errors(case("model_thresholds.log").replace(old, new))


# ------------------------------------------------------------------------------
# Decks on the corner's netlist
# ------------------------------------------------------------------------------
def test_localized_deck(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text("deck title\n.include circuits/bias.spice\n.include circuits/mountfold.spice\n"
                      ".include benches/next_stage.spice\nVDD vdd 0 1.8\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    text = bench.localized(source, tmp_path / "header.spice", tmp_path / "cells.spice", folder, {"bias", "ota"})
    lines = text.splitlines()
    assert lines[:3] == ["deck title", '.include "../header.spice"', '.include "../cells.spice"']
    assert "bias.spice" not in text
    assert '.include "mountfold.spice"' in lines
    assert '.include "next_stage.spice"' in lines
    assert lines[-2:] == ["VDD vdd 0 1.8", ".end"]
    top = (folder / "mountfold.spice").read_text()
    assert "$ROOT" not in top and '"build/logic/mountfold_logic.vvp"' in top
    assert (folder / "build/logic/mountfold_logic.vvp").resolve() == ROOT / "build/logic/mountfold_logic.vvp"


def test_decks_hold_no_absolute_path(tmp_path):
    """Every deck that the bench writes, prepared under a folder with capitals."""
    folder = tmp_path / "Mountfold" / "Run"
    folder.mkdir(parents=True)
    header, netlist = tmp_path / "Mountfold" / "header.spice", tmp_path / "Mountfold" / "cells.spice"
    for source in (ROOT / "benches" / "ota.sp", ROOT / "benches" / "loop.sp", ROOT / "benches" / "thresholds.sp",
                   ROOT / "model" / "noise.sp", ROOT / "benches" / "staircase.sp"):
        (folder / source.name).write_text(bench.localized(source, header, netlist, folder, {"bias", "ota"}))
    decks = list(folder.glob("*.sp")) + list(folder.glob("*.spice"))
    assert len(decks) > 5
    for deck in decks:
        text = deck.read_text()
        assert str(tmp_path) not in text and "$ROOT" not in text, deck.name
        assert not re.search(r"[\s\"\[=](/[A-Za-z])", text), deck.name


def test_probes_into_the_drawn_mdac_follow_its_extracted_names():
    deck = "let loop = v(XMDAC.XOTA.SOURCEP) / v(xmdac.sump)\nsave v(x1.xcore.xmdac.xota.drainp)\n"
    assert bench.flattened(deck) == ("let loop = v(XMDAC.XOTA_SOURCEP) / v(xmdac.sump)\n"
                                     "save v(x1.xcore.xmdac.xota_drainp)\n")


def test_drawn_mdac_is_told_from_its_schematic():
    assert bench.drawn_mdac(case("mdac_extracted.spice"))
    schematic = ".subckt mdac INP VSS\nXARRAY BP1 SUMP RESP VSS capacitor_array\n.ends mdac\n"
    assert not bench.drawn_mdac(schematic)
    assert not bench.drawn_mdac(case("array_extracted.spice"))


def test_cells_of_netlist():
    assert bench.cells_of(case("array_extracted.spice")) == {"capacitor_array"}


def test_array_capacitances(tmp_path):
    # stand-in MIM of 2 fF/um2 with no dw: 95.77 fF a unit plus 4 fF of
    # coupling; sigma = 95.77 fF x 4.7e-3 / 6.92 = 0.06505 fF
    total, sigma = bench.array_capacitances(case("array_extracted.spice"), str(CASES / "mim_header.spice"), tmp_path)
    unit = 2e-15 * 6.92 ** 2
    assert total["BP1"] == pytest.approx(unit + 4e-15, rel=1e-5)
    assert total["BN5"] == pytest.approx(unit + 4.05e-15, rel=1e-5)
    assert total["OUTN"] == pytest.approx(2 * unit + 8.3e-15, rel=1e-5)
    assert sigma == pytest.approx(unit * 4.7e-3 / 6.92, rel=1e-4)


def test_array_capacitances_take_dw(tmp_path):
    # with dw = 0.15 um the area is 7.07^2 and C = 99.97 fF:
    # sigma = 99.97 fF x 4.7e-3 / 7.07 = 0.06646 fF
    header = tmp_path / "mim_dw.spice"
    header.write_text(".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1\n"
                      "C1 c0 c1 {2e-15 * (w + 0.15) * (l + 0.15)}\n.ends\n")
    _, sigma = bench.array_capacitances(case("array_extracted.spice"), str(header), tmp_path)
    assert sigma == pytest.approx(2e-15 * 7.07 ** 2 * 4.7e-3 / 7.07, rel=1e-4)


def test_array_capacitances_one_unit_large(tmp_path):
    text = case("array_extracted.spice").replace("X4 SUMP BP5 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92",
                                                 "X4 SUMP BP5 sky130_fd_pr__cap_mim_m3_1 l=6.955 w=6.955")
    total, sigma = bench.array_capacitances(text, str(CASES / "mim_header.spice"), tmp_path)
    assert total["BP5"] - total["BP4"] == pytest.approx(2e-15 * (6.955 ** 2 - 6.92 ** 2), rel=1e-4)
    assert sigma == pytest.approx(2e-15 * 6.92 ** 2 * 4.7e-3 / 6.92, rel=1e-4)


# ------------------------------------------------------------------------------
# Agreement and printed lines
# ------------------------------------------------------------------------------
def transistors(errors):
    return {"point_errors_mv": errors, "residue_error_mv": max(map(abs, errors)), "code_errors": 0,
            "ota_gain_in_circuit_db": 80.0}


def printed(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.4, 0.3)])
def test_agreement_worst_in_either_order(first, second):
    stage = model.Stage(loop_gain=1e9)
    errors = [0.0] * 16
    errors[2], errors[9] = first, second
    lines = bench.report(CORNER, stage, FIGURES, transistors(errors), 1e-17, (1e-4, 1e-4), {"ota": 1.0})
    assert float(printed(lines)["agreement_mv"]) == pytest.approx(0.4, abs=1e-5)


def test_agreement_against_the_model():
    # a loop gain of 999 leaves each residue 1/1000 short: the first point,
    # -0.4475 V at code 0, has 0.21 V and an error of -0.21 mV
    stage = model.Stage(loop_gain=999)
    levels = bench.staircase.levels(0.5)
    expected = [-1e-3 * model.ideal_residue(stage, vin, model.code(stage, vin)) * 1e3 for vin in levels]
    errors = list(expected)
    errors[5] += 0.25
    lines = bench.report(CORNER, stage, FIGURES, transistors(errors), 1e-17, (1e-4, 1e-4), {"ota": 1.0})
    assert expected[0] == pytest.approx(-0.21, abs=1e-9)
    assert float(printed(lines)["agreement_mv"]) == pytest.approx(0.25, abs=1e-3)


def test_report_lines():
    stage = model.Stage(loop_gain=5000, noise_rms=math.hypot(1.2e-4, 1.3e-4))
    lines = bench.report(CORNER, stage, FIGURES, transistors([0.05] * 16), 6.5e-17, (1.2e-4, 1.3e-4),
                         {"ota": 18.7, "staircase": 330.0})
    figures = printed(lines)
    assert lines[-2].startswith("agreement_mv = ") and lines[-1].startswith("sndr_db = ")
    assert any(".noise estimate" in line for line in lines)
    assert float(figures["noise_estimate_uv"]) == pytest.approx(176.9, abs=0.1)
    assert len([name for name in figures if name.startswith("sndr_mismatch_seed")]) == 5
    assert 58 < float(figures["sndr_db"]) < 61


def test_report_needs_sixteen_points():
    with pytest.raises(BenchError, match="15 staircase points"):
        bench.report(CORNER, model.Stage(), FIGURES, transistors([0.0] * 15), 1e-17, (0.0, 0.0), {})


# ------------------------------------------------------------------------------
# The command, with a stand-in simulator
# ------------------------------------------------------------------------------
# It answers each MIM deck with 2 fF/um2 and each bench deck with the log of
# the same name in its folder, and fails on a deck with no log.
STAND_IN = """#!{python}
import pathlib, re, sys
deck = pathlib.Path(sys.argv[-1])
if deck.stem.startswith("mim_"):
    w, l = (float(value) for value in re.search(r"w=(\\S+) l=(\\S+)", deck.read_text()).groups())
    print(f"farads = {{2e-15 * w * l}}")
    sys.exit(0)
log = pathlib.Path("{logs}") / f"{{deck.stem}}.log"
if not log.is_file():
    print("Error: no such deck")
    sys.exit(1)
print(log.read_text())
"""


def run(tmp_path, edits=None, missing=None):
    logs = tmp_path / "logs"
    logs.mkdir()
    for name in ("ota", "loop", "thresholds", "noise"):
        text = case(f"model_{name}.log")
        for old, new in (edits or {}).get(name, []):
            text = text.replace(old, new)
        if name != missing:
            (logs / f"{name}.log").write_text(text)
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(STAND_IN.format(python=sys.executable, logs=logs))
    (tools / "ngspice").chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(CASES / "mim_header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "array_extracted.spice"),
                       SIGNOFF_VDD="1.8", SIGNOFF_VREF="0.5", SIGNOFF_VCM="0.9",
                       SIGNOFF_FCLK="10000000.0", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_failed_staircase_prints_no_figure(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "staircase" in done.stderr


@pytest.mark.parametrize("edits, missing, complaint", [
    ({"loop": [("phase_margin_deg = 88.1405", "phase_margin_deg = 88.1x")]}, None, "phase_margin_deg"),
    ({"noise": [("output_noise_v = 0.000513531\n", "")]}, None, "output_noise_v"),
    ({"thresholds": [("threshold_error_mv = 2.5", "error: NBIAS moved 0.003 V during the search")]}, None,
     "ngspice reported"),
    (None, "ota", "ota"),
])
def test_failed_block_run_prints_no_figure(tmp_path, edits, missing, complaint):
    done = run(tmp_path, edits, missing)
    assert done.returncode != 0
    assert done.stdout == ""
    assert complaint in done.stderr


def test_missing_corner(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "is not set" in done.stderr

