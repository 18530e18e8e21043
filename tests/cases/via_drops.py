# Via cases for tests/vias.test: copies of the landed core's varactor strap
# drop and bank source drop, arrays and rows with a cut short or not, and
# single cuts on a tie and at a resistor's end
import sys

import pya

METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
CUT = 0.19
PITCH = 0.41

if len(sys.argv) != 2:
    sys.exit("usage: via_drops.py GDS")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("via_drops")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def cut(level, x, y):
    box(VIAS[level], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


# varactor strap: a 0.4 um Metal1 strip from the strap, one cut of each of
# Via1 to Via3 on 0.4 um pads, down to the 0.6 um Metal4 vtune line
box(METALS[1], -3.6, 0.86, 3.6, 1.26)
box(METALS[1], -0.2, 0.0, 0.2, 0.86)
for level in (1, 2, 3):
    cut(level, 0.0, 0.2)
for level in (2, 3):
    box(METALS[level], -0.2, 0.0, 0.2, 0.4)
box(METALS[4], -20.0, -0.1, 20.0, 0.5)

# bank source: a 0.4 um strip up from the source bar, one Via1 cut onto the
# 0.4 um Metal2 line
box(METALS[1], -4.67, 10.0, 4.67, 10.4)
box(METALS[1], -4.57, 10.4, -4.17, 11.16)
cut(1, -4.37, 10.96)
box(METALS[2], -30.0, 10.76, 5.0, 11.16)

# 3 x 3 arrays on 2 um pads, the second one cut short
for x, count in ((0.0, 9), (10.0, 8)):
    for level in (1, 2):
        box(METALS[level], x - 1.0, 19.0, x + 1.0, 21.0)
    for index in range(count):
        cut(1, x + (index % 3 - 1) * PITCH, 20.0 + (index // 3 - 1) * PITCH)

# rows on 0.4 um tracks, the second one cut short
for x, count in ((0.0, 3), (10.0, 2)):
    for level in (1, 2):
        box(METALS[level], x - 2.5, 29.8, x + 2.5, 30.2)
    for index in range(count):
        cut(1, x + (index - 1) * PITCH, 30.0)

# a tie's active area and a poly resistor's body, each in a cell of its own
# with one Via1 cut onto a Metal2 line
for x, name, layers in ((20.0, "tie", [(1, 0)]), (30.0, "resistor", [(5, 0), (128, 0)])):
    cell = layout.create_cell(name)
    for layer in layers + [METALS[1]]:
        cell.shapes(layout.layer(*layer)).insert(pya.DBox(-0.5, -0.5, 0.5, 0.5))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 30.0)))
    cut(1, x, 30.0)
    box(METALS[2], x - 0.2, 29.8, x + 5.0, 30.2)

layout.write(sys.argv[1])
