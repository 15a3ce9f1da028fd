#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing of the IHP SG13G2 kit, measured on drawn GDS files."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# Layers as the kit's layer map and DRC deck define them (layers_def.drc, and the derivations that
# 7_2_latchup.drc uses): Activ 1/0, nSD block 7/21, pSD 14/0, NWell 31/0, PWell block 46/21.
# N+ area is Activ outside pSD and nSD block, a tie is Activ inside pSD, and both count only outside
# NWell and PWell block.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
NEEDED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METALS["Metal1"]}

LU_B_UM = 20.0

# rule, layers, line wider than (um), parallel run above (um), space (um)
SPACING = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# spaces are searched this far beyond each rule, so a margin above it prints as this value
SEARCH_UM = 2.0

# the disk that grows the ties is a polygon with its corners on the circle, so the distance reads at most
# 0.03 % long
DISK_SIDES = 128


class RuleError(Exception):
    pass


def load(argument):
    path, _, name = argument.partition(":")
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path}: needs exactly one top cell or PATH:CELL, found {names}")
        cell = tops[0]
    return path, layout, cell


def region(layout, cell, layer, needed=False):
    index = layout.find_layer(*layer)
    if index is None:
        if needed:
            name = next(key for key, value in NEEDED.items() if value == layer)
            raise RuleError(f"layer {name} ({layer[0]}/{layer[1]}) is missing from cell {cell.name}")
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * n / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * n / DISK_SIDES))) for n in range(DISK_SIDES)]
    return db.Polygon(points)


def tie_distance(layout, cell):
    """Worst distance in dbu from N+ area outside NWell to a tie, its place, and the N+ area in um2."""
    activ = region(layout, cell, ACTIV, needed=True)
    psd = region(layout, cell, PSD, needed=True)
    outside = activ.extents() - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & outside
    ties = activ & psd & outside
    area = nplus.area() * layout.dbu ** 2
    if nplus.is_empty():
        return 0, None, area
    if ties.is_empty():
        raise RuleError(f"cell {cell.name} has N+ area outside NWell and no substrate tie")

    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    left = nplus - ties.minkowski_sum(disk(low))
    return high, left.bbox().center(), area


def worst_space(layout, cell):
    """Smallest space less its rule in dbu, with the rule, layer and place, or None where no wide line has a
    neighbour within the search distance."""
    region(layout, cell, NEEDED["Metal1"], needed=True)
    worst = None
    for rule, names, width, run, space in SPACING:
        for name in names:
            metal = region(layout, cell, METALS[name])
            if metal.is_empty():
                continue
            half = round(width / 2 / layout.dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            limit = round(space / layout.dbu)
            # Run unshielded: the wide part lies inside its own metal and would hide every neighbour. The kit's
            # deck runs these rules shielded and finds nothing between two separate lines.
            pairs = metal.separation_check(wide, limit + round(SEARCH_UM / layout.dbu), False, db.Metrics.Euclidian,
                                           None, round(run / layout.dbu) + 1, None, False)
            for pair in pairs.each():
                margin = pair.distance() - limit
                if worst is None or margin < worst[0]:
                    worst = (margin, rule, name, pair.bbox().center())
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS file, or FILE:CELL where it has more than one top cell")
    arguments = parser.parse_args(argv)

    lub, space, nplus_um2 = None, None, 0.0
    try:
        for argument in arguments.gds:
            path, layout, cell = load(argument)
            distance, place, area = tie_distance(layout, cell)
            nplus_um2 += area
            if lub is None or distance * layout.dbu > lub[0]:
                lub = (distance * layout.dbu, None if place is None else place.to_dtype(layout.dbu), path)
            found = worst_space(layout, cell)
            if found and (space is None or found[0] * layout.dbu < space[0]):
                margin, rule, name, where = found
                space = (margin * layout.dbu, rule, name, where.to_dtype(layout.dbu), path)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    print(f"nplus_um2 = {nplus_um2:.3f}")
    print(f"lub_um = {lub[0]:.3f}")
    if lub[1] is None:
        print("no N+ area lies outside NWell")
    else:
        print(f"worst LU.b distance lies at ({lub[1].x:.3f}, {lub[1].y:.3f}) in {lub[2]}, against {LU_B_UM} um")
    if space is None:
        print(f"spacing_margin_um = {SEARCH_UM:.3f}")
        print(f"no wide line has a neighbour within {SEARCH_UM} um beyond its rule")
    else:
        margin, rule, name, where, path = space
        print(f"spacing_margin_um = {margin:.3f}")
        print(f"worst wide-line space is {rule} on {name} at ({where.x:.3f}, {where.y:.3f}) in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
