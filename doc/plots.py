#!/usr/bin/env python3
# ==============================================================================
# plots.py  datasheet curves from a sign-off run's records
# ==============================================================================
# Generated PNGs: doc/residue_transfer.png, doc/settling.png, doc/wakeup.png,
# doc/thresholds.png and doc/spectrum.png are written by this script from the
# run folders of `signoff run signoff/mountfold.toml`, the spectrum from the
# model bench's converter record.

import argparse
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, column, crossings, difference, read_wrdata, sample  # noqa: E402
from staircase import evaluate as staircase_figures, ideal_residue, levels, thresholds  # noqa: E402
from wakeup import wake  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
from bench import trip_errors  # noqa: E402
from stage import sndr_db  # noqa: E402

CORNERS = {"tt": (1.8, "tab:blue"), "slow_cold": (1.7, "tab:orange"), "fast_hot": (1.9, "tab:green")}
VREF = 0.5
DPI = 80
SIZE = (6.4, 3.6)


def save(figure, path, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"written by doc/plots.py from {run}"})
    plt.close(figure)


def folder(spec, bench, corner):
    path = spec / bench / corner
    if not path.is_dir():
        raise MeasureError(f"no run folder {path}")
    return path


# ------------------------------------------------------------------------------
# Residue transfer
# ------------------------------------------------------------------------------
def residue_transfer(spec, out, run):
    figure, (transfer, error) = plt.subplots(1, 2, figsize=SIZE)
    ideal_in = [x / 1000 for x in range(-500, 501)]
    ideal_out = [ideal_residue(v, sum(v > t for t in thresholds(VREF)), VREF) for v in ideal_in]
    transfer.plot(ideal_in, ideal_out, color="lightgray", label="ideal")
    for corner, (vdd, colour) in CORNERS.items():
        columns = read_wrdata(folder(spec, "staircase", corner) / "staircase.txt")
        figures = staircase_figures(columns, vdd, VREF)
        points = levels(VREF)
        residues = [ideal_residue(v, sum(v > t for t in thresholds(VREF)), VREF) + e / 1e3
                    for v, e in zip(points, figures["point_errors_mv"])]
        transfer.plot(points, residues, "o", markersize=3, color=colour, label=corner)
        error.plot(points, figures["point_errors_mv"], "o-", markersize=3, color=colour, label=corner)
    transfer.set_xlabel("differential input (V)")
    transfer.set_ylabel("residue (V)")
    transfer.legend(fontsize=7)
    error.axhline(2, color="red", linewidth=0.8)
    error.axhline(-2, color="red", linewidth=0.8)
    error.set_xlabel("differential input (V)")
    error.set_ylabel("residue error (mV)")
    error.set_ylim(-2.5, 2.5)
    save(figure, out / "residue_transfer.png", run)


