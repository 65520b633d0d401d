# ==============================================================================
# test_flow.py  figures read from the OpenROAD flow's reports
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
from figures import (ReportError, corner_slacks, design_size, main, route_violations,  # noqa: E402
                     worst_slacks)

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_violations_counted_per_entry():
    assert route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.json") == 2


def test_empty_report_is_a_clean_route():
    assert route_violations(CASES / "flow_drc_empty.rpt", CASES / "flow_route_clean.json") == 0


@pytest.mark.parametrize("report, metrics", [
    ("flow_drc_two.rpt", "flow_route_clean.json"),
    ("flow_drc_empty.rpt", "flow_route_two.json"),
    ("flow_drc_garbled.rpt", "flow_route_two.json"),
    ("absent.rpt", "flow_route_clean.json"),
    ("flow_drc_empty.rpt", "absent.json"),
    ("flow_drc_empty.rpt", "flow_finish.json"),
])
def test_bad_route_reports_raise(report, metrics):
    with pytest.raises(ReportError):
        route_violations(CASES / report, CASES / metrics)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def test_corner_slacks_keep_setup_and_hold_apart():
    assert corner_slacks(CASES / "flow_slack_slow.rpt") == pytest.approx((4.4810, 0.6160))
    assert corner_slacks(CASES / "flow_slack_fast.rpt") == pytest.approx((4.6924, 0.1520))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(order):
    reports = {corner: CASES / f"flow_slack_{corner}.rpt" for corner in order}
    setup, hold, corners = worst_slacks(reports)
    assert setup == pytest.approx(4.4810)
    assert hold == pytest.approx(0.1520)
    assert corners["fast"] == pytest.approx((4.6924, 0.1520))


def test_negative_slack_is_kept():
    reports = {"slow": CASES / "flow_slack_slow.rpt", "fast": CASES / "flow_slack_negative.rpt"}
    setup, hold, _ = worst_slacks(reports)
    assert setup == pytest.approx(4.4810)
    assert hold == pytest.approx(-0.0423)


@pytest.mark.parametrize("name", [
    "flow_slack_unconstrained.rpt",
    "flow_slack_unannotated.rpt",
    "flow_slack_no_path.rpt",
    "flow_slack_garbled.rpt",
    "flow_slack_no_hold.rpt",
    "absent.rpt",
])
def test_bad_timing_reports_raise(name):
    with pytest.raises(ReportError):
        worst_slacks({"slow": CASES / "flow_slack_slow.rpt", "fast": CASES / name})


def test_no_corner_raises():
    with pytest.raises(ReportError):
        worst_slacks({})


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------
def test_design_size():
    assert design_size(CASES / "flow_finish.json") == (85, pytest.approx(822.038))
    with pytest.raises(ReportError):
        design_size(CASES / "flow_finish_no_area.json")


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------
def flow_folders(root, fast_report):
    reports, logs = root / "reports", root / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "flow_drc_empty.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_slack_slow.rpt", reports / "slack_slow.rpt")
    if fast_report:
        shutil.copy(CASES / fast_report, reports / "slack_fast.rpt")
    shutil.copy(CASES / "flow_route_clean.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_finish.json", logs / "6_report.json")
    return ["--reports", str(reports), "--logs", str(logs), "--corners", "slow", "fast"]


def test_main_prints_figures(tmp_path, capsys):
    assert main(flow_folders(tmp_path, "flow_slack_fast.rpt")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["violations = 0", "setup_slack_ns = 4.4810", "hold_slack_ns = 0.1520"]
    assert "hold_slack_slow_ns = 0.6160" in lines
    assert "cells = 85" in lines


@pytest.mark.parametrize("fast_report", [None, "flow_slack_garbled.rpt"])
def test_main_prints_nothing_on_a_bad_report(tmp_path, capsys, fast_report):
    assert main(flow_folders(tmp_path, fast_report)) != 0
    assert capsys.readouterr().out == ""
