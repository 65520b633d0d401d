#!/usr/bin/env python3
# ==============================================================================
# wakeup.py  clocks to a settled residue and READY, counted in CLK edges
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, column, crossings, difference, environment,  # noqa: E402
                     read_wrdata, run_post, sample)
from staircase import ideal_residue  # noqa: E402

EDGES = 10
LIMIT = 2e-3
READY_DELAY = 5e-9


def wake(time, columns, pd_fall, vdd, vref):
    """Edges from one PD fall to a settled residue, and the edge that raised READY.

    The residue sampled at edge n is the one at the P2E fall that follows edge
    n within half a period, from the input sampled at the last P1E fall
    between edge n-1 (PD's fall for the first) and it. A cycle with no such
    falls gives no residue and counts as unsettled.
    """
    half = vdd / 2
    edges = [t for t in crossings(time, column(columns, "v(clks1)"), half, "rise") if t > pd_fall]
    if len(edges) < EDGES:
        raise MeasureError(f"{len(edges)} clock edges after PD fell at {pd_fall * 1e9:.1f} ns")
    edges = edges[:EDGES]
    period = (edges[-1] - edges[0]) / (EDGES - 1)
    p1e_falls = crossings(time, column(columns, "v(x1.xcore.p1e)"), half, "fall")
    p2e_falls = crossings(time, column(columns, "v(x1.xcore.p2e)"), half, "fall")
    residue = difference(columns, "v(resp)", "v(resn)")
    stimulus = difference(columns, "v(inps)", "v(inns)")
    decisions = [column(columns, f"v(x1.d{k})") for k in range(1, 9)]
    ready = column(columns, "v(ready)")

    errors = []
    start = pd_fall
    for edge in edges:
        amplified = [t for t in p2e_falls if edge < t < edge + period / 2]
        sampled = [t for t in p1e_falls if amplified and start < t < amplified[0]]
        if not amplified or not sampled:
            errors.append(math.inf)
        else:
            count = sum(sample(time, wave, amplified[0]) > half for wave in decisions)
            vin = sample(time, stimulus, sampled[-1])
            value = sample(time, residue, amplified[0])
            errors.append(abs(value - ideal_residue(vin, count, vref)))
        start = edge

    settled = EDGES + 1
    for index in range(EDGES, 0, -1):
        if errors[index - 1] > LIMIT:
            break
        settled = index

    ready_edge = None
    for index, edge in enumerate(edges, start=1):
        if sample(time, ready, edge + READY_DELAY) > half:
            ready_edge = index
            break
    if ready_edge is None:
        raise MeasureError(f"READY never rose within {EDGES} edges of PD falling at {pd_fall * 1e9:.1f} ns")
    return settled, ready_edge, errors


def evaluate(columns, vdd, vref):
    time = column(columns, "time")
    pd_falls = crossings(time, column(columns, "v(pds)"), vdd / 2, "fall")
    if len(pd_falls) != 2:
        raise MeasureError(f"{len(pd_falls)} PD falls where two were planned")
    results = [wake(time, columns, fall, vdd, vref) for fall in pd_falls]
    return {
        "wake_clocks": max(settled for settled, _, _ in results),
        "ready_margin_clocks": min(ready - settled for settled, ready, _ in results),
        "wake_clocks_mid_p1": results[0][0],
        "wake_clocks_before_edge": results[1][0],
        "ready_edge_mid_p1": results[0][1],
        "ready_edge_before_edge": results[1][1],
    }, [errors for _, _, errors in results]


def measure_folder(folder):
    figures, errors = evaluate(read_wrdata(folder / "wakeup.txt"),
                               environment("SIGNOFF_VDD"), environment("SIGNOFF_VREF"))
    for label, series in zip(("mid-P1", "before edge"), errors):
        print(f"residue error by edge, PD released {label}, in mV: "
              + " ".join(f"{error * 1e3:.2f}" for error in series))
    return figures


if __name__ == "__main__":
    run_post("wakeup", measure_folder)
