# ==============================================================================
# test_gmid.py  gm/ID table interpolation
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tables"))
import gmid  # noqa: E402


def square_law_rows(k=1e-4, vt=0.5, lam=0.1, cgg=1e-14):
    """Strong-inversion device: ID = k(Vgs - Vt)^2, gm/ID = 2/(Vgs - Vt)."""
    rows = []
    for step in range(1, 200):
        overdrive = 0.005 * step
        current = k * overdrive ** 2
        rows.append((vt + overdrive, 2 * k * overdrive, current, lam * current, cgg))
    return rows


def test_square_law_point():
    point = gmid.design_point(square_law_rows(), 10)
    # gm/ID = 10 at Vov = 0.2 V, so ID = 4 uA on W = 5 um
    assert point["vgs"] == pytest.approx(0.7, abs=1e-3)
    assert point["id_w"] == pytest.approx(4e-6 / gmid.WIDTH, rel=0.01)
    assert point["gm_gds"] == pytest.approx(10 / 0.1, rel=0.01)
    assert point["ft_ghz"] == pytest.approx(4e-5 / (2 * math.pi * 1e-14) / 1e9, rel=0.01)


def test_higher_gm_id_means_lower_vgs():
    rows = square_law_rows()
    assert gmid.design_point(rows, 20)["vgs"] < gmid.design_point(rows, 8)["vgs"]


def test_leakage_bend_skipped():
    # a leaky bottom end whose gm/ID rises with Vgs before the usual fall
    rows = [(0.1, 1e-9, 1e-9, 1e-10, 1e-14), (0.2, 2e-8, 1e-9, 1e-10, 1e-14)]
    rows += square_law_rows()
    assert gmid.design_point(rows, 10)["vgs"] == pytest.approx(0.7, abs=1e-3)


def test_outside_sweep_raises():
    with pytest.raises(ValueError):
        gmid.design_point(square_law_rows(), 1000)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "nfet_l0.5.txt"
    path.write_text(" v-sweep a b c d\n 0.5 1e-5 1e-6\n")
    with pytest.raises(ValueError):
        gmid.read_sweep(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_sweep(tmp_path / "none.txt")


def test_header_required(tmp_path):
    path = tmp_path / "nfet_l0.5.txt"
    path.write_text(" 0.5 1e-5 1e-6 1e-7 1e-14\n 0.6 2e-5 3e-6 1e-7 1e-14\n")
    with pytest.raises(ValueError):
        gmid.read_sweep(path)


# ------------------------------------------------------------------------------
# Widths and lengths in use
# ------------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def test_sizes_per_finger():
    sizes = gmid.sizes_in_use([CASES / "gmid_sizes.spice"])
    # 70 um in 14 fingers is 5 um a finger; copies and case do not add entries
    assert sizes == {("nfet", 5.0, 0.5), ("nfet", 1.5, 0.4), ("pfet", 22.0, 0.2)}


def test_sweep_set_adds_reference_grid():
    sizes = gmid.sweep_set([CASES / "gmid_sizes.spice"])
    assert ("nfet", 1.5, 0.4) in sizes
    assert ("pfet", gmid.WIDTH, 2.0) in sizes
    assert len(sizes) == len(set(sizes)) == 2 * len(gmid.LENGTHS) + 2


def test_unreadable_width_raises():
    with pytest.raises(ValueError):
        gmid.sizes_in_use([CASES / "gmid_sizes_garbled.spice"])


def test_no_transistors_raises(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\nR1 a b 1k\n")
    with pytest.raises(ValueError):
        gmid.sizes_in_use([path])


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.sizes_in_use([tmp_path / "none.spice"])


def test_current_density_uses_finger_width():
    rows = square_law_rows()
    narrow = gmid.design_point(rows, 10, width=1.5)
    wide = gmid.design_point(rows, 10, width=3.0)
    assert narrow["id_w"] == pytest.approx(4e-6 / 1.5, rel=0.01)
    assert narrow["id_w"] == pytest.approx(2 * wide["id_w"], rel=1e-6)


def test_control_lines_name_each_sweep():
    text = gmid.control_lines([("nfet", 1.5, 0.4), ("pfet", 22.0, 0.2)])
    assert "alterparam nw = 1.5" in text and "alterparam nl = 0.4" in text
    assert "alterparam pw = 22" in text and "dc VGP" in text
    assert "wrdata nfet_w1.5_l0.4.txt" in text and "wrdata pfet_w22_l0.2.txt" in text
