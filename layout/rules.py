#!/usr/bin/env python3
"""Kit rule measurements"""

import argparse
import dataclasses
import math
import pathlib
import sys

import klayout.db as db

# Layers of the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_LIMIT = 20.0
LU_B_STEP = 0.01
CIRCLE_SIDES = 256


# Space beside wide lines
@dataclasses.dataclass(frozen=True)
class WideSpace:
    rule: str
    layer: str
    limit: float
    width: float
    run: float
    exempt: str = None


WIDE_SPACE = [
    WideSpace("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideSpace("M1.f", "Metal1", 0.6, 10.0, 10.0),
]
for number in range(2, 6):
    WIDE_SPACE.append(WideSpace(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0))
    WIDE_SPACE.append(WideSpace(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))

# TM2.bR is not checked within IND regions, so IND is taken out of the wide lines only
WIDE_SPACE.append(WideSpace("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, exempt="IND"))

# Space is reported up to twice the limit
REACH = 2.0

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(RuntimeError):
    pass


# Reading

def read_cell(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDSII stream (it does not begin with a HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops)
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def flat_regions(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index))
    if all(region.is_empty() for region in regions.values()):
        raise LayoutError(f"cell {cell.name} holds no shapes on any measured layer ({', '.join(LAYERS)})")
    return regions


# LU.b

def circle(radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2.0 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def farthest_from_ties(nplus, ties, resolution):
    # The figure is an upper bound, within the resolution, because the bisection keeps the
    # covered side and the grown ties are inscribed polygons.
    def covered(distance):
        return (nplus - ties.minkowski_sum(circle(distance))).is_empty()

    span = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(span.width(), span.height()) * 1.01) + 1
    if not covered(high):
        raise LayoutError("grown substrate ties do not cover the N+ active at the layout's diagonal")
    while high - low > resolution:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def check_latch_up(regions, dbu):
    # Take PWell as the kit's rule deck does, that is outside NWell and PWell:block
    outside_pwell = regions["NWell"] + regions["PWell.block"]
    activ = regions["Activ"]
    nplus = activ - regions["pSD"] - regions["nSD.block"] - outside_pwell
    ties = ((activ & regions["pSD"]) - outside_pwell).overlapping(regions["Cont"])
    label = "LU.b farthest N+ from a substrate tie"

    if nplus.is_empty():
        print(f"{label}: no N+ active outside NWell, nothing to judge")
        return True
    if ties.is_empty():
        print(f"{label}: no contacted substrate tie for the N+ active (limit {LU_B_LIMIT:g} um) MISS")
        return False

    resolution = max(1, round(LU_B_STEP / dbu))
    distance = farthest_from_ties(nplus, ties, resolution) * dbu
    passed = distance <= LU_B_LIMIT
    print(f"{label} = {distance:.2f} um (limit {LU_B_LIMIT:g} um) {'pass' if passed else 'MISS'}")
    return passed


# Wide lines

def check_wide_space(regions, rule, dbu):
    metal = regions[rule.layer]
    body = metal - regions[rule.exempt] if rule.exempt else metal
    half = round(rule.width / 2.0 / dbu)
    wide = body.sized(-half).sized(half)
    label = f"{rule.rule} {rule.layer} space beside lines wider than {rule.width:g} um over runs above {rule.run:g} um"

    if wide.is_empty():
        print(f"{label}: none")
        return True

    # Measure without shielding because the wide lines are also part of the metal, and a shielded
    # check then hides the space between two wide lines.
    reach = REACH * rule.limit
    pairs = metal.separation_check(
        wide, round(reach / dbu), False, db.Region.Euclidian, None,
        round(rule.run / dbu) + 1, None, False)
    if pairs.is_empty():
        print(f"{label}: none under {reach:g} um (limit {rule.limit:g} um) pass")
        return True

    least = min(pair.distance() for pair in pairs.each())
    passed = least >= round(rule.limit / dbu)
    print(f"{label}: least {least * dbu:.2f} um (limit {rule.limit:g} um) {'pass' if passed else 'MISS'}")
    return passed


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(description="measure LU.b and the space beside wide lines on a GDS")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--cell", help="cell to measure (the single top cell if left out)")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)

    try:
        layout, cell = read_cell(args.gds, args.cell)
        print(f"rules: {args.gds} cell {cell.name}, database unit {layout.dbu:g} um")
        regions = flat_regions(layout, cell)

        misses = []
        if not check_latch_up(regions, layout.dbu):
            misses.append("LU.b")
        for rule in WIDE_SPACE:
            if not check_wide_space(regions, rule, layout.dbu):
                misses.append(rule.rule)
    except LayoutError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    if misses:
        print(f"rules: {len(misses)} missed ({', '.join(misses)})")
        return 1
    print("rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
