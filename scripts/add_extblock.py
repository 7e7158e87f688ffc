#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# add_extblock.py   marks each rppd of a Magic GDS with EXTBlock
# -----------------------------------------------------------------------------
"""Usage: add_extblock.py LAYOUT.gds

Magic writes rppd without the EXTBlock marker (111/0) that the kit's LVS deck
and DRC expect over each resistor. The marker is drawn, in the cell that holds
the resistor, over the whole poly body and its contact heads, 0.18 um wider.
"""

import sys

import klayout.db as db

POLY       = (5, 0)
POLYRES    = (128, 0)
EXTBLOCK   = (111, 0)
MARGIN_UM  = 0.18


def mark(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))

    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        resistors = db.Region(cell.shapes(poly)).merged().interacting(bodies) + bodies
        for resistor in resistors.merged().each():
            cell.shapes(extblock).insert(resistor.bbox().enlarged(margin, margin))
            marked += 1

    layout.write(path)
    return marked


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    count = mark(sys.argv[1])
    if count == 0:
        sys.exit(f"add_extblock: no rppd body in {sys.argv[1]}, so nothing was marked")
    print(f"add_extblock: {count} resistors marked in {sys.argv[1]}")
