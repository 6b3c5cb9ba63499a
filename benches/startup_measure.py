"""Start-up time of the oscillator, in steady periods, for each power-up case and for a wake."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, main, read_table, run_dir, settle_time  # noqa: E402

COLUMNS = ["time", "osc", "avdd", "dvdd", "iref"]
TOLERANCE = 0.01


def startup_periods(path, wake=False):
    """Periods from the last supply or bias, or from the fall of pd in a wake, until the end of the
    first period within 1% of steady."""
    wave = read_table(path, COLUMNS + ["pd"] if wake else COLUMNS)
    time = wave["time"]
    powered = max(settle_time(time, wave[name]) for name in ("avdd", "dvdd", "iref"))
    threshold = wave["dvdd"][-1] / 2
    if wake:
        falls = crossings(time, wave["pd"], threshold, rising=False)
        if falls.size == 0:
            raise MeasureError(f"{os.path.basename(path)}: pd never fell")
        powered = max(powered, float(falls[-1]))

    rise = crossings(time, wave["osc"], threshold, rising=True)
    rise = rise[rise > powered]
    if rise.size < 6:
        raise MeasureError(f"{os.path.basename(path)}: only {rise.size} osc rising edges after power-up")
    length = np.diff(rise)
    steady = float(np.mean(length[-2:]))
    if abs(length[-1] - length[-2]) > TOLERANCE / 4 * steady:
        raise MeasureError(f"{os.path.basename(path)}: the last periods differ, so the run is too short")

    # the first edge after power-up also counts as the end of a period
    ends = np.concatenate(([rise[0]], rise[1:]))
    starts = np.concatenate(([powered], rise[:-1]))
    good = np.nonzero(np.abs((ends - starts) - steady) <= TOLERANCE * steady)[0]
    first = int(good[0])
    return (ends[first] - powered) / steady


def figures(folder, cases, wake):
    """periods for every case, the wake included, and wake_periods for the wake alone."""
    found = []
    for case in cases:
        found.append(("periods", startup_periods(os.path.join(folder, f"startup_{case}.txt"))))
    if wake:
        periods = startup_periods(os.path.join(folder, f"startup_{wake}.txt"), wake=True)
        found += [("periods", periods), ("wake_periods", periods)]
    return found


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="+", help="names of the power-up cases, one table each")
    parser.add_argument("--wake", help="name of the wake case, whose table has a pd column")
    arguments = parser.parse_args()
    main(lambda: figures(run_dir(), arguments.cases, arguments.wake))
