"""Edge, period and three-signal measurements on ngspice wrdata tables."""

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.size == 0 or data.shape[0] < 2:
        raise MeasureError(f"{path}: no data rows")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        columns[name] = data[:, header.index(name)]
    time = columns[names[0]]
    # breakpoints can repeat a time point, but time must never run back
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, threshold, rising):
    """Interpolated times at which value crosses threshold in one direction."""
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, when):
    return np.interp(when, time, value)


def mean_over(time, value, start, stop):
    """Time average of value from start to stop, trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"average window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([level_at(time, value, start)], value[inside], [level_at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def edges_inside(times, starts, stops):
    """How many of times fall strictly inside any [start, stop] interval."""
    count = 0
    for when in times:
        hit = np.nonzero((starts < when) & (when < stops))[0]
        count += int(hit.size > 0)
    return count


def settle_time(time, value, fraction=0.99):
    """First time after which value stays above fraction of its final value."""
    final = value[-1]
    if final <= 0:
        raise MeasureError("a supply or bias never came up")
    if value[0] >= fraction * final:
        return float(time[0])
    return float(crossings(time, value, fraction * final, rising=True)[-1])


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def report(figures):
    for name, number in figures:
        print(f"{name} = {number:.6g}")


def main(measure):
    """Run a measurement, print its figures and exit non-zero on any failure."""
    try:
        report(measure())
    except MeasureError as error:
        print(f"error: {error}")
        sys.exit(1)
