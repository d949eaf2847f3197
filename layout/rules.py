"""LU.b and the wide-metal spacing rules of SG13G2, measured on a GDS with klayout.db."""

import argparse
import math
import os
import sys

import klayout.db as db

# layer numbers of the SG13G2 KLayout technology
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH_UM = 20.0

# layer, then (wider than, run above, least space) in um
WIDE_METAL = [
    ("Metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("Metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]


def to_dbu(layout, um):
    return round(um / layout.dbu)


def load(path, top):
    if not os.path.isfile(path):
        sys.exit(f"rules: no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"rules: cannot read {path}: {error}")
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"rules: {path} has no cell {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lu_b(layout, cell):
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    ties = (activ & region(layout, cell, PSD)) - nwell
    ties = ties.interacting(region(layout, cell, CONT))
    nplus = activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK) - nwell

    # A 64-gon inscribed in the 20 um circle is at most 24 nm short of it, so the reach errs
    # on the side of a reported violation.
    sides = 64
    circle = db.Polygon([db.Point(to_dbu(layout, TIE_REACH_UM * math.cos(2 * math.pi * k / sides)),
                                  to_dbu(layout, TIE_REACH_UM * math.sin(2 * math.pi * k / sides))) for k in range(sides)])
    reach = ties.minkowski_sum(circle).merged()
    return (nplus - reach).count()


def wide_metal(layout, cell):
    count = 0
    for _, layer, rules in WIDE_METAL:
        metal = region(layout, cell, layer)
        for width, run, space in rules:
            half = to_dbu(layout, width) // 2
            wide = metal.sized(-half).sized(half)
            # Shielding is off because a wide line's edge on the metal layer would otherwise
            # hide the same edge on the wide layer. A pair of wide lines is then found from both
            # sides, so the markers are merged.
            pairs = metal.separation_check(wide, to_dbu(layout, space), metrics=db.Region.Projection,
                                           min_projection=to_dbu(layout, run) + 1, shielded=False)
            count += pairs.polygons(1).merged().count()
    return count


def check_netlist(path, top):
    """The netlist simulated beside this layout must hold the same cell."""
    try:
        text = open(path).read().lower()
    except OSError as error:
        sys.exit(f"rules: cannot read netlist {path}: {error}")
    if f".subckt {top.lower()} " not in text:
        sys.exit(f"rules: netlist {path} has no subcircuit {top}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="a netlist that must hold the top cell as a subcircuit")
    arguments = parser.parse_args()
    if arguments.netlist:
        check_netlist(arguments.netlist, arguments.top)
    layout, cell = load(arguments.gds, arguments.top)
    print(f"lu_b_violations = {lu_b(layout, cell)}")
    print(f"wide_metal_spacing_violations = {wide_metal(layout, cell)}")


if __name__ == "__main__":
    main()
