#!/usr/bin/env python3
"""Our own measurement of the SG13G2 latch-up tie distance (LU.b) and the wide-metal spacing rules."""

import math
import os
import sys

import klayout.db as db

GDS_MAGIC = b"\x00\x06\x00\x02"

# Kit layers (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
CIRCLE_POINTS = 256

# Rule, layer, width to exceed, space, parallel run to exceed (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 0.22, 1.0), ("M1.f", "Metal1", 10.0, 0.6, 10.0)]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 0.24, 1.0),
        (f"M{number}.f", f"Metal{number}", 10.0, 0.6, 10.0),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise RuleError(f"{path}: unreadable ({error})")
    if head != GDS_MAGIC:
        raise RuleError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"{path}: unreadable GDS ({error})")
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    return layout, tops


def shapes(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def lu_b(layout, top):
    """N+ areas outside NWell, or the parts of them, farther than TIE_REACH from every substrate tie."""
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)
    digisub = shapes(layout, top, DIGISUB)

    # PWell, N+ Activ and pSD ties as the kit derives them
    digisub_gap = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = db.Region(top.bbox()) - shapes(layout, top, PWELL_BLOCK) - nwell - digisub_gap
    nactive = activ - (psd + shapes(layout, top, NSD_BLOCK))
    ties = (activ & psd) & pwell
    nfet = nactive & pwell

    # Dilate the ties by a polygon inscribed in the reach circle, so the reach is Euclidean and
    # errs short by at most radius * (1 - cos(pi / CIRCLE_POINTS)), 1.5 nm at 20 um.
    radius = to_dbu(layout, TIE_REACH)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    far = (nfet - reach).merged()
    return [polygon.bbox().center() for polygon in far.each()], nfet.count(), ties.count()


def run_on_wide(pair, wide_edges, run):
    """True where the part of either edge on a wide line's boundary faces the other edge over more than run."""
    for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
        direction = other.d()
        length = math.hypot(direction.x, direction.y)
        if length == 0:
            continue
        for part in (db.Edges([own]) & wide_edges).each():
            ends = [((point.x - other.p1.x) * direction.x + (point.y - other.p1.y) * direction.y) / length
                    for point in (part.p1, part.p2)]
            if min(max(ends), length) - max(min(ends), 0.0) > run:
                return True
    return False


def wide_spacing(layout, top):
    """Edge pairs closer than the wide-line space, as (rule, location, distance in um)."""
    ind = shapes(layout, top, IND)
    found = []
    for rule, name, width, space, run in WIDE_RULES:
        metal = shapes(layout, top, METALS[name])
        if metal.is_empty():
            continue

        # An opening by half the width keeps the wide part and drops lines of exactly that width
        source = metal - ind if name == "TopMetal2" else metal
        half = to_dbu(layout, width / 2)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_edges = wide.edges()

        # A separation check of the metal against its own wide part misses two wide lines facing each
        # other, because their coincident edges shield. We run the space check on the whole layer and
        # keep the pairs that face a wide edge over the run.
        run_dbu = to_dbu(layout, run)
        pairs = metal.space_check(to_dbu(layout, space), False, db.Region.Euclidian, None, run_dbu + 1, None)
        for pair in pairs.each():
            if run_on_wide(pair, wide_edges, run_dbu):
                found.append((rule, pair.bbox().center(), pair.distance() * layout.dbu))
    return found


def main(paths):
    if not paths:
        raise RuleError("no GDS given")

    lu_total = 0
    spacing_total = 0
    for path in paths:
        layout, tops = load(path)
        label = os.path.splitext(os.path.basename(path))[0]
        for top in tops:
            name = label if len(tops) == 1 else f"{label}/{top.name}"
            far, nfet_count, tie_count = lu_b(layout, top)
            for point in far:
                print(f"{name}: LU.b N+ area at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um "
                      f"lies beyond {TIE_REACH:g} um of a substrate tie")
            pairs = wide_spacing(layout, top)
            for rule, point, distance in pairs:
                print(f"{name}: {rule} space {distance:.3f} um at "
                      f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um")
            print(f"{name}: {nfet_count} N+ areas, {tie_count} substrate ties, "
                  f"{len(far)} LU.b and {len(pairs)} wide-spacing violations")
            lu_total += len(far)
            spacing_total += len(pairs)

    print(f"lu_b_violations = {lu_total}")
    print(f"wide_spacing_violations = {spacing_total}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
