# ==============================================================================
# figures.py  flow bench figures from the flow's reports
# ==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    """A report that is missing, incomplete or can't be read."""


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text().splitlines()


def read_metrics(path):
    try:
        metrics = json.loads("\n".join(read_lines(path)))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: no number for {name}")
    return value


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def route_violations(drc_report, route_metrics):
    """Violations left by detailed routing, counted in its DRC report.

    Each entry starts with a 'violation type:' line and continues on indented
    lines. The count must equal the router's own metric, so that a stale or
    cut report is caught.
    """
    count = 0
    for number, line in enumerate(read_lines(drc_report), start=1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise ReportError(f"{drc_report}:{number}: unexpected line: {line!r}")
    logged = metric(read_metrics(route_metrics), "detailedroute__route__drc_errors", route_metrics)
    if logged != count:
        raise ReportError(f"{drc_report}: {count} violations listed, the router logged {logged}")
    return count


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
SLACK = re.compile(r"worst slack (max|min) (\S+)")


def require_empty(lines, section, report):
    """A section between 'NAME begin' and 'NAME end' lines must hold nothing."""
    begin, end = f"{section} begin", f"{section} end"
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(end) < lines.index(begin):
        raise ReportError(f"{report}: no {section} section")
    found = [line.strip() for line in lines[lines.index(begin) + 1:lines.index(end)] if line.strip()]
    if found:
        raise ReportError(f"{report}: {section}: {'; '.join(found)}")


def corner_slacks(report):
    """Worst setup and hold slack (ns) in one corner's timing report."""
    lines = read_lines(report)
    require_empty(lines, "parasitics", report)
    require_empty(lines, "check_setup", report)

    slacks = {}
    for number, line in enumerate(lines, start=1):
        if line.startswith("[ERROR"):
            raise ReportError(f"{report}:{number}: {line}")
        if not line.startswith("worst slack"):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{report}:{number}: unreadable slack: {line!r}")
        kind, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{report}:{number}: no timed path: {line!r}")
        if kind in slacks:
            raise ReportError(f"{report}:{number}: second {kind} slack")
        slacks[kind] = value
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"{report}: no worst {kind} slack")
    return slacks["max"], slacks["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over corners, and each corner's, from {corner: report}."""
    if not reports:
        raise ReportError("no corner reports")
    corners = {corner: corner_slacks(path) for corner, path in reports.items()}
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold, corners


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------
def design_size(final_metrics):
    """Instance count and area (um2) of the finished block, fill cells left out."""
    metrics = read_metrics(final_metrics)
    cells = metric(metrics, "finish__design__instance__count", final_metrics)
    area = metric(metrics, "finish__design__instance__area", final_metrics)
    return cells, area


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports", type=Path, required=True, help="the flow's reports folder")
    parser.add_argument("--logs", type=Path, required=True, help="the flow's logs folder")
    parser.add_argument("--corners", nargs="+", required=True, help="corners with a slack_CORNER.rpt")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.reports / "5_route_drc.rpt", args.logs / "5_2_route.json")
        reports = {corner: args.reports / f"slack_{corner}.rpt" for corner in args.corners}
        setup, hold, corners = worst_slacks(reports)
        cells, area = design_size(args.logs / "6_report.json")
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
