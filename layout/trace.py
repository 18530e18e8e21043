# Clusters of via cuts on the nets that probes reach in a GDS, each with the
# site it sits on: "array" where a 3 x 3 array and its enclosure fit both
# landing metals within one array's width, "end" on a tie or at a poly
# resistor's end, and "row" elsewhere
import sys

import pya

# Metal levels 1 to 5 are Metal1 to Metal5 and 6 is TopMetal1; cut level N
# joins metal levels N and N + 1
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
TEXTS = {(8, 25): 1, (10, 25): 2, (30, 25): 3, (50, 25): 4, (67, 25): 5, (126, 25): 6}
CUTS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
POLY, POLY_RESISTOR, CONTACT = (5, 0), (128, 0), (6, 0)
ACTIVE, EMITTER = (1, 0), (33, 0)

# cut, space and metal enclosure of each via level (um); cuts of a level
# closer than twice their space are one cluster
ARRAY = {1: (0.19, 0.22, 0.05), 2: (0.19, 0.22, 0.05), 3: (0.19, 0.22, 0.05),
         4: (0.19, 0.22, 0.05), 5: (0.42, 0.42, 0.42)}
NEAR = 3.0


def fail(message):
    sys.exit(f"trace.py: {message}")


if len(sys.argv) != 3:
    fail("usage: trace.py GDS PROBES")
layout = pya.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{sys.argv[1]} has {len(tops)} top cells")
top = tops[0]
dbu = layout.dbu


def layer(pair):
    index = layout.find_layer(*pair)
    return layout.layer(*pair) if index is None else index


# connectivity: poly without resistor bodies, contacts, Metal1 to TopMetal1
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
poly = l2n.make_layer(layer(POLY), "poly") - l2n.make_layer(layer(POLY_RESISTOR), "poly_resistor")
l2n.register(poly, "gate_poly")
contact = l2n.make_layer(layer(CONTACT), "contact")
metals = {level: l2n.make_layer(layer(pair), f"metal{level}") for level, pair in METALS.items()}
cuts = {level: l2n.make_layer(layer(pair), f"via{level}") for level, pair in CUTS.items()}
l2n.connect(poly)
l2n.connect(contact)
l2n.connect(poly, contact)
l2n.connect(contact, metals[1])
for level, metal in metals.items():
    l2n.connect(metal)
for level, cut in cuts.items():
    l2n.connect(cut)
    l2n.connect(metals[level], cut)
    l2n.connect(cut, metals[level + 1])
l2n.extract_netlist()

# labels of the top cell, by text and metal level
labels = {}
for pair, level in TEXTS.items():
    index = layout.find_layer(*pair)
    if index is None:
        continue
    shapes = top.shapes(index)
    for shape in shapes.each():
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append((level, shape.dtext.x, shape.dtext.y))

def holds(cell, pair):
    index = layout.find_layer(*pair)
    return index is not None and not cell.bbox_per_layer(index).empty()


# boxes of every instance of a cell, in the top cell's database units, and
# of every tie (active area with no gate and no emitter) and poly resistor
instances = {}
ends = pya.Region()
iterator = pya.RecursiveInstanceIterator(layout, top)
while not iterator.at_end():
    cell = iterator.inst_cell()
    box = cell.bbox().transformed(iterator.trans() * iterator.inst_trans())
    instances.setdefault(cell.name, []).append(box)
    if holds(cell, POLY_RESISTOR) or (holds(cell, ACTIVE) and not holds(cell, POLY) and not holds(cell, EMITTER)):
        ends.insert(box)
    iterator.next()


def probe(net, level, x, y):
    found = l2n.probe_net(metals[level], pya.DPoint(x, y))
    if found is None:
        fail(f"{net}: no metal {level} at {x} {y}")
    return found


def um(box):
    return f"{box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f}"


# probes: "NET pin LABEL" or "NET point LEVEL X Y", and "near CELL ..." to
# judge only the cuts within NEAR um of those cells' instances. Each cluster
# is printed as "cluster NET LEVEL CUTS X1 Y1 X2 Y2 SITE", then each net as
# "net NET CLUSTERS".
for line in open(sys.argv[2]):
    words = line.split()
    if not words or words[0].startswith("#"):
        continue
    near = []
    if "near" in words:
        near = words[words.index("near") + 1:]
        words = words[:words.index("near")]
        if not near:
            fail(f"'{line.strip()}' names no cell after near")
    name, kind = words[0], words[1] if len(words) > 1 else ""
    if kind == "pin" and len(words) == 3:
        found = labels.get(words[2], [])
        if len(found) != 1:
            fail(f"{name}: {len(found)} labels {words[2]} on metal")
        net = probe(name, *found[0])
    elif kind == "point" and len(words) == 5 and words[2] in [str(level) for level in METALS]:
        net = probe(name, int(words[2]), float(words[3]), float(words[4]))
    else:
        fail(f"'{line.strip()}' is not a probe")

    windows = pya.Region()
    for cell in near:
        if cell not in instances:
            fail(f"{name}: no instance of {cell}")
        for box in instances[cell]:
            windows.insert(box.enlarged(round(NEAR / dbu), round(NEAR / dbu)))

    total = 0
    for level, cut_layer in cuts.items():
        size, space, enclosure = ARRAY[level]
        cut_shapes = l2n.shapes_of_net(net, cut_layer, True)
        if near:
            cut_shapes = cut_shapes.inside(windows)
        if cut_shapes.is_empty():
            continue
        # where a 3 x 3 array and its enclosure fit in both landing metals
        half = round((3 * size + 2 * space + 2 * enclosure) / 2 / dbu)
        room = l2n.shapes_of_net(net, metals[level], True).merged().sized(-half)
        room &= l2n.shapes_of_net(net, metals[level + 1], True).merged().sized(-half)
        for cluster in cut_shapes.sized(round(space / dbu)).merged().each():
            inside = cut_shapes.interacting(pya.Region(cluster))
            box = inside.bbox()
            if not ends.interacting(pya.Region(box)).is_empty():
                site = "end"
            elif not room.interacting(pya.Region(box.enlarged(2 * half, 2 * half))).is_empty():
                site = "array"
            else:
                site = "row"
            print(f"cluster {name} {level} {inside.count()} {um(box)} {site}")
            total += 1
    print(f"net {name} {total}")
