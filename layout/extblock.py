"""Add the EXTBlock layer that Magic leaves out of its GDS around poly resistor bodies.

Magic never writes it for rppd, and writes it for rsil only when the rsil's own cell is
the one written, not when the cell sits lower in a hierarchy (the core)."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    block = layout.layer(*EXTBLOCK)
    added = 0
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd", "rhigh", "rsil")):
            continue
        if not cell.shapes(block).is_empty():
            continue
        body = cell.dbbox_per_layer(poly)
        if body.empty():
            raise SystemExit(f"{path}: {cell.name} has no GatPoly")
        cell.shapes(block).insert(body.enlarged(MARGIN_UM, MARGIN_UM))
        added += 1
    layout.write(path)
    return added


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: EXTBlock added to {add_extblock(path)} resistor cells")
