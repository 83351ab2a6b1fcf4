"""Measures two of the kit's rules on a GDS: latch-up tie distance (LU.b) and wide-line spacing.

Usage: rule_check.py LAYOUT.gds [TOP]. Prints the worst figure of each rule and exits 1 on a
violation, 2 when the layout cannot be read.
"""

import math
import sys
from dataclasses import dataclass

import klayout.db as db

# the kit's layer table (GDS number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0
CIRCLE_SIDES = 64


@dataclass
class SpaceRule:
    name: str
    metal: str
    width: float    # a line counts as wide above this width
    run: float      # and the parallel run must exceed this
    space: float


SPACE_RULES = [SpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22), SpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACE_RULES += [SpaceRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                    SpaceRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACE_RULES.append(SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


def region(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grown(shapes, distance, dbu):
    """shapes widened by distance in every direction, through a polygon inside the circle."""
    if distance <= 0:
        return shapes.dup()
    radius = distance / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return shapes.minkowski_sum(db.Polygon(points))


def farthest_from_tie(cell):
    """(worst distance in um from any N+ point outside a well to a substrate tie, or None without N+)."""
    dbu = cell.layout().dbu
    activ, psd, nwell = region(cell, ACTIV), region(cell, PSD), region(cell, NWELL)
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell) - region(cell, GATPOLY)
    if n_plus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # the polygon inside the circle under-grows by at most 0.12%, so the figure errs high
    low, high = 0.0, 1.0
    while not (n_plus - grown(ties, high, dbu)).is_empty():
        low, high = high, high * 2
        if high > 1e5:
            return math.inf
    while high - low > 0.01:
        middle = (low + high) / 2
        if (n_plus - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def closest_wide_space(cell, rule):
    """(smallest space in um beside a wide line over a long enough run, number below the rule).

    The space is "wide" when no line is wide enough, and "near" when no other line comes within the
    search distance (twice the rule, and at least the rule plus 1 um).
    """
    dbu = cell.layout().dbu
    metal = region(cell, METALS[rule.metal])
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return "wide", 0
    search = round(max(2 * rule.space, rule.space + 1.0) / dbu)
    pairs = metal.separation_check(wide, search, False, db.Region.Projection, None,
                                   round(rule.run / dbu) + 1, None)
    distances = sorted(pair.distance() * dbu for pair in pairs.each())
    if not distances:
        return "near", 0
    return distances[0], sum(1 for distance in distances if distance < rule.space - dbu / 2)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rule_check.py LAYOUT.gds [TOP]", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(arguments[0])
    except RuntimeError as error:
        print(f"error: cannot read {arguments[0]}: {error}", file=sys.stderr)
        return 2
    if len(arguments) == 2:
        cell = layout.cell(arguments[1])
    else:
        tops = list(layout.each_top_cell())
        cell = layout.cell(tops[0]) if len(tops) == 1 else None
    if cell is None or cell.bbox().empty():
        print(f"error: {arguments[0]} holds no single drawn top cell", file=sys.stderr)
        return 2

    failed = False
    worst = farthest_from_tie(cell)
    if worst is None:
        print("LU.b: no N+ area outside a well")
    else:
        bad = worst > TIE_REACH
        failed |= bad
        print(f"LU.b: worst {worst:.2f} um from a substrate tie, limit {TIE_REACH:.2f} um" + (" VIOLATED" if bad else ""))

    for rule in SPACE_RULES:
        space, count = closest_wide_space(cell, rule)
        if space == "wide":
            print(f"{rule.name}: no {rule.metal} line wider than {rule.width:g} um")
            continue
        if space == "near":
            print(f"{rule.name}: no line beside a wide {rule.metal} line within {max(2 * rule.space, rule.space + 1.0):g} um"
                  f" over a run above {rule.run:g} um")
            continue
        failed |= count > 0
        print(f"{rule.name}: worst {space:.3f} um, limit {rule.space:.3f} um, {count} below" + (" VIOLATED" if count else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
