#!/usr/bin/env python3
# ==============================================================================
# supply.py  input-referred rejection of a 2 MHz supply ripple
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, column, crossings, dft_samples, difference,  # noqa: E402
                     environment, read_wrdata, run_post, sample)
from staircase import ideal_residue  # noqa: E402

SAMPLES = 10
RIPPLE_PERIODS = 2
STAGE_GAIN = 4


def evaluate(columns, vdd, vref):
    """Ripple and residue error sampled once a cycle after READY, compared at 2 MHz.

    Each residue is compared with 4(Vin - Vdac) for the code its comparators
    chose, so the input pattern's own content never reaches the 2 MHz bin.
    """
    time = column(columns, "time")
    half = vdd / 2
    ready_rises = crossings(time, column(columns, "v(ready)"), half, "rise")
    if not ready_rises:
        raise MeasureError("READY never rose")
    sampling = [t for t in crossings(time, column(columns, "v(x1.xcore.p1e)"), half, "fall")
                if t > ready_rises[0]]
    p2e_falls = crossings(time, column(columns, "v(x1.xcore.p2e)"), half, "fall")

    residue = difference(columns, "v(resp)", "v(resn)")
    stimulus = difference(columns, "v(inps)", "v(inns)")
    decisions = [column(columns, f"v(x1.d{k})") for k in range(1, 9)]
    supply = column(columns, "v(vdd)")

    errors = []
    ripple = []
    for sampled in sampling[:SAMPLES]:
        later = [t for t in p2e_falls if t > sampled]
        if not later:
            raise MeasureError(f"no residue after the sampling instant at {sampled * 1e9:.1f} ns")
        count = sum(sample(time, wave, later[0]) > half for wave in decisions)
        vin = sample(time, stimulus, sampled)
        errors.append(sample(time, residue, later[0]) - ideal_residue(vin, count, vref))
        ripple.append(sample(time, supply, later[0]))
    if len(errors) < SAMPLES:
        raise MeasureError(f"{len(errors)} samples after READY, {SAMPLES} needed")

    applied = dft_samples(ripple, RIPPLE_PERIODS)
    if applied < 1e-3:
        raise MeasureError(f"supply ripple of {applied * 1e3:.3f} mV, no ripple applied")
    error = dft_samples(errors, RIPPLE_PERIODS)
    if error == 0:
        raise MeasureError("residue error has exactly nothing at 2 MHz")
    return {
        "psrr_db": 20 * math.log10(applied / (error / STAGE_GAIN)),
        "ripple_mv": applied * 1e3,
        "residue_ripple_mv": error * 1e3,
        "residue_error_mean_mv": sum(errors) / len(errors) * 1e3,
    }


def measure_folder(folder):
    return evaluate(read_wrdata(folder / "supply.txt"),
                    environment("SIGNOFF_VDD"), environment("SIGNOFF_VREF"))


if __name__ == "__main__":
    run_post("supply", measure_folder)
