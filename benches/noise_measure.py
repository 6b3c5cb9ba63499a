"""Charge-current noise against shot noise from the charge_pump bench's .noise spectra."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, main, read_table, run_dir  # noqa: E402

COLUMNS = ["frequency", "density", "ich"]
Q = 1.602176634e-19
WHITE_BAND = (1e3, 10e3)


def kappa(frequency, density, ich):
    """(kappa, flicker corner in Hz) of a current-noise density in A^2/Hz at a current ich.

    kappa is the mean density between 1 and 10 kHz over the shot noise 2 q ich. The flicker corner
    is the highest frequency below 1 kHz where the density still exceeds twice that mean, or the
    lowest frequency of the spectrum where none does.
    """
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequencies do not rise")
    if ich <= 0:
        raise MeasureError("no charge current")
    band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if np.count_nonzero(band) < 2:
        raise MeasureError("fewer than two points between 1 and 10 kHz")
    white = float(np.mean(density[band]))
    above = np.nonzero((frequency < WHITE_BAND[0]) & (density > 2 * white))[0]
    corner = float(frequency[above[-1]]) if above.size else float(frequency[0])
    return white / (2 * Q * ich), corner


def measure(folder, sides):
    figures = []
    kappas, corners = [], []
    for side in sides:
        table = read_table(os.path.join(folder, f"noise_{side}.txt"), COLUMNS)
        value, corner = kappa(table["frequency"], table["density"], float(table["ich"][0]))
        figures += [(f"kappa_{side}", value), (f"flicker_corner_{side}_hz", corner)]
        kappas.append(value)
        corners.append(corner)
    figures += [("kappa", max(kappas)), ("flicker_corner_hz", max(corners))]
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sides", nargs="+", help="sides of the pump, one table noise_SIDE.txt each")
    arguments = parser.parse_args()
    main(lambda: measure(run_dir(), arguments.sides))
