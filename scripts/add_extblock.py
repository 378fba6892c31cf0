#!/usr/bin/env python3
"""Add the EXTBlock layer (111/0) over the rppd bodies of a GDS that Magic wrote."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: add_extblock.py LAYOUT.gds")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    poly = layout.find_layer(*GATPOLY)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))

    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if poly is None or cell.bbox_per_layer(poly).empty():
            raise SystemExit(f"{path}: rppd cell {cell.name} has no GatPoly")
        cell.shapes(block).insert(cell.bbox_per_layer(poly).enlarged(grow, grow))
        marked += 1
    if not marked:
        raise SystemExit(f"{path}: no rppd cell found")

    layout.write(path)
    print(f"{path}: EXTBlock over {marked} rppd cells")


if __name__ == "__main__":
    main()
