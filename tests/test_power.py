# ==============================================================================
# test_power.py  transient averages of supply current
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD, VCM, VREF = 1.8, 0.9, 0.5


def record(active_ma=1.0, high_ua=1.0, low_ua=0.5, ladder_ua=0.2, midrail_at=None):
    """Supply currents in three windows; a 50% duty current in the active one."""
    columns = {name: [] for name in ["time"] + [f"i({s})" for s in power.SOURCES]
               + power.LATCH_OUTPUTS}
    step = 5e-9
    for index in range(int(5400e-9 / step) + 1):
        t = index * step
        if t < 630e-9:
            # pulsed: twice the mean for half of each 100 ns cycle
            vdd_current = 2 * active_ma * 1e-3 if (t % 100e-9) < 50e-9 else 0.0
            ladder = 20e-6
        elif t < 3500e-9:
            vdd_current, ladder = high_ua * 1e-6, ladder_ua * 1e-6
        else:
            vdd_current, ladder = low_ua * 1e-6, ladder_ua * 1e-6
        columns["time"].append(t)
        columns["i(vdd)"].append(-vdd_current)
        columns["i(vrefps)"].append(0.0)
        columns["i(vrefns)"].append(0.0)
        columns["i(vladps)"].append(-ladder)
        columns["i(vladns)"].append(ladder)
        for name in power.LATCH_OUTPUTS:
            level = 0.0
            if midrail_at == name and t > 2500e-9:
                level = 0.9
            columns[name].append(level)
    return columns


def test_active_power():
    figures, midrail = power.evaluate(record(), VDD, VCM, VREF)
    # 1 mA from 1.8 V, plus 20 uA into 1.15 V and out at 0.65 V
    assert figures["active_mw"] == pytest.approx(1.8 + 0.02 * (1.15 - 0.65), rel=0.02)
    assert midrail == []


@pytest.mark.parametrize("high, low", [(1.0, 0.5), (0.5, 1.0)])
def test_power_down_takes_worse_hold(high, low):
    figures, _ = power.evaluate(record(high_ua=high, low_ua=low), VDD, VCM, VREF)
    assert figures["pd_current_ua"] == pytest.approx(1.0 + 0.4, rel=1e-3)


def test_midrail_latch_reported():
    _, midrail = power.evaluate(record(midrail_at="v(x1.d3)"), VDD, VCM, VREF)
    assert len(midrail) == 2 and "v(x1.d3)" in midrail[0]


def test_missing_source_raises():
    columns = record()
    del columns["i(vrefps)"]
    with pytest.raises(MeasureError):
        power.evaluate(columns, VDD, VCM, VREF)
