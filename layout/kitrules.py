#!/usr/bin/env python3
"""Two of the kit's layout rules, measured on a drawn GDS.

LU.b: every part of an N+ active area outside NWell lies within 20 um of a substrate tie (pSD
active outside NWell). The kit's deck flags only N+ areas that do not touch its sized ties; here
the whole area must lie inside the ties grown by 20 um.

Wide-line spacing: the space beside a wide line, where the two run side by side for more than a
set length (Metal1 0.22 um beside lines wider than 0.3 um; Metal2 to Metal5 0.24 um beside lines
wider than 0.39 um; both over a run above 1 um; 0.6 um where the width and the run both pass
10 um; TopMetal2 5 um beside lines wider than 5 um over a run above 50 um). Notches inside one
polygon are not measured.

Usage: kitrules.py LAYOUT.gds [CELL]. Prints one line a rule and exits 1 on any violation, 2 on
an input it cannot read.
"""
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

LU_B_UM = 20.0

# (layer, space, wider than, run above), all in um
WIDE_SPACE = [
    ("Metal1", 0.22, 0.30, 1.0),
    ("Metal1", 0.60, 10.0, 10.0),
] + [
    (name, space, wider, run)
    for name in ("Metal2", "Metal3", "Metal4", "Metal5")
    for space, wider, run in ((0.24, 0.39, 1.0), (0.60, 10.0, 10.0))
] + [
    ("TopMetal2", 5.0, 5.0, 50.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as err:
        raise LayoutError(f"{path}: not a readable layout ({err})") from err
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius_dbu, sides=64):
    """A polygon inside the circle of this radius (so growing by it never overstates reach)."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius_dbu * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def grown(ties, radius_dbu):
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc(radius_dbu), False))
    return reach.merged()


def lu_b(layout, cell):
    """N+ active outside NWell farther than 20 um from every substrate tie.

    Returns (uncovered region, reach in um): the reach is the smallest growth of the ties, found
    to 0.01 um by bisection, that covers every N+ area (infinite with no tie).
    """
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return db.Region(), 0.0
    if ties.is_empty():
        return nplus, math.inf
    uncovered = nplus - grown(ties, LU_B_UM / dbu)
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu * 1.01 + 0.01
    while high - low > 0.01:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle / dbu)).is_empty():
            high = middle
        else:
            low = middle
    return uncovered, high


def wider_than(shapes, wider, dbu):
    """The parts of the shapes that are wider than `wider` um (an opening by just over half)."""
    half = round(wider / dbu / 2) + 1
    return shapes.sized(-half).sized(half) & shapes


def wide_parts(layout, cell, name, wider):
    """The parts of each polygon on the layer that are wider than `wider` um."""
    return wider_than(region(layout, cell, METALS[name]), wider, layout.dbu)


def wide_space(layout, cell, name, space, wider, run):
    """Edge pairs closer than `space` between a part wider than `wider` and another polygon,
    projected over more than `run` (um)."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[name])
    found = db.EdgePairs()
    polygons = list(metal.each())
    for index, poly in enumerate(polygons):
        wide = wider_than(db.Region(poly), wider, dbu)
        if wide.is_empty():
            continue
        others = db.Region([p for k, p in enumerate(polygons) if k != index])
        found += wide.separation_check(
            others, round(space / dbu), False, db.Metrics.Projection, None,
            round(run / dbu) + 1, None)
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as err:
        print(f"kitrules: {err}", file=sys.stderr)
        return 2
    failed = False

    uncovered, worst = lu_b(layout, cell)
    count = uncovered.count()
    print(f"LU.b  N+ outside NWell farther than {LU_B_UM:g} um from a substrate tie: "
          f"{count} areas; ties cover every N+ area when grown by {worst:.2f} um")
    failed |= count > 0

    for name, space, wider, run in WIDE_SPACE:
        pairs = wide_space(layout, cell, name, space, wider, run)
        parts = wide_parts(layout, cell, name, wider).count()
        closest = min((pair.distance() * layout.dbu for pair in pairs.each()), default=None)
        note = f"; closest {closest:.3f} um" if closest is not None else ""
        print(f"wide  {name} {space:g} um beside lines wider than {wider:g} um over "
              f"more than {run:g} um: {pairs.count()} violations ({parts} wide parts){note}")
        failed |= pairs.count() > 0

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
