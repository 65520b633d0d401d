# ==============================================================================
# test_merged.py  parallel fingers of an extracted netlist merged
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import merged  # noqa: E402
from merged import NetlistError  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            values = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
            found[(words[2], words[1], words[3])] = values
    return found


def test_fingers_of_one_device_become_one():
    text = merged.merge((CASES / "fingers_extracted.spice").read_text())
    found = devices(text)
    assert len(found) == 3
    three = found[("G", "A", "B")]
    assert three["m"] == 3 and three["mult"] == 3
    # A holds 0.3 + 0.3 + 0.3 um2 of the three fingers, B 0.6 + 0.6 + 0.6
    assert three["ad"] == pytest.approx(0.3) and three["as"] == pytest.approx(0.6)
    assert three["pd"] == pytest.approx(2) and three["ps"] == pytest.approx(4)
    assert found[("H", "A", "B")]["m"] == 1


def test_dummy_keeps_its_area_on_its_one_net():
    found = devices(merged.merge((CASES / "fingers_extracted.spice").read_text()))
    dummy = found[("B", "B", "B")]
    assert dummy["ad"] + dummy["as"] == pytest.approx(0.6)
    assert dummy["pd"] + dummy["ps"] == pytest.approx(3600)


def test_other_lines_are_kept():
    text = merged.merge((CASES / "fingers_extracted.spice").read_text())
    assert "X5 A B sky130_fd_pr__cap_mim_m3_1 w=5 l=5" in text
    assert "C0 A B 1.5e-16" in text
    assert re.search(r"^\.subckt pair ", text, re.M) and re.search(r"^\.ends pair$", text, re.M)


def test_finger_without_area_fails():
    text = (CASES / "fingers_extracted.spice").read_text().replace(" ad=0.3 pd=2 as=0.3 ps=2 w=1", " w=1")
    with pytest.raises(NetlistError, match="X3"):
        merged.merge(text)


def test_finger_already_multiplied_fails():
    text = (CASES / "fingers_extracted.spice").read_text().replace("w=1 l=0.15\nX3", "w=1 l=0.15 m=2\nX3")
    with pytest.raises(NetlistError, match="X2"):
        merged.merge(text)


def test_garbled_number_fails():
    text = (CASES / "fingers_extracted.spice").read_text().replace("ad=0.6 pd=4", "ad=0.6x pd=4")
    with pytest.raises(NetlistError, match="not a number"):
        merged.merge(text)


def test_missing_ends_fails():
    text = (CASES / "fingers_extracted.spice").read_text().replace(".ends pair", "")
    with pytest.raises(NetlistError, match="no .ends"):
        merged.merge(text)
