# ==============================================================================
# test_array_match.py  extracted unit match of the capacitor array
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import array_match  # noqa: E402
from array_match import MatchError  # noqa: E402

UNIT = 100e-15


def figures_of(text, unit=UNIT):
    total = array_match.capacitances(array_match.read_netlist(text), lambda width, length: unit)
    return array_match.figures(total, unit)


def totals(offsets_ff=None):
    """Units of 104 fF and feedback of 208 fF, with offsets in fF."""
    total = {net: count * 104e-15 for net, count in array_match.DEVICES.items()}
    for net, offset in (offsets_ff or {}).items():
        total[net] += offset * 1e-15
    return total


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_extracted_case():
    found = figures_of((CASES / "array_extracted.spice").read_text())
    # fifteen units of 104 fF and BN5 at 104.05 fF
    mean = 104.0 + 0.05 / 16
    assert found["unit_mean_ff"] == pytest.approx(mean, rel=1e-9)
    assert found["unit_deviation_pct"] == pytest.approx(100 * (104.05 - mean) / mean, rel=1e-6)
    # OUTN is 208.3 fF against two N units of 104.00625 fF on average
    assert found["cf_deviation_pct"] == pytest.approx(100 * 0.2875 / 208.0125, rel=1e-6)
    assert found["unit_wiring_ff"] == pytest.approx(mean - 100, rel=1e-9)
    assert found["unit_wiring_spread_ff"] == pytest.approx(0.05, rel=1e-6)


def test_cross_side_and_ground_capacitors_are_left_out():
    text = (CASES / "array_extracted.spice").read_text()
    more = text.replace(".ends", "Cx1 BP6 SUMN 5e-15\nCx2 BP6 VSS 5e-15\nCx3 OUTP SUMN 5e-15\n.ends")
    assert figures_of(more) == figures_of(text)


def test_coupling_is_counted():
    text = (CASES / "array_extracted.spice").read_text()
    more = text.replace(".ends", "Cx1 SUMP BP6 0.2f\n.ends")
    mean = 104.0 + 0.25 / 16
    assert figures_of(more)["unit_deviation_pct"] == pytest.approx(100 * (104.2 - mean) / mean, rel=1e-6)


# ------------------------------------------------------------------------------
# Worst in either order
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("high, low", [(0.05, -0.08), (0.08, -0.05)])
def test_worst_unit_either_sign(high, low):
    found = array_match.figures(totals({"BP2": high, "BN7": low}), UNIT)
    mean = 104 + (high + low) / 16
    worst = max(abs(104 + high - mean), abs(104 + low - mean))
    assert found["unit_deviation_pct"] == pytest.approx(100 * worst / mean, rel=1e-6)


@pytest.mark.parametrize("plus, minus", [(0.3, -0.1), (-0.1, 0.3)])
def test_worst_feedback_either_side(plus, minus):
    found = array_match.figures(totals({"OUTP": plus, "OUTN": minus}), UNIT)
    assert found["cf_deviation_pct"] == pytest.approx(100 * 0.3 / 208, rel=1e-6)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_missing_unit():
    text = (CASES / "array_extracted.spice").read_text()
    with pytest.raises(MatchError, match="BP5 has 0"):
        figures_of(text.replace("X4 SUMP BP5 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92\n", ""))


def test_missing_port():
    text = (CASES / "array_extracted.spice").read_text()
    with pytest.raises(MatchError, match="OUTN"):
        figures_of(text.replace("OUTP OUTN VSS", "OUTP VSS"))


def test_garbled_value():
    with pytest.raises(MatchError, match="not a number"):
        figures_of((CASES / "array_garbled.spice").read_text())


@pytest.mark.parametrize("line", ["M1 A B C D nfet", "Cw99 BP1", "X9 SUMP BP1 sky130_fd_pr__cap_mim_m3_1 6.92"])
def test_unexpected_line(line):
    text = (CASES / "array_extracted.spice").read_text().replace(".ends", f"{line}\n.ends")
    with pytest.raises(MatchError):
        figures_of(text)


def test_no_cell():
    with pytest.raises(MatchError, match="no subcircuit"):
        figures_of("* empty\n.subckt other A B\n.ends other\n")


def test_numbers():
    assert array_match.number("1.5f") == pytest.approx(1.5e-15)
    assert array_match.number("2meg") == pytest.approx(2e6)
    assert array_match.number("4e-15") == pytest.approx(4e-15)
    with pytest.raises(MatchError):
        array_match.number("fF")


# ------------------------------------------------------------------------------
# The command, with a stand-in MIM model of 2 fF/um2
# ------------------------------------------------------------------------------
def run(netlist, tmp_path):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(CASES / "mim_header.spice"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "array_match.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_command(tmp_path):
    done = run(CASES / "array_extracted.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    mim = 2 * 6.92 * 6.92
    mean = mim + 4 + 0.05 / 16
    assert float(printed["unit_mean_ff"]) == pytest.approx(mean, rel=1e-5)
    assert float(printed["unit_deviation_pct"]) == pytest.approx(100 * (mim + 4.05 - mean) / mean, rel=1e-4)


def test_command_unit_drawn_larger(tmp_path):
    done = run(CASES / "array_unit_large.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    mim = 2 * 6.92 * 6.92
    larger = 2 * 6.955 * 6.955 - mim
    mean = mim + 4 + (0.05 + larger) / 16
    worst = mim + 4 + larger
    assert float(printed["unit_deviation_pct"]) == pytest.approx(100 * (worst - mean) / mean, rel=1e-4)
    # wiring is read against the size that most units are drawn to
    assert float(printed["unit_wiring_ff"]) == pytest.approx(4 + (0.05 + larger) / 16, rel=1e-4)


def test_command_fails_on_garbled_netlist(tmp_path):
    done = run(CASES / "array_garbled.spice", tmp_path)
    assert done.returncode != 0
    assert "unit_deviation_pct" not in done.stdout


def test_command_fails_without_netlist(tmp_path):
    done = run(tmp_path / "absent.spice", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


# ------------------------------------------------------------------------------
# The array inside the drawn MDAC
# ------------------------------------------------------------------------------
def mdac_totals(text):
    netlist = array_match.read_netlist(text, "mdac")
    return array_match.capacitances(netlist, lambda width, length: UNIT, array_match.MDAC_FEEDBACK)


def test_mdac_case_reads_as_the_array():
    array = array_match.capacitances(array_match.read_netlist((CASES / "array_extracted.spice").read_text()),
                                     lambda width, length: UNIT)
    mdac = mdac_totals((CASES / "mdac_extracted.spice").read_text())
    assert set(mdac) == set(array)
    for net in array_match.UNITS:
        assert mdac[net] == pytest.approx(array[net], abs=1e-20)
    # 0.5 fF more from SUMP to RESP lands on the P side's feedback alone
    assert mdac["OUTP"] - array["OUTP"] == pytest.approx(0.5e-15, abs=1e-20)
    assert mdac["OUTN"] == pytest.approx(array["OUTN"], abs=1e-20)


def test_mdac_without_feedback_net_fails():
    text = (CASES / "mdac_extracted.spice").read_text().replace("RESN", "RESX")
    with pytest.raises(MatchError, match="RESN"):
        mdac_totals(text)


def test_transistor_in_the_array_still_fails():
    text = (CASES / "array_extracted.spice").read_text().replace(
        ".ends", "X99 SUMP G VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15\n.ends")
    with pytest.raises(MatchError, match="no MIM device"):
        figures_of(text)
