import sys

import klayout.db as db

# Magic writes rppd without its EXTBlock (111/0), which the kit's DRC and LVS
# decks need to recognise the resistor. It is drawn as the kit's PCell draws
# it, the resistor's poly and heads enlarged by 0.18 um.
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*GATPOLY)
marker = layout.layer(*POLYRES)
block = layout.layer(*EXTBLOCK)
grow = int(round(ENCLOSURE_UM / layout.dbu))

for cell in layout.each_cell():
    markers = db.Region(cell.shapes(marker))
    if markers.is_empty():
        continue
    bodies = (db.Region(cell.shapes(poly)) + markers).merged().interacting(markers)
    for body in bodies.each():
        cell.shapes(block).insert(body.bbox().enlarged(grow, grow))

layout.write(path)
