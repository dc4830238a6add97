import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18  # Rppd.d

# Magic leaves EXTBlock out of every rppd it writes, so each resistor's body
# (PolyRes) and its two poly heads get it back here, in the resistor's cell.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
gatpoly = layout.layer(*GATPOLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
grow = round(ENCLOSURE_UM / layout.dbu)

for cell in layout.each_cell():
    resistors = db.Region(cell.shapes(polyres))
    if resistors.is_empty():
        continue
    poly = db.Region(cell.shapes(gatpoly)).interacting(resistors) + resistors
    cell.shapes(extblock).insert(poly.merged().sized(grow))

layout.write(path)
