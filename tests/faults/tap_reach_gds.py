# Deliberate test bug: replaces the taps that tap_reach.tcl listed by fill_1
# in the finished block's GDS, so that the GDS stays the database's.
import sys

import klayout.db as db

gds, listing = sys.argv[1:3]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
tap = layout.cell("sky130_fd_sc_hd__tapvpwrvgnd_1")
fill = layout.cell("sky130_fd_sc_hd__fill_1")
if tap is None or fill is None:
    sys.exit(f"{gds}: no tap or fill_1 cell")

places = set()
for line in open(listing):
    if line.startswith("#") or not line.strip():
        continue
    _, x, y, _ = line.split()
    places.add((int(x), int(y)))

# DEF places a mirrored cell by its box, GDS by its origin.
# The kit's tap has no prBoundary, so its box is the areaid.sc shape.
cell_box = tap.bbox_per_layer(layout.layer(81, 4))
if cell_box.empty():
    sys.exit(f"{gds}: the tap cell has no areaid.sc box")
found = set()
for inst in list(top.each_inst()):
    if inst.cell_index != tap.cell_index():
        continue
    origin = inst.trans * cell_box
    key = (origin.left, origin.bottom)
    if key in places:
        found.add(key)
        inst.cell_index = fill.cell_index()
if found != places:
    sys.exit(f"{gds}: {len(places) - len(found)} listed taps not found")
layout.write(gds)
print(f"replaced {len(found)} taps in {gds}")
