"""Add EXTBlock (111/0) over every rppd resistor of a GDS written by Magic, which leaves that layer out.

The block covers the resistor's poly, heads included, by 0.18 um (Rppd.d), in the cell that draws it.
Usage: $PYTHON_EXE scripts/extblock.py build/layout/pga_foa.gds
"""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
marker, poly, block = (layout.layer(number, 0) for number in (128, 5, 111))
grow = round(0.18 / layout.dbu)
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(marker))
    if not bodies.is_empty():
        heads = db.Region(cell.shapes(poly)).interacting(bodies.sized(1))
        cell.shapes(block).insert((heads + bodies).merged().sized(grow))
layout.write(path)