# ------------------------------------------------------------------------------
# One amplification phase
# ------------------------------------------------------------------------------
def settling(spec, out, run):
    vdd = CORNERS["tt"][0]
    columns = read_wrdata(folder(spec, "staircase", "tt") / "staircase.txt")
    time = column(columns, "time")
    half = vdd / 2
    ready = crossings(time, column(columns, "v(ready)"), half, "rise")[0]
    p1e_falls = [t for t in crossings(time, column(columns, "v(x1.xcore.p1e)"), half, "fall") if t > ready]
    p2e_falls = crossings(time, column(columns, "v(x1.xcore.p2e)"), half, "fall")
    residue = difference(columns, "v(resp)", "v(resn)")
    stimulus = difference(columns, "v(inps)", "v(inns)")
    decisions = [column(columns, f"v(x1.d{k})") for k in range(1, 9)]

    # the last point, 0.4475 V in and code 8, so -0.21 V of residue
    sampled = p1e_falls[15]
    end = [t for t in p2e_falls if t > sampled][0]
    start = end - 50e-9
    count = sum(sample(time, wave, end) > half for wave in decisions)
    final = ideal_residue(sample(time, stimulus, sampled), count, VREF)
    window = [(t, v) for t, v in zip(time, residue) if start <= t <= end]

    # time constant from the error's decay against the value at the end of P2
    settled = sample(time, residue, end)
    early, late = start + 15e-9, start + 30e-9
    tau = (late - early) / math.log(abs(sample(time, residue, early) - settled)
                                    / abs(sample(time, residue, late) - settled))
    print(f"settling time constant at tt: {tau * 1e9:.2f} ns")

    figure, (wave, error) = plt.subplots(1, 2, figsize=SIZE)
    wave.plot([(t - start) * 1e9 for t, _ in window], [v for _, v in window])
    wave.axhline(final, color="lightgray")
    wave.set_xlabel("time in the phase (ns)")
    wave.set_ylabel("residue (V)")
    error.semilogy([(t - start) * 1e9 for t, _ in window], [max(abs(v - final), 1e-6) * 1e3 for _, v in window])
    error.axhline(2, color="red", linewidth=0.8)
    error.set_xlabel("time in the phase (ns)")
    error.set_ylabel("|residue - 4(Vin - Vdac)| (mV)")
    error.set_title(f"time constant {tau * 1e9:.1f} ns", fontsize=8)
    save(figure, out / "settling.png", run)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def wakeup(spec, out, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (vdd, colour) in CORNERS.items():
        columns = read_wrdata(folder(spec, "wakeup", corner) / "wakeup.txt")
        time = column(columns, "time")
        falls = crossings(time, column(columns, "v(pds)"), vdd / 2, "fall")
        for fall, style, when in zip(falls, ("o-", "s--"), ("mid-P1", "before an edge")):
            settled, ready_edge, errors = wake(time, columns, fall, vdd, VREF)
            shown = [min(e * 1e3, 1e3) for e in errors]
            axis.semilogy(range(1, len(errors) + 1), shown, style, markersize=3, color=colour,
                          label=f"{corner}, PD {when}, READY at edge {ready_edge}")
    axis.axhline(2, color="red", linewidth=0.8)
    axis.set_xlabel("CLK rising edge after PD falls")
    axis.set_ylabel("residue error (mV)")
    axis.legend(fontsize=7)
    save(figure, out / "wakeup.png", run)


# ------------------------------------------------------------------------------
# Thresholds over the mismatch seeds
# ------------------------------------------------------------------------------
def threshold_spread(spec, out, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for offset, (corner, (_, colour)) in zip((-0.2, 0.0, 0.2), CORNERS.items()):
        runs = sorted((spec / "thresholds").glob(f"{corner}_sample_*/run.log"))
        if len(runs) != 30:
            raise MeasureError(f"{len(runs)} threshold samples at {corner}, 30 expected")
        for index, log in enumerate(runs):
            errors = [error * 1e3 for error in trip_errors(log.read_text())]
            axis.plot([k + offset for k in range(1, 9)], errors, ".", color=colour,
                      label=corner if index == 0 else None)
    axis.axhline(25, color="red", linewidth=0.8)
    axis.axhline(-25, color="red", linewidth=0.8)
    axis.set_xlabel("comparator")
    axis.set_ylabel("trip error (mV)")
    axis.legend(fontsize=7)
    save(figure, out / "thresholds.png", run)


# ------------------------------------------------------------------------------
# Model spectrum
# ------------------------------------------------------------------------------
def read_codes(path):
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# cycles "):
        raise MeasureError(f"{path}: no cycles line")
    return int(lines[0].split()[2]), np.array([int(line) for line in lines[1:]], dtype=float)


def spectrum(spec, out, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (_, colour) in CORNERS.items():
        cycles, codes = read_codes(folder(spec, "model", corner) / "model_codes.txt")
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        power_db = 10 * np.log10(np.maximum(power / power[cycles], 1e-20))
        frequency = np.arange(len(power)) * 10.0 / len(codes)
        axis.plot(frequency, power_db, linewidth=0.5, color=colour,
                  label=f"{corner}, SNDR {sndr_db(codes, cycles):.1f} dB")
    axis.set_xlabel("frequency (MHz), 10 MS/s")
    axis.set_ylabel("power relative to the signal (dB)")
    axis.set_ylim(-140, 5)
    axis.legend(fontsize=7)
    save(figure, out / "spectrum.png", run)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="name of the run, printed on each plot")
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/mountfold/spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    residue_transfer(arguments.spec, arguments.out, arguments.run)
    settling(arguments.spec, arguments.out, arguments.run)
    wakeup(arguments.spec, arguments.out, arguments.run)
    threshold_spread(arguments.spec, arguments.out, arguments.run)
    spectrum(arguments.spec, arguments.out, arguments.run)


if __name__ == "__main__":
    main()
