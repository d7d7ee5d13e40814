#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of SG13G2
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# LU.b, and the wide-line space rules as (least space, width above, run above)
TIE_DISTANCE_UM = 20.0
WIDE_RULES = {
    "Metal1": [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)],
    "Metal2": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "Metal3": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "Metal4": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "Metal5": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "TopMetal2": [(5.0, 5.0, 50.0)],
}

# Spaces are looked for out to this distance; a wider one is no neighbour.
SEARCH_UM = 20.0
CIRCLE_POINTS = 128


class RuleError(RuntimeError):
    pass


def load(path, cell_name=None):
    """The flattened top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable layout: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} holds no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def circle(radius_dbu):
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius_dbu * math.cos(k * step)), round(radius_dbu * math.sin(k * step)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, cell, resolution_um=0.01):
    """Largest distance in um from any part of N+ Activ outside NWell to a pSD substrate tie outside NWell."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    n_plus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        raise RuleError("the layout holds no N+ Activ outside NWell")
    if ties.is_empty():
        raise RuleError("the layout holds no substrate tie")

    # bisect on the radius that first covers every N+ area
    dbu = layout.dbu
    low = 0.0
    high = max((n_plus.bbox() + ties.bbox()).width(), (n_plus.bbox() + ties.bbox()).height()) * dbu * 1.5
    if not (n_plus - ties).is_empty():
        while high - low > resolution_um:
            middle = (low + high) / 2
            grown = ties.minkowski_sum(circle(middle / dbu))
            if (n_plus - grown).is_empty():
                high = middle
            else:
                low = middle
    else:
        high = 0.0
    return high


def wide_spaces(layout, cell, name):
    """Least space beside each wide-line class of one metal, as (rule space, width, run, least space or None)."""
    metal = region(layout, cell, METALS[name])
    dbu = layout.dbu
    found = []
    for space, width, run in WIDE_RULES[name]:
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        least = None
        if not wide.is_empty():
            # Shielding is off because a wide line's own metal edge lies on its wide edge and would hide it.
            pairs = metal.separation_check(wide, round(SEARCH_UM / dbu), False, db.Metrics.Euclidian, None,
                                           round(run / dbu) + 1, None, False)
            distances = [pair.distance() * dbu for pair in pairs.each() if pair.distance() > 0]
            least = min(distances) if distances else None
        found.append((space, width, run, least))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    layout, cell = load(args.gds, args.cell)
    print(f"measuring {cell.name} in {args.gds}", flush=True)
    failed = 0

    # check the substrate tie distance
    distance = tie_distance(layout, cell)
    print(f"lu_b_distance_um = {distance:.3f}")
    if distance > TIE_DISTANCE_UM:
        print(f"LU.b: an N+ area lies {distance:.2f} um from a substrate tie, above {TIE_DISTANCE_UM} um")
        failed += 1

    # check the spaces beside wide lines
    for name in METALS:
        for space, width, run, least in wide_spaces(layout, cell, name):
            label = f"{name.lower()}_wide{width:g}_space_um".replace(".", "p")
            if least is None:
                print(f"{name}: no line wider than {width} um with a neighbour within {SEARCH_UM} um over {run} um")
                continue
            print(f"{label} = {least:.3f}")
            if least < space - 1e-6:
                print(f"{name}: {least:.3f} um beside a line wider than {width} um, under {space} um")
                failed += 1
    print(f"kit_rule_failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuleError as error:
        print(f"kit rules failed: {error}", file=sys.stderr)
        sys.exit(2)
