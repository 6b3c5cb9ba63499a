"""Crossover and phase margin of loop gains written by the bias_loops bench."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, main, read_table, run_dir  # noqa: E402

COLUMNS = ["frequency", "loop_re", "loop_im"]


def margin(frequency, loop):
    """(crossover in Hz, phase margin in degrees, low-frequency gain in dB) of a loop gain.

    The loop gain must start above 0 dB with a phase near 0 (negative feedback) and fall through
    0 dB once. A loop that stays below 0 dB at every frequency has no crossover and returns None.
    """
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequencies do not rise")
    if np.all(gain_db < 0):
        return None, None, float(gain_db[0])
    if gain_db[0] < 0:
        raise MeasureError("loop gain rises above 0 dB only past the lowest frequency")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase is {phase[0]:.0f} deg at the lowest frequency, not negative feedback")

    below = gain_db < 0
    falls = np.nonzero(~below[:-1] & below[1:])[0]
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    if falls.size == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    if falls.size > 1 or rises.size > 0:
        raise MeasureError("loop gain crosses 0 dB more than once")
    k = falls[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    crossover = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return float(crossover), float(180 + phase_at), float(gain_db[0])


def measure(folder, names):
    figures = []
    margins = []
    for name in names:
        table = read_table(os.path.join(folder, f"loop_{name}.txt"), COLUMNS)
        loop = table["loop_re"] + 1j * table["loop_im"]
        crossover, phase_margin, dc_db = margin(table["frequency"], loop)
        figures.append((f"loop_gain_{name}_db", dc_db))
        if crossover is None:
            continue
        figures += [(f"crossover_{name}_khz", crossover / 1e3), (f"phase_margin_{name}_deg", phase_margin)]
        margins.append(phase_margin)
    if not margins:
        raise MeasureError("no loop has a crossover")
    figures.append(("phase_margin_deg", min(margins)))
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="+", help="loops, one table loop_NAME.txt each")
    arguments = parser.parse_args()
    main(lambda: measure(run_dir(), arguments.names))
