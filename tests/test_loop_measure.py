"""Known-answer tests of the loop-gain margin measurement."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from loop_measure import COLUMNS, margin, measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(-2, 8, 201)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact(gain, first, second):
    """Crossover and margin of two_pole, solved on a fine grid."""
    fine = np.logspace(-2, 8, 2_000_001)
    loop = two_pole(gain, first, second, fine)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return fine[k], 180 + np.degrees(np.angle(loop[k]))


def write(path, loop):
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack([FREQUENCY, loop.real, loop.imag]), fmt="%.12e")


def test_two_pole_loop_gives_its_crossover_and_margin():
    crossover, phase_margin, dc_db = margin(FREQUENCY, two_pole(1e4, 1.0, 20e3))
    expected_crossover, expected_margin = exact(1e4, 1.0, 20e3)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)
    assert phase_margin == pytest.approx(expected_margin, abs=0.5)
    assert dc_db == pytest.approx(80.0, abs=0.01)
    # a second pole nearer the crossover costs margin
    _, tighter, _ = margin(FREQUENCY, two_pole(1e4, 1.0, 5e3))
    assert tighter < phase_margin - 10


def test_loop_below_0_db_has_no_crossover():
    crossover, phase_margin, dc_db = margin(FREQUENCY, two_pole(0.003, 1e5, 1e6))
    assert crossover is None and phase_margin is None
    assert dc_db == pytest.approx(20 * np.log10(0.003), abs=0.01)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="negative feedback"):
        margin(FREQUENCY, -two_pole(1e4, 1.0, 20e3))


def test_lowest_margin_is_taken_in_either_order(tmp_path):
    write(tmp_path / "loop_a.txt", two_pole(1e4, 1.0, 20e3))
    write(tmp_path / "loop_b.txt", two_pole(1e4, 1.0, 5e3))
    write(tmp_path / "loop_c.txt", two_pole(0.003, 1e5, 1e6))
    low = margin(FREQUENCY, two_pole(1e4, 1.0, 5e3))[1]
    for names in (["a", "b", "c"], ["c", "b", "a"]):
        figures = dict(measure(str(tmp_path), names))
        assert figures["phase_margin_deg"] == pytest.approx(low)
        assert "phase_margin_c_deg" not in figures


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure(str(tmp_path), ["a"])
    (tmp_path / "loop_a.txt").write_text("frequency loop_re loop_im\n1 2 x\n2 3 4\n")
    with pytest.raises(MeasureError, match="unparsed"):
        measure(str(tmp_path), ["a"])
    write(tmp_path / "loop_a.txt", two_pole(0.003, 1e5, 1e6))
    with pytest.raises(MeasureError, match="no loop has a crossover"):
        measure(str(tmp_path), ["a"])
