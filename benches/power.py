#!/usr/bin/env python3
# ==============================================================================
# power.py  active power and power-down current from transient averages
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, average, column, environment, read_wrdata,  # noqa: E402
                     run_post, sample)

ACTIVE_WINDOW = (210e-9, 610e-9)
HELD_WINDOWS = {"clock high": (2600e-9, 3000e-9), "clock low": (5000e-9, 5400e-9)}
SOURCES = ["vdd", "vrefps", "vrefns", "vladps", "vladns"]
LATCH_OUTPUTS = ([f"v(x1.d{k})" for k in range(1, 9)]
                 + [f"v(x1.xcore.db{k})" for k in range(1, 9)])


def source_volts(vdd, vcm, vref):
    return {"vdd": vdd, "vrefps": vcm + vref / 2, "vrefns": vcm - vref / 2,
            "vladps": vcm + vref / 2, "vladns": vcm - vref / 2}


def evaluate(columns, vdd, vcm, vref):
    """Active power, power-down current and the latch outputs left at mid-rail."""
    time = column(columns, "time")
    volts = source_volts(vdd, vcm, vref)

    # ngspice gives a source's current into its positive node, so a supply
    # that delivers power reads negative
    active = sum(-volts[name] * average(time, column(columns, f"i({name})"), *ACTIVE_WINDOW)
                 for name in SOURCES)

    held = {}
    midrail = []
    for label, window in HELD_WINDOWS.items():
        held[label] = sum(abs(average(time, column(columns, f"i({name})"), *window))
                          for name in SOURCES)
        for name in LATCH_OUTPUTS:
            value = sample(time, column(columns, name), window[1])
            if 0.2 * vdd < value < 0.8 * vdd:
                midrail.append(f"{name} = {value:.3f} V with the {label}")

    return {
        "active_mw": active * 1e3,
        "pd_current_ua": max(held.values()) * 1e6,
        "pd_current_clock_high_ua": held["clock high"] * 1e6,
        "pd_current_clock_low_ua": held["clock low"] * 1e6,
    }, midrail


def measure_folder(folder):
    figures, midrail = evaluate(read_wrdata(folder / "power.txt"), environment("SIGNOFF_VDD"),
                                environment("SIGNOFF_VCM"), environment("SIGNOFF_VREF"))
    if midrail:
        raise MeasureError("latch output between 20% and 80% of VDD in power-down: "
                           + "; ".join(midrail))
    return figures


if __name__ == "__main__":
    run_post("power", measure_folder)
