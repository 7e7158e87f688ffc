#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout_rules.py   substrate tie distance and wide-metal spacing
# -----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# =============================================================================
# Layers and rules
# =============================================================================

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0

# The 0.6 um clause is M1.f and Mn.f in the kit's rule table, so it is checked
# on Metal1 to Metal5 only. TopMetal1 and TopMetal2 have plain spaces of
# 1.64 um and 2 um, which a 0.6 um bound could never catch.
SPACING_RULES = [
    # rule      layer        wider than  run above  space
    ("M1.e",   "Metal1",     0.30,       1.0,       0.22),
    ("Mn.e",   "Metal2",     0.39,       1.0,       0.24),
    ("Mn.e",   "Metal3",     0.39,       1.0,       0.24),
    ("Mn.e",   "Metal4",     0.39,       1.0,       0.24),
    ("Mn.e",   "Metal5",     0.39,       1.0,       0.24),
    ("M1.f",   "Metal1",     10.0,       10.0,      0.60),
    ("Mn.f",   "Metal2",     10.0,       10.0,      0.60),
    ("Mn.f",   "Metal3",     10.0,       10.0,      0.60),
    ("Mn.f",   "Metal4",     10.0,       10.0,      0.60),
    ("Mn.f",   "Metal5",     10.0,       10.0,      0.60),
    ("TM2.bR", "TopMetal2",  5.0,        50.0,      5.00),
]

# Neighbours are counted as pairs out to twice the rule's space, so that a
# layout whose wide lines all pass still shows that they were found.
PAIR_WINDOW = 2.0

# A disc is drawn as a polygon with its corners on the circle, which lies
# inside the true disc, so distances read high by at most 1/cos(pi/N) - 1. A
# coarse disc brackets the worst distance, and the fine one, 1.5 nm high at
# 20 um, takes it the rest of the way.
COARSE_CORNERS = 32
FINE_CORNERS   = 256


# =============================================================================
# Layout input
# =============================================================================

def load(path, top_name):
    if not Path(path).is_file():
        raise ValueError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout ({error})") from None

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise ValueError(f"{path}: no cell named {top_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise ValueError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise ValueError(f"{path}: several top cells ({names}), name one")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def place(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


# =============================================================================
# LU.b: N+ Activ in PWell within 20 um of a substrate tie
# =============================================================================

# The kit's deck passes an area that any part of a 20 um reach touches. Here
# every part of the area must lie within the reach, and a tie counts only with
# a contact on it.

def disc(radius, corners):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / corners)),
                       round(radius * math.sin(2 * math.pi * k / corners)))
              for k in range(corners)]
    return db.Polygon(points)


def reach(pieces, radius, corners):
    return pieces.minkowski_sum(disc(radius, corners)).merged()


def smallest_reach(nplus, pieces, low, high, corners):
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(pieces, middle, corners)).is_empty():
            high = middle
        else:
            low = middle
    return high


def tie_distance(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    outside_pwell = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    contacts = flat(layout, top, CONT)

    # derived layers of the SG13G2 Layout Rules, 4.2 Special Layer Configuration
    nplus = (activ - psd - flat(layout, top, NSD_BLOCK) - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged().interacting(contacts)

    areas = nplus.count()
    if areas == 0:
        return 0.0, 0, []
    if ties.is_empty():
        return math.inf, areas, [area.bbox() for area in nplus.each()]

    # Ties are cut into convex pieces and kept apart, since a Minkowski sum of
    # merged rings with holes takes several times as long.
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    limit = reach(pieces, round(LU_B_UM / dbu), FINE_CORNERS)
    failing = [area.bbox() for area in nplus.not_inside(limit).each()]

    # worst distance by bisection, to one grid step
    extent = nplus.bbox() + ties.bbox()
    coarse = smallest_reach(nplus, pieces, 0, extent.width() + extent.height(), COARSE_CORNERS)
    low = max(0, math.floor(coarse * math.cos(math.pi / COARSE_CORNERS)) - 2)
    return smallest_reach(nplus, pieces, low, coarse, FINE_CORNERS) * dbu, areas, failing


# =============================================================================
# Wide-metal spacing
# =============================================================================

def wide_spacing(layout, top):
    dbu = layout.dbu
    pairs = 0
    violations = []
    metals = {name: flat(layout, top, layer) for name, layer in METALS.items()}

    for rule, name, width, run, space in SPACING_RULES:
        metal = metals[name]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        # Shielding is off, because an edge that lies on both inputs shields a
        # wide line from a wide neighbour and the pair goes unseen. A shape
        # between the two can then be seen through, which the minimum widths
        # and spaces allow only beyond 0.52 um.
        window = metal.separation_check(wide, round(PAIR_WINDOW * space / dbu), False, db.Region.Euclidian,
                                        None, None, None, False)
        pairs += window.polygons(1).merged().count()

        close = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                       None, round(run / dbu) + 1, None, False)
        for cluster in close.polygons(1).merged().each():
            box = cluster.bbox()
            gap = min(pair.distance() for pair in close.each() if box.contains(pair.bbox().center()))
            violations.append(f"{rule} {name} at {place(box, dbu)}: {gap * dbu:.3f} um, "
                              f"at least {space:.2f} um beside a line wider than {width:g} um")
    return pairs, violations


# =============================================================================
# Report
# =============================================================================

def main(argv):
    parser = argparse.ArgumentParser(description="Substrate tie distance and wide-metal spacing of a layout.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--check", action="store_true",
                        help="exit with 2 on any violation, or when no N+ area or wide-line pair was measured")
    arguments = parser.parse_args(argv[1:])

    try:
        layout, top = load(arguments.gds, arguments.top)
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    worst, areas, far = tie_distance(layout, top)
    pairs, violations = wide_spacing(layout, top)

    for box in far:
        print(f"LU.b N+ Activ at {place(box, layout.dbu)}: more than {LU_B_UM:g} um from a substrate tie")
    for line in violations:
        print(line)
    print(f"lub_worst_um = {worst:.3f}")
    print(f"lub_areas = {areas}")
    print(f"lub_violations = {len(far)}")
    print(f"spacing_violations = {len(violations)}")
    print(f"wide_pairs = {pairs}")

    if arguments.check:
        if far or violations:
            print("Error: the layout breaks LU.b or a wide-metal spacing rule", file=sys.stderr)
            return 2
        if areas == 0 or pairs == 0:
            print("Error: nothing to measure, no N+ area or no wide-line pair", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
