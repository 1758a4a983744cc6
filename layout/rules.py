#!/usr/bin/env python3
"""Substrate tie reach (LU.b) and the space beside wide metal, measured on a flattened GDS cell.

Usage: rules.py GDS TOPCELL
Exits 0 when both rules hold, 1 on a violation and 2 when the check cannot run.
"""

import math
import sys
import time

try:
    import klayout.db as db
except ImportError:
    print("rules.py: this Python has no klayout module (use $PYTHON_EXE)", file=sys.stderr)
    sys.exit(2)

# GDS layer and datatype of each drawing, as in the kit's layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# figure name, layer, a line is wide above this width, run above which the rule holds, least space (um)
WIDE_RULES = [
    ("metal1_wide", "Metal1", 0.3, 1.0, 0.22),
    ("metal1_wide10", "Metal1", 10.0, 10.0, 0.6),
    ("metal2_wide", "Metal2", 0.39, 1.0, 0.24),
    ("metal2_wide10", "Metal2", 10.0, 10.0, 0.6),
    ("metal3_wide", "Metal3", 0.39, 1.0, 0.24),
    ("metal3_wide10", "Metal3", 10.0, 10.0, 0.6),
    ("metal4_wide", "Metal4", 0.39, 1.0, 0.24),
    ("metal4_wide10", "Metal4", 10.0, 10.0, 0.6),
    ("metal5_wide", "Metal5", 0.39, 1.0, 0.24),
    ("metal5_wide10", "Metal5", 10.0, 10.0, 0.6),
    ("topmetal2_wide", "TopMetal2", 5.0, 50.0, 5.0),
]

# The least space beside a wide line is looked for out to this many times the rule's space.
SPACE_REACH = 4.0

# The tie grows by a polygon inscribed in the circle, so it never covers more than the true
# distance allows; with 128 sides the worst figure reads at most 0.03 percent high.
CIRCLE_SIDES = 128

BISECTION_STEP_UM = 0.005


class CheckError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise CheckError(f"{path} has no cell {top_name} (top cells: {names})")
    if top.bbox().empty():
        raise CheckError(f"cell {top_name} in {path} is empty")
    return layout, top


def flat_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(layer, datatype))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def circle(radius):
    points = []
    for side in range(CIRCLE_SIDES):
        angle = 2.0 * math.pi * side / CIRCLE_SIDES
        points.append(db.DPoint(radius * math.cos(angle), radius * math.sin(angle)))
    return db.DPolygon(points)


def grow(region, reach_um, dbu):
    # We grow a region as itself plus a stadium round each of its edges. KLayout's Minkowski
    # sum of a whole ring with a small circle gives the same area but ran 40 times slower.
    pen = circle(reach_um / dbu).to_itype(1.0)
    strokes = db.Region([pen.minkowski_sum(edge, False) for edge in region.edges().each()])
    return (region + strokes).merged()


def uncovered(n_active, ties, reach_um, dbu):
    near = ties.interacting(n_active.sized(round(reach_um / dbu)))
    return n_active - grow(near, reach_um, dbu)


def worst_distance(n_active, ties, dbu):
    # An N+ area covered at one reach stays covered at every longer one, so only the areas
    # still uncovered at the lower bound are carried on. The ties are grown afresh each time,
    # because growing an already grown ring again multiplies the edges of its rounded corners.
    low, high = 0.0, TIE_REACH_UM
    remaining = n_active

    # double until every N+ area is covered
    while True:
        left = uncovered(remaining, ties, high, dbu)
        if left.is_empty():
            break
        low, high = high, 2.0 * high
        remaining = remaining.overlapping(left)

    # bisection
    while high - low > BISECTION_STEP_UM:
        middle = (low + high) / 2.0
        left = uncovered(remaining, ties, middle, dbu)
        if left.is_empty():
            high = middle
        else:
            low = middle
            remaining = remaining.overlapping(left)
    return high


def tie_reach(regions, dbu):
    outside_well = regions["Activ"] - regions["NWell"]
    n_active = outside_well - regions["pSD"] - regions["GatPoly"]
    ties = (outside_well & regions["pSD"]).interacting(regions["Cont"])

    lines = []
    if n_active.is_empty():
        lines.append("# no N+ active outside NWell, so LU.b has nothing to measure")
        lines.append("lu_b_violations = 0")
        return lines, 0
    if ties.is_empty():
        lines.append(f"# no substrate tie for {n_active.count()} N+ areas, so their distance is unbounded")
        lines.append(f"lu_b_violations = {n_active.count()}")
        return lines, n_active.count()

    far = uncovered(n_active, ties, TIE_REACH_UM, dbu)
    violations = n_active.overlapping(far).count()

    worst = worst_distance(n_active, ties, dbu)

    lines.append(f"# {n_active.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    lines.append(f"lu_b_worst_um = {worst:.3f}")
    lines.append(f"lu_b_violations = {violations}")
    return lines, violations


def wide_spacing(regions, dbu, name, layer, width_um, run_um, space_um):
    metal = regions[layer]

    # A line is wide where a square of its width fits inside it, so only the wide part of a
    # partly wide polygon asks for the larger space; its narrow arms keep the ordinary rule.
    half = round(width_um / 2.0 / dbu)
    wide = metal.sized(-half).sized(half) & metal

    lines = []
    if wide.is_empty():
        lines.append(f"# no {layer} line wider than {width_um:g} um")
        lines.append(f"{name}_violations = 0")
        return lines, 0

    # Shielding stays off because the metal's own edges lie on the wide part's edges and would
    # hide every pair. A pair measured across a line in between is longer than the pair in front
    # of it, so it never sets the least space and only lands inside a marker that is there anyway.
    reach = round(SPACE_REACH * space_um / dbu)
    pairs = metal.separation_check(wide, reach, metrics=db.Region.Projection,
                                   min_projection=round(run_um / dbu) + 1, shielded=False)
    limit = round(space_um / dbu)
    close = db.EdgePairs()
    for pair in pairs.each():
        if pair.distance() < limit:
            close.insert(pair)
    violations = close.polygons(1).merged().count()

    if pairs.is_empty():
        lines.append(f"# nothing within {SPACE_REACH * space_um:g} um beside a {layer} line "
                     f"wider than {width_um:g} um over a run above {run_um:g} um")
    else:
        least = min(pair.distance() for pair in pairs.each()) * dbu
        lines.append(f"{name}_space_min_um = {least:.3f}")
    lines.append(f"{name}_violations = {violations}")
    return lines, violations


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    path, top_name = argv[1], argv[2]
    started = time.monotonic()
    try:
        layout, top = load(path, top_name)
    except CheckError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    regions = flat_regions(layout, top)
    print(f"# {top_name} from {path}, flattened")

    lines, total = tie_reach(regions, dbu)
    for rule in WIDE_RULES:
        rule_lines, violations = wide_spacing(regions, dbu, *rule)
        lines += rule_lines
        total += violations
    print("\n".join(lines))
    print(f"# measured in {time.monotonic() - started:.2f} s")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
