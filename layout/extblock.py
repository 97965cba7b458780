import sys

import klayout.db as db

# Magic writes rppd without EXTBlock, so the deck sees no resistor. The block
# covers the same area as the salicide block of the body.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
salicide_block = layout.layer(28, 0)
ext_block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(ext_block).insert(db.Region(cell.shapes(salicide_block)))
layout.write(path)
