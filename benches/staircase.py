#!/usr/bin/env python3
# ==============================================================================
# staircase.py  residue error and code checks of the staircase bench
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, column, crossings, difference, environment,  # noqa: E402
                     read_wrdata, run_post, sample)

REFERENCE_OHMS = 10.0
RESIDUE_LIMIT = 0.35


def thresholds(vref):
    """Differential thresholds of comparators 1 to 8, (2k - 9) x Vref / 8."""
    return [(2 * k - 9) * vref / 8 for k in range(1, 9)]


def levels(vref):
    """The 16 staircase inputs, 10 mV below and above each threshold, rising."""
    return [threshold + offset for threshold in thresholds(vref) for offset in (-0.01, 0.01)]


def ideal_residue(vin, code, vref):
    """4(Vin - Vdac) with Vdac = (code - 4) x Vref / 4."""
    return 4 * (vin - (code - 4) * vref / 4)


def linearity(errors):
    """Worst point error with the record's static offset, the mean of its
    errors, removed. The residues alternate in sign, so a gain error leaves
    the mean nearly alone."""
    if not errors:
        raise MeasureError("no point errors")
    offset = sum(errors) / len(errors)
    return max(abs(error - offset) for error in errors), offset


def in_circuit_gain(output, summing):
    """OTA gain in dB from the output and summing-node differences."""
    if summing == 0:
        return math.inf
    return 20 * math.log10(abs(output / summing))


def evaluate(columns, vdd, vref):
    """Figures of one staircase record."""
    time = column(columns, "time")
    half = vdd / 2
    p1e_falls = crossings(time, column(columns, "v(x1.xcore.p1e)"), half, "fall")
    p2e_falls = crossings(time, column(columns, "v(x1.xcore.p2e)"), half, "fall")
    ready_rises = crossings(time, column(columns, "v(ready)"), half, "rise")
    if not ready_rises:
        raise MeasureError("READY never rose")
    # every point is sampled after READY, at its own P1E fall
    sampling = [t for t in p1e_falls if t > ready_rises[0]]
    if len(sampling) < 17:
        raise MeasureError(f"{len(sampling)} falls of P1E after READY, 17 needed")

    residue = difference(columns, "v(resp)", "v(resn)")
    stimulus = difference(columns, "v(inps)", "v(inns)")
    decisions = [column(columns, f"v(x1.d{k})") for k in range(1, 9)]
    code_bits = [column(columns, f"v(code{bit})") for bit in range(4)]
    summing = difference(columns, "v(x1.xcore.xmdac.sump)", "v(x1.xcore.xmdac.sumn)")
    common = [(p + n) / 2 - m for p, n, m in
              zip(column(columns, "v(resp)"), column(columns, "v(resn)"), column(columns, "v(x1.xcore.vcm)"))]
    refp_current = [(a - b) / REFERENCE_OHMS
                    for a, b in zip(column(columns, "v(refp)"), column(columns, "v(refp1)"))]
    refn_current = [(a - b) / REFERENCE_OHMS
                    for a, b in zip(column(columns, "v(refn)"), column(columns, "v(refn1)"))]

    errors = []
    gains = []
    commons = []
    code_errors = 0
    peak = 0.0
    refp_worst = refn_worst = 0.0
    for point, expected in enumerate(levels(vref)):
        sampled = sampling[point]
        later = [t for t in p2e_falls if t > sampled]
        if not later:
            raise MeasureError(f"point {point}: no residue after the sampling instant")
        amplify_end = later[0]
        # CODE is registered on the clock edge just before P2E falls, so it is
        # read half a cycle later, at the next sampling instant
        following = [t for t in sampling if t > amplify_end]
        if not following:
            raise MeasureError(f"point {point}: no code after the residue")
        next_cycle = following[0]
        vin = sample(time, stimulus, sampled)
        if abs(vin - expected) > 1e-3:
            raise MeasureError(f"point {point}: input {vin:.4f} V where {expected:.4f} V was planned")

        count = sum(sample(time, wave, amplify_end) > half for wave in decisions)
        value = sample(time, residue, amplify_end)
        errors.append(value - ideal_residue(vin, count, vref))
        peak = max(peak, abs(value))
        gains.append(in_circuit_gain(value, sample(time, summing, amplify_end)))
        commons.append(sample(time, common, amplify_end))

        code = sum((sample(time, wave, next_cycle) > half) << bit for bit, wave in enumerate(code_bits))
        ideal = sum(vin > threshold for threshold in thresholds(vref))
        if code != count or abs(count - ideal) > 1 or abs(value) > RESIDUE_LIMIT:
            code_errors += 1

        refp_worst = max(refp_worst, abs(sample(time, refp_current, amplify_end)))
        refn_worst = max(refn_worst, abs(sample(time, refn_current, amplify_end)))

    spread, offset = linearity(errors)
    return {
        "residue_error_mv": max(abs(error) for error in errors) * 1e3,
        "residue_linearity_mv": spread * 1e3,
        "residue_offset_mv": offset * 1e3,
        "output_cm_mv": max(commons, key=abs) * 1e3,
        "code_errors": code_errors,
        "residue_peak_v": peak,
        "ota_gain_in_circuit_db": min(gains),
        "vrefp_dc_ua": refp_worst * 1e6,
        "vrefn_dc_ua": refn_worst * 1e6,
        "point_errors_mv": [error * 1e3 for error in errors],
    }


def measure_folder(folder):
    figures = evaluate(read_wrdata(folder / "staircase.txt"),
                       environment("SIGNOFF_VDD"), environment("SIGNOFF_VREF"))
    print("point errors in mV: " + " ".join(f"{error:+.3f}" for error in figures.pop("point_errors_mv")))
    return figures


if __name__ == "__main__":
    run_post("staircase", measure_folder)
