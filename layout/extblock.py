"""Adds EXTBlock (111/0) over the poly resistors that Magic writes without it."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
resistor = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(resistor))
    # the pSD margin of the kit's own rppd cell
    cell.shapes(extblock).insert(body.sized(int(round(0.18 / layout.dbu))).merged())
layout.write(path)
