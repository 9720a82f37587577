"""Waveforms that a bench wrote with wrdata, and the measures taken on them."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, scale, strictly_rising=False):
    """Header words in lower case and rows of a wrdata file whose first column is the given scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().strip().split("\n")
    header = [word.lower() for word in lines[0].split()]
    if len(lines) < 3 or not header or header[0] != scale:
        raise MeasureError(f"{path} has no header line starting with '{scale}'")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not have the {len(header)} columns of the header")
    steps = np.diff(rows[:, 0])
    if not np.all(np.isfinite(rows)) or np.any(steps <= 0 if strictly_rising else steps < 0):
        raise MeasureError(f"{path}: values that are not finite, or {scale} running backwards")
    return header, rows


def load(path, names, strictly_rising=False):
    """The named vectors of a wrdata file written with wr_vecnames and wr_singlescale."""
    header, rows = read_table(path, "time", strictly_rising)
    columns = {name: rows[:, index] for index, name in enumerate(header)}
    found = {"time": columns["time"]}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path} has no vector {name}")
        found[name] = columns[name.lower()]
    return found


def in_file(name):
    """A file in the run folder of the bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def _span(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")


def sample(time, value, start, stop, points):
    """Uniform samples over [start, stop), linearly interpolated."""
    _span(time, start, stop)
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def mean(time, value, start, stop):
    """Time average over the window, by the trapezoid rule on the simulator's own points."""
    _span(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def tone(time, value, frequency, start, periods, points_per_period=400):
    """Peak amplitude and phase (rad) of one frequency over a whole number of its periods."""
    if frequency <= 0 or periods < 1:
        raise MeasureError("a tone needs a positive frequency and at least one period")
    stop = start + periods / frequency
    points = int(periods * points_per_period)
    v = sample(time, value, start, stop, points)
    phase = 2 * math.pi * frequency * (start + (stop - start) * np.arange(points) / points)
    real, imaginary = 2 * np.mean(v * np.cos(phase)), 2 * np.mean(v * np.sin(phase))
    return math.hypot(real, imaginary), math.atan2(-imaginary, real)


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses a level, rising or falling, by linear interpolation."""
    above = value > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def last_exit(time, value, final, band, before):
    """The last time before 'before' at which the waveform was outside final +- band, or time[0] if never."""
    inside = time <= before
    outside = np.abs(value[inside] - final) > band
    if not outside.any():
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    return float(time[inside][min(last + 1, inside.sum() - 1)])


def report(figures):
    """Print figures as 'name = number', the form that signoff reads."""
    for name, number in figures.items():
        if number is None or not math.isfinite(number):
            raise MeasureError(f"{name} has no finite value")
        print(f"{name} = {number:.6g}")


def main(measure):
    """Run a measure on the bench's files, and exit non-zero with the reason where it cannot be taken."""
    try:
        report(measure())
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        sys.exit(1)
