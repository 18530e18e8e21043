# Every via cut of a GDS as "level x1 y1 x2 y2" in um, levels 1 to 4 for Via1
# to Via4 and 5 for TopVia1
import sys

import pya

LEVELS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

if len(sys.argv) != 2:
    sys.exit("usage: cuts.py GDS")
layout = pya.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"cuts.py: {sys.argv[1]} has {len(tops)} top cells")
for level, (number, datatype) in LEVELS.items():
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    shapes = tops[0].begin_shapes_rec(index)
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        print(f"{level} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
        shapes.next()
