# Two 10 um cmim plates joined by single cuts and thin lines, for tests/loops.test
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOP_TEXT = (126, 25)

SPAN = 100.0
WIDTH = 0.2
CUT = 0.19
PAD = 0.6
Y = -1.6

if len(sys.argv) != 2:
    sys.exit("usage: wire_case.py GDS")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("wire_case")
plate = layout.create_cell("cmim", "SG13_dev", {"w": "10u", "l": "10u"})


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def stack(x, low):
    for level in range(low, 5):
        box(VIAS[level], x - CUT / 2, Y - CUT / 2, x + CUT / 2, Y + CUT / 2)
    for level in range(low, 5):
        box(METALS[level], x - PAD / 2, Y - PAD / 2, x + PAD / 2, Y + PAD / 2)


# plates, a Metal5 tab down from each to its via stack
for number, x in ((1, 0.0), (2, SPAN)):
    top.insert(pya.DCellInstArray(plate.cell_index(), pya.DTrans(x, 0)))
    box(METALS[5], x + 5 - PAD / 2, Y - PAD / 2, x + 5 + PAD / 2, -0.6)
    top.shapes(layout.layer(*TOP_TEXT)).insert(pya.DText(f"top{number}", x + 5, 5))

# Metal1 for the first half of the span, one Via1 cut, Metal2 for the second
left, right, middle = 5.0, SPAN + 5.0, 5.0 + SPAN / 2
stack(left, 1)
stack(right, 2)
box(VIAS[1], middle - CUT / 2, Y - CUT / 2, middle + CUT / 2, Y + CUT / 2)
box(METALS[1], middle - PAD / 2, Y - PAD / 2, middle + PAD / 2, Y + PAD / 2)
box(METALS[2], middle - PAD / 2, Y - PAD / 2, middle + PAD / 2, Y + PAD / 2)
box(METALS[1], left, Y - WIDTH / 2, middle, Y + WIDTH / 2)
box(METALS[2], middle, Y - WIDTH / 2, right, Y + WIDTH / 2)

top.flatten(True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(sys.argv[1], options)
