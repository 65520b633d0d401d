# ==============================================================================
# measure.py  waveform reading and measurements for the bench scripts
# ==============================================================================

import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """A measurement that can't be made from its input."""


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: repeated column name")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def column(columns, name):
    """One column by its ngspice name, case-insensitive."""
    for key, values in columns.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name}")


def difference(columns, positive, negative):
    """Differential waveform of two columns."""
    return [p - n for p, n in zip(column(columns, positive), column(columns, negative))]


def environment(name):
    """A corner value that signoff sets, as a float."""
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} = {value!r} is not a number") from None


def run_post(bench, measure_folder):
    """Run a post script's measurement on the run folder and print its figures.

    measure_folder takes the folder and returns a dict of figures. Any
    MeasureError ends the script with a non-zero status, so the row fails.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure_folder(folder)
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------
def crossings(time, values, level, edge):
    """Times at which values cross level, rising or falling, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if edge == "rise" and before < level <= after or edge == "fall" and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def sample(time, values, at):
    """Linear interpolation of values at one instant inside the record."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (at - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def average(time, values, start, stop):
    """Time average of values between start and stop (trapezoidal)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    points = [(start, sample(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, sample(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)


def dft_amplitude(time, values, frequency, start, stop):
    """Amplitude of the component at frequency over a whole number of periods.

    The record is resampled on 64 points a period, so uneven ngspice steps
    don't weight the sum.
    """
    periods = (stop - start) * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"the window holds {periods:.4g} periods, not a whole number")
    count = 64 * round(periods)
    step = (stop - start) / count
    real = imaginary = 0.0
    for index in range(count):
        at = start + (index + 0.5) * step
        value = sample(time, values, at)
        phase = 2 * math.pi * frequency * (at - start)
        real += value * math.cos(phase)
        imaginary += value * math.sin(phase)
    return 2 * math.hypot(real, imaginary) / count


def dft_samples(values, cycles):
    """Amplitude of the tone that makes exactly `cycles` periods over the samples."""
    count = len(values)
    if count < 2 or not 0 < cycles < count / 2 or cycles != int(cycles):
        raise MeasureError(f"{cycles} periods can't be resolved in {count} samples")
    real = sum(value * math.cos(2 * math.pi * cycles * index / count) for index, value in enumerate(values))
    imaginary = sum(value * math.sin(2 * math.pi * cycles * index / count) for index, value in enumerate(values))
    return 2 * math.hypot(real, imaginary) / count
