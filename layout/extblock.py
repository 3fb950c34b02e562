# ============================================================================
# extblock.py    Adds EXTBlock over every rppd of Magic's GDS
# ============================================================================

# Magic writes rppd without the EXTBlock layer (111/0) that the kit's rules
# and its LVS deck use to find the resistor. Each resistor body (128/0) takes
# its pSD (14/0) shape as EXTBlock, which encloses the poly by 0.18 um.

import sys

import klayout.db as db

source, target, top = sys.argv[1:4]

layout = db.Layout()
layout.read(source)
cell = layout.cell(top)

bodies  = db.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
implant = db.Region(cell.begin_shapes_rec(layout.layer(14, 0)))
block   = implant.interacting(bodies)

cell.shapes(layout.layer(111, 0)).insert(block.merged())
layout.write(target)
print(f"extblock: {block.count()} resistors in {target}")
