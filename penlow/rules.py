# ----------------------------------------------------------------------------
# rules.py    Latch-up tie distance and wide-metal spacing on a GDS
# ----------------------------------------------------------------------------
"""Two of the kit's rules, measured on a GDS apart from the sign-off's DRC.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie. N+ area is
Activ without pSD (or its nSD block) outside NWell; a tie is Activ under pSD outside NWell.

Wide-metal space: the space beside a line wider than the width, over a parallel run longer than
the run, is at least the space given below.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
TIE_REACH = 20.0

# layer, (datatype), wider than, run above, least space (um)
WIDE_SPACE = [
    ("Metal1",    (8, 0),   0.30,  1.0, 0.22),
    ("Metal1",    (8, 0),  10.0,  10.0, 0.60),
    ("Metal2",    (10, 0),  0.39,  1.0, 0.24),
    ("Metal2",    (10, 0), 10.0,  10.0, 0.60),
    ("Metal3",    (30, 0),  0.39,  1.0, 0.24),
    ("Metal3",    (30, 0), 10.0,  10.0, 0.60),
    ("Metal4",    (50, 0),  0.39,  1.0, 0.24),
    ("Metal4",    (50, 0), 10.0,  10.0, 0.60),
    ("Metal5",    (67, 0),  0.39,  1.0, 0.24),
    ("Metal5",    (67, 0), 10.0,  10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0,  50.0, 5.00),
]


class RuleError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def latchup(layout, top, reach=TIE_REACH):
    """Parts of N+ area outside a well farther than reach from every substrate tie, as a Region."""
    activ = region(layout, top, ACTIV)
    p_implant = region(layout, top, PSD)
    well = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    n_area = (activ - (p_implant + region(layout, top, NSD_BLOCK))) - well
    ties = (activ & p_implant) - well
    step = int(round(reach / layout.dbu))
    return n_area - ties.sized(step, step, 2)


def _inside_point(edge, distance):
    """A point beside the middle of an edge, on the polygon's side (to the right of a hull edge)."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = (dx * dx + dy * dy) ** 0.5
    x = (edge.p1.x + edge.p2.x) / 2 + dy / length * distance
    y = (edge.p1.y + edge.p2.y) / 2 - dx / length * distance
    return db.Point(int(round(x)), int(round(y)))


def wide_space(layout, top, layer, wider, run, space):
    """Edge pairs closer than space, over a run longer than run, where one side belongs to a part of
    the layer wider than wider."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    half = int(wider / layout.dbu) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(int(round(space / layout.dbu)), False, db.Metrics.Projection, None,
                              int(round(run / layout.dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            probe = db.Region(db.Box(_inside_point(edge, 2), _inside_point(edge, 2)).enlarged(1, 1))
            if not (probe & wide).is_empty():
                found.append(pair)
                break
    return found


def check(path):
    """Every violation as (rule, where), where a box in um."""
    layout, top = load(path)
    violations = []
    for polygon in latchup(layout, top).each():
        violations.append(("LU.b", polygon.bbox().to_dtype(layout.dbu)))
    for name, layer, wider, run, space in WIDE_SPACE:
        for pair in wide_space(layout, top, layer, wider, run, space):
            violations.append((f"{name} space {space:g} beside width > {wider:g} over run > {run:g}",
                               pair.bbox().to_dtype(layout.dbu)))
    return top.name, violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m penlow.rules", description="LU.b and wide-metal space on a GDS.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            cell, violations = check(path)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            failed = True
            continue
        for rule, box in violations:
            print(f"{cell}: {rule} at {box}")
        print(f"{cell}: {len(violations)} violations")
        failed |= bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
