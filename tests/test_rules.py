"""Known-answer tests of the LU.b and wide-spacing measurement in layout/rules.py."""

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "rules.py")

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def draw(path, boxes):
    """Write a GDS with one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *map(str, paths)], capture_output=True, text=True, timeout=120)


def figures(*paths):
    result = run(*paths)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    assert set(found) == {"lu_b_violations", "wide_spacing_violations"}, result.stdout
    return int(found["lu_b_violations"]), int(found["wide_spacing_violations"])


def pair(layer, width, space, run_length, length=None, y=0.0):
    """Two parallel horizontal lines of one width, space apart, the upper one shifted to face the lower over run_length."""
    length = length or run_length
    shift = length - run_length
    return [(layer, 0, y, length, y + width),
            (layer, shift, y + width + space, shift + length, y + 2 * width + space)]


# LU.b

def nplus(x=0.0, y=0.0):
    return (ACTIV, x, y, x + 0.5, y + 0.5)


def tie(x, y=0.0):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


@pytest.mark.parametrize("gap, expected", [(19, 0), (21, 1)])
def test_tie_distance(tmp_path, gap, expected):
    gds = draw(tmp_path / "tie.gds", [nplus()] + tie(0.5 + gap))
    assert figures(gds) == (expected, 0)


@pytest.mark.parametrize("offset, expected", [(13.8, 0), (14.5, 1)])
def test_tie_distance_is_euclidean(tmp_path, offset, expected):
    # The far corner of the N+ area lies 19.5 um or 20.5 um from the tie, its near corner 19.8 um at most
    gds = draw(tmp_path / "diagonal.gds", [nplus()] + tie(offset, offset))
    assert figures(gds) == (expected, 0)


def test_every_part_of_a_long_area_needs_a_tie(tmp_path):
    gds = draw(tmp_path / "strip.gds", [(ACTIV, 0, 0, 40, 1)] + tie(-3))
    assert figures(gds) == (1, 0)


def test_area_inside_nwell_needs_no_tie(tmp_path):
    gds = draw(tmp_path / "nwell.gds", [nplus(), (NWELL, -1, -1, 2, 2)] + tie(22))
    assert figures(gds) == (0, 0)


def test_pplus_inside_nwell_is_no_tie(tmp_path):
    gds = draw(tmp_path / "ntie.gds", [nplus(), (NWELL, 10, -2, 14, 3)] + tie(11))
    assert figures(gds) == (1, 0)


def test_blocked_nsd_needs_no_tie(tmp_path):
    gds = draw(tmp_path / "block.gds", [nplus(), (NSD_BLOCK, -1, -1, 2, 2)] + tie(22))
    assert figures(gds) == (0, 0)


def test_pplus_area_needs_no_tie(tmp_path):
    gds = draw(tmp_path / "pplus.gds", tie(0) + tie(40))
    assert figures(gds) == (0, 0)


# Wide-metal spacing

@pytest.mark.parametrize("space, run_length, expected", [(0.21, 1.1, 1), (0.21, 0.9, 0), (0.23, 1.1, 0), (0.23, 0.9, 0)])
def test_metal1_wide(tmp_path, space, run_length, expected):
    gds = draw(tmp_path / "m1.gds", pair(METAL[1], 0.35, space, run_length))
    assert figures(gds) == (0, expected)


def test_metal1_narrow(tmp_path):
    gds = draw(tmp_path / "m1n.gds", pair(METAL[1], 0.25, 0.21, 1.1))
    assert figures(gds) == (0, 0)


def test_metal1_narrow_pair_beside_a_wide_line(tmp_path):
    boxes = pair(METAL[1], 0.25, 0.21, 1.1) + [(METAL[1], 0, 3, 1.1, 3.35)]
    assert figures(draw(tmp_path / "m1w.gds", boxes)) == (0, 0)


def test_metal1_wide_beside_narrow(tmp_path):
    boxes = [(METAL[1], 0, 0, 1.1, 0.35), (METAL[1], 0, 0.56, 1.1, 0.81)]
    assert figures(draw(tmp_path / "m1m.gds", boxes)) == (0, 1)


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("width, space, run_length, expected",
                         [(0.45, 0.23, 1.1, 1), (0.45, 0.25, 1.1, 0), (0.35, 0.23, 1.1, 0), (0.45, 0.23, 0.9, 0)])
def test_upper_metal_wide(tmp_path, number, width, space, run_length, expected):
    gds = draw(tmp_path / "mn.gds", pair(METAL[number], width, space, run_length, length=3))
    assert figures(gds) == (0, expected)


@pytest.mark.parametrize("number", [1, 3])
@pytest.mark.parametrize("width, space, run_length, expected",
                         [(10.5, 0.59, 10.5, 1), (10.5, 0.61, 10.5, 0), (9.5, 0.59, 10.5, 0), (10.5, 0.59, 9.5, 0)])
def test_very_wide(tmp_path, number, width, space, run_length, expected):
    gds = draw(tmp_path / "wide.gds", pair(METAL[number], width, space, run_length, length=20))
    assert figures(gds) == (0, expected)


@pytest.mark.parametrize("width, space, run_length, expected",
                         [(5.5, 4.9, 55, 1), (5.5, 5.1, 55, 0), (4.5, 4.9, 55, 0), (5.5, 4.9, 45, 0)])
def test_topmetal2(tmp_path, width, space, run_length, expected):
    gds = draw(tmp_path / "tm2.gds", pair(TOPMETAL2, width, space, run_length, length=60))
    assert figures(gds) == (0, expected)


def test_topmetal2_inductor_is_no_wide_line(tmp_path):
    boxes = pair(TOPMETAL2, 5.5, 4.9, 55) + [(IND, -1, -1, 56, 17)]
    assert figures(draw(tmp_path / "ind.gds", boxes)) == (0, 0)


def test_line_between_shields(tmp_path):
    # Two very wide lines 0.59 um apart, with a narrow line between them 0.225 um from each
    boxes = [(METAL[1], 0, 0, 11, 11), (METAL[1], 0, 11.225, 11, 11.365), (METAL[1], 0, 11.59, 11, 22.59)]
    assert figures(draw(tmp_path / "shield.gds", boxes)) == (0, 2)


def test_counts_add_over_files(tmp_path):
    first = draw(tmp_path / "first.gds", pair(METAL[1], 0.35, 0.21, 1.1) + pair(METAL[2], 0.45, 0.23, 1.5, y=5))
    second = draw(tmp_path / "second.gds", [nplus()] + tie(22))
    assert figures(first, second) == (1, 2)


# Inputs that must fail

def check_fails(*paths):
    result = run(*paths)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert "violations =" not in result.stdout


def test_missing_file(tmp_path):
    good = draw(tmp_path / "good.gds", [nplus()] + tie(5))
    check_fails(good, tmp_path / "absent.gds")


def test_text_named_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n" * 20)
    check_fails(path)


def test_truncated_gds(tmp_path):
    good = draw(tmp_path / "good.gds", pair(METAL[1], 0.35, 0.21, 1.1))
    path = tmp_path / "cut.gds"
    path.write_bytes(open(good, "rb").read()[:60])
    check_fails(path)


def test_oasis_named_gds(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP").shapes(layout.layer(*METAL[1])).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "oasis.gds"
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(path), options)
    check_fails(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    check_fails(path)


def test_no_top_cell(tmp_path):
    path = tmp_path / "bare.gds"
    db.Layout().write(str(path))
    check_fails(path)


def test_no_arguments():
    check_fails()
