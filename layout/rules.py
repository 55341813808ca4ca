"""Latch-up tie distance (LU.b) and wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.c) measured on a GDS.

python3 layout/rules.py LAYOUT.gds [--cell TOP]

Prints one `name = value` line a rule and exits 1 when any rule is broken, 2 when the layout cannot be read.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

TIE_REACH_UM = 20.0
CIRCLE_SIDES = 64


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layers: tuple
    wider_um: float  # the wide line is wider than this
    run_um: float  # over a parallel run longer than this
    space_um: float


SPACING_RULES = (
    SpacingRule("m1_wide_space", ("metal1",), 0.3, 1.0, 0.22),
    SpacingRule("mn_wide_space", ("metal2", "metal3", "metal4", "metal5"), 0.39, 1.0, 0.24),
    SpacingRule("mx_very_wide_space", ("metal1", "metal2", "metal3", "metal4", "metal5"), 10.0, 10.0, 0.6),
    SpacingRule("tm2_wide_space", ("topmetal2",), 5.0, 50.0, 5.0),
)


class RuleError(RuntimeError):
    """A layout that cannot be measured."""


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius_dbu):
    """A polygon inscribed in the circle, so a shape grown by it never reaches further than the radius."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def tie_distance(layout, cell):
    """N+ active outside the n-well that lies further than 20 um from every p+ substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = db.Region()
    disc = circle(TIE_REACH_UM / layout.dbu)
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc, False))
    reach.merge()
    far = nplus - reach
    return far, nplus


def wide_space(layout, cell, rule):
    """Edge pairs closer than the rule's space between a line and the part of a line wider than its width.

    The wide part is the metal opened by half the width plus 1 nm, so a line exactly at the width on the kit's
    5 nm grid is not wide and the next grid step is.
    """
    half = round((rule.wider_um / 2 + 0.001) / layout.dbu)
    found = db.EdgePairs()
    for name in rule.layers:
        metal = region(layout, cell, METALS[name])
        wide = metal.sized(-half).sized(half)
        found += metal.separation_check(wide, round(rule.space_um / layout.dbu), False, db.Region.Euclidian,
                                        None, round(rule.run_um / layout.dbu) + 1, None)
    return found


def measure(layout, cell):
    far, nplus = tie_distance(layout, cell)
    figures = [("lub_nplus_um2", nplus.area() * layout.dbu ** 2), ("lub_far_um2", far.area() * layout.dbu ** 2),
               ("lub_violations", far.count())]
    for rule in SPACING_RULES:
        figures.append((f"{rule.name}_violations", wide_space(layout, cell, rule).count()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        figures = measure(layout, cell)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:g}")
    broken = sum(value for name, value in figures if name.endswith("_violations"))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
