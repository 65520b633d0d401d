# ==============================================================================
# test_wakeup.py  wake-up edge counting
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wakeup  # noqa: E402
from measure import MeasureError  # noqa: E402
from staircase import ideal_residue  # noqa: E402

VDD = 1.8
VREF = 0.5
NS = 1e-9


def record(settle=(5, 6), ready=(8, 8), pd_offsets=(25, 95), stale_ready=False):
    """Two wake-ups; the residue is off by 10 mV until edge settle[i], READY rises at edge ready[i].

    Each cycle (100 ns) starts with a clock edge. P1E falls at 59 ns and P2E
    0.5 ns after the next edge, when the next stage samples. The first PD
    falls pd_offsets[0] ns after the edge at 1000 ns, the second
    pd_offsets[1] ns after the edge at 3200 ns.
    """
    names = ["time", "v(resp)", "v(resn)", "v(inps)", "v(inns)", "v(clks1)", "v(pds)", "v(ready)",
             "v(x1.xcore.p1e)", "v(x1.xcore.p2e)"] + [f"v(x1.d{k})" for k in range(1, 9)]
    columns = {name: [] for name in names}
    pd_falls = [1000 + pd_offsets[0], 3200 + pd_offsets[1]]
    pd_rise = 2300

    def phase_of(t):
        """Index of the wake-up and the number of edges seen since PD fell."""
        for index, fall in enumerate(pd_falls):
            end = pd_rise if index == 0 else 1e9
            if fall < t < end:
                return index, sum(1 for edge in range(0, 5000, 100) if fall < edge <= t)
        return None, 0

    def level(cycle):
        return 0.3 if cycle % 2 else -0.2

    def count_of(vin):
        return sum(vin > (2 * k - 9) * VREF / 8 for k in range(1, 9))

    # offset, clock, P1E, P2E, and whether the row still shows the last cycle
    rows = [(0.3, 1, 0, 1, True), (0.7, 1, 0, 0, True), (20, 1, 1, 0, False), (58, 1, 1, 0, False),
            (60, 0, 0, 0, False), (70, 0, 0, 1, False), (99.5, 0, 0, 1, False)]
    for cycle in range(1, 47):
        for offset, clk, p1e, p2e, last in rows:
            t = cycle * 100 + offset
            index, edges_seen = phase_of(t)
            shown = cycle - 1 if last else cycle
            vin = level(shown)
            count = count_of(vin)
            # the residue on show is the one sampled at the next edge, or at
            # this cycle's edge for the rows just after it
            sampled_at = edges_seen if last else edges_seen + 1
            good = index is not None and sampled_at >= settle[index]
            residue = ideal_residue(vin, count, VREF) + (0 if good else 0.01)
            is_ready = index is not None and edges_seen >= ready[index]
            if stale_ready and index == 1:
                is_ready = True
            columns["time"].append(t * NS)
            columns["v(resp)"].append(0.9 + residue / 2)
            columns["v(resn)"].append(0.9 - residue / 2)
            columns["v(inps)"].append(0.9 + level(cycle) / 2)
            columns["v(inns)"].append(0.9 - level(cycle) / 2)
            columns["v(clks1)"].append(VDD * clk)
            columns["v(pds)"].append(VDD * (index is None))
            columns["v(ready)"].append(VDD * is_ready)
            columns["v(x1.xcore.p1e)"].append(VDD * p1e)
            columns["v(x1.xcore.p2e)"].append(VDD * p2e)
            decided = last or offset > 60
            for k in range(1, 9):
                columns[f"v(x1.d{k})"].append(VDD if decided and k <= count else 0.0)
    return columns


def test_counts_settle_and_ready():
    figures, _ = wakeup.evaluate(record(settle=(5, 5), ready=(8, 8)), VDD, VREF)
    assert figures["wake_clocks"] == 5
    assert figures["ready_edge_mid_p1"] == 8
    assert figures["ready_margin_clocks"] == 3


@pytest.mark.parametrize("settle", [(4, 7), (7, 4)])
def test_worse_wake_up_taken_in_both_orders(settle):
    figures, _ = wakeup.evaluate(record(settle=settle), VDD, VREF)
    assert figures["wake_clocks"] == 7
    assert figures["ready_margin_clocks"] == 1


def test_early_ready_gives_negative_margin():
    figures, _ = wakeup.evaluate(record(settle=(6, 6), ready=(8, 5)), VDD, VREF)
    assert figures["ready_margin_clocks"] == -1


def test_stale_ready_is_caught():
    figures, _ = wakeup.evaluate(record(stale_ready=True), VDD, VREF)
    assert figures["ready_edge_before_edge"] == 1
    assert figures["ready_margin_clocks"] < 0


def test_never_settled_exceeds_run():
    figures, _ = wakeup.evaluate(record(settle=(20, 4)), VDD, VREF)
    assert figures["wake_clocks"] == wakeup.EDGES + 1


@pytest.mark.parametrize("ready", [(20, 8), (8, 20)])
def test_ready_that_never_rises_raises(ready):
    with pytest.raises(MeasureError, match="READY never rose"):
        wakeup.evaluate(record(ready=ready), VDD, VREF)


def test_missing_column_raises():
    columns = record()
    del columns["v(ready)"]
    with pytest.raises(MeasureError):
        wakeup.evaluate(columns, VDD, VREF)


def test_one_pd_fall_raises():
    columns = record()
    columns["v(pds)"] = [VDD] * len(columns["time"])
    with pytest.raises(MeasureError):
        wakeup.evaluate(columns, VDD, VREF)
