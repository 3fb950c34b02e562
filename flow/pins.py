# ============================================================================
# pins.py    Copies the flow's pin shapes onto drawn layers
# ============================================================================

# The flow streams port shapes on the pin datatype (2) alone in places, and
# the kit's deck checks only drawn shapes (datatype 0). Each pin shape is
# copied to the drawn layer of its number before the deck runs.

import sys

import klayout.db as db

PIN   = 2
DRAWN = 0

source, target = sys.argv[1:3]

layout = db.Layout()
layout.read(source)
top = layout.top_cell()

copied = 0
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.datatype != PIN:
        continue
    pins  = db.Region(top.begin_shapes_rec(index))
    drawn = layout.layer(info.layer, DRAWN)
    outside = pins - db.Region(top.begin_shapes_rec(drawn))
    top.shapes(drawn).insert(outside)
    copied += outside.count()
    print(f"pins: layer {info.layer}, {pins.count()} pin shapes, {outside.count()} outside drawn metal")

layout.write(target)
print(f"pins: {copied} shapes copied into {target}")
