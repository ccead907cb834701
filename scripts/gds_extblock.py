#!/usr/bin/env python3
"""Add EXTBlock (111/0) over every rppd of a GDS that Magic wrote, in place."""

import argparse
import sys

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

ENCLOSURE_UM = 0.18  # Rppd.d, Rhi.e
SPACE_UM = 0.31      # EXTB.b


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def wanted_region(layout, cell):
    """EXTBlock that the kit's decks want: each resistor's poly, heads included, grown by the enclosure."""
    poly = (region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)).merged()
    bodies = poly & region(layout, cell, SALBLOCK) & region(layout, cell, PSD)
    bodies = bodies.not_interacting(region(layout, cell, ACTIV) + region(layout, cell, NSD))
    grown = poly.interacting(bodies).sized(round(ENCLOSURE_UM / layout.dbu))

    # Close the gaps under EXTB.b, such as between the legs of a snake, together with any
    # EXTBlock already drawn, so that a second run finds nothing left to add.
    half_space = round(SPACE_UM / layout.dbu / 2)
    return (grown + region(layout, cell, EXTBLOCK)).sized(half_space).sized(-half_space)


def add_extblock(layout, cell):
    """Add what is missing to the cell's own 111/0 shapes; return the area added in um^2."""
    missing = wanted_region(layout, cell) - region(layout, cell, EXTBLOCK)
    if missing.is_empty():
        return 0.0
    shapes = cell.shapes(layout.layer(*EXTBLOCK))
    merged = (db.Region(shapes) + missing).merged()
    shapes.clear()
    shapes.insert(merged)
    return missing.area() * layout.dbu ** 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS to rewrite in place")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{args.gds}: expected one top cell, found {len(tops)}")

    added = add_extblock(layout, tops[0])
    if added:
        layout.write(args.gds)
    print(f"{args.gds}: {added:.3f} um^2 of EXTBlock added on {tops[0].name}")


if __name__ == "__main__":
    main()
