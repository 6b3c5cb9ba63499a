"""Known-answer tests of the charge-current noise measurement."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError  # noqa: E402
from noise_measure import COLUMNS, Q, kappa, measure  # noqa: E402

FREQUENCY = np.logspace(0, 6, 121)
ICH = 50e-9


def spectrum(kappa_value, corner):
    """White noise of kappa_value times shot noise, with 1/f noise equal to it at corner."""
    white = kappa_value * 2 * Q * ICH
    return white * (1 + corner / FREQUENCY)


def write(path, density, ich=ICH):
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack([FREQUENCY, density, np.full_like(FREQUENCY, ich)]), fmt="%.12e")


def test_white_level_and_corner_have_their_size():
    value, corner = kappa(FREQUENCY, spectrum(0.25, 100.0), ICH)
    # the 1/f tail adds corner/f, from 1 % at 10 kHz to 10 % at 1 kHz
    assert value == pytest.approx(0.25 * (1 + np.mean(100.0 / FREQUENCY[(FREQUENCY >= 1e3) & (FREQUENCY <= 1e4)])),
                                  rel=1e-6)
    assert corner == pytest.approx(100.0, rel=0.15)
    value, _ = kappa(FREQUENCY, spectrum(0.25, 0.001), 2 * ICH)
    assert value == pytest.approx(0.125, rel=1e-3)


def test_worst_side_is_taken_in_either_order(tmp_path):
    write(tmp_path / "noise_sink.txt", spectrum(0.18, 300.0))
    write(tmp_path / "noise_source.txt", spectrum(0.24, 30.0))
    for sides in (["sink", "source"], ["source", "sink"]):
        figures = dict(measure(str(tmp_path), sides))
        assert figures["kappa"] == pytest.approx(figures["kappa_source"])
        assert figures["kappa_source"] > figures["kappa_sink"]
        assert figures["flicker_corner_hz"] == pytest.approx(figures["flicker_corner_sink_hz"])


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure(str(tmp_path), ["sink"])
    (tmp_path / "noise_sink.txt").write_text("frequency density ich\n1 2e-26 x\n2 3e-26 5e-8\n")
    with pytest.raises(MeasureError, match="unparsed"):
        measure(str(tmp_path), ["sink"])
    write(tmp_path / "noise_sink.txt", spectrum(0.25, 100.0), ich=0.0)
    with pytest.raises(MeasureError, match="no charge current"):
        measure(str(tmp_path), ["sink"])
    with pytest.raises(MeasureError, match="fewer than two points"):
        kappa(np.array([1.0, 10.0, 100.0]), np.ones(3), ICH)
