# Kit PCells for the core's devices, one GDS each, and a Tcl table of their shapes
import glob
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

NETLISTS = "build/netlist"
OUT = "build/layout/devices"
TABLE = "build/layout/devices.tcl"

PCELLS = {
    "sg13_lv_nmos": ("nmos", ["w", "l", "ng"]),
    "sg13_lv_pmos": ("pmos", ["w", "l", "ng"]),
    "rppd": ("rppd", ["w", "l", "b"]),
    "rhigh": ("rhigh", ["w", "l", "b"]),
    "cap_cmim": ("cmim", ["w", "l"]),
    "npn13G2": ("npn13G2", ["Nx"]),
}

# Drawn as two halves for the quad's common-centroid rows
HALVES = {"quad_m3", "quad_m4", "quad_m5", "quad_m6"}

# Resistors too long for the core, drawn with this many bends. The PCell's l
# is the length of one stripe, and the kit's rhigh model adds ps + 2 weff / 1.85
# (weff = w - 0.04) for each bend, so the stripes are cut to keep the simulated
# length at the schematic's. LVS counts a bend as ps + 2w, about 0.5 um more.
BENDS = {"gm_rk": 2}
BEND_SPACE = 0.18

# substrate and well ties, which the schematics do not show
TIES = {
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    "ptap_long": ("ptap1", {"w": "1u", "l": "10u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
}

LAYERS = {
    "m1": (8, 0), "m2": (10, 0), "poly": (5, 0), "active": (1, 0),
    "mim": (36, 0), "m5": (67, 0), "tm1": (126, 0), "nwell": (31, 0),
}


def devices():
    found = []
    for path in sorted(glob.glob(os.path.join(NETLISTS, "gablo_*.spice"))):
        block = os.path.basename(path)[len("gablo_"):-len(".spice")]
        for line in open(path):
            words = line.split()
            if not words or not words[0][0] in "Xx":
                continue
            model = next((w for w in words[1:] if w in PCELLS), None)
            if model is None:
                if "cparasitic" not in words:
                    sys.exit(f"{path}: no PCell for '{line.strip()}'")
                continue
            values = dict(w.split("=", 1) for w in words if "=" in w)
            pcell, keys = PCELLS[model]
            params = {}
            for key in keys:
                value = values.get(key, values.get(key.lower()))
                if value is None:
                    sys.exit(f"{path}: {words[0]} has no {key}")
                params[key] = int(value) if key == "Nx" else value
            if values.get("m", "1") != "1":
                sys.exit(f"{path}: {words[0]} has m={values['m']}, which the layout does not draw")
            name = f"{block}_{words[0][1:].lower()}"
            if name in BENDS:
                bends = BENDS[name]
                weff = float(params["w"].rstrip("u")) - 0.04
                extra = bends * (BEND_SPACE + 2 * weff / 1.85)
                length = (float(params["l"].rstrip("u")) - extra) / (bends + 1)
                params = dict(params, l=f"{round(length * 200) / 200:g}u", b=str(bends), ps=f"{BEND_SPACE:g}u")
            if name in HALVES:
                fingers = int(params["ng"])
                if fingers % 2:
                    sys.exit(f"{path}: {words[0]} has an odd ng={fingers} and can't be halved")
                width = float(params["w"].rstrip("u")) / 2
                half = dict(params, w=f"{width:g}u", ng=str(fingers // 2))
                found += [(name + "a", pcell, half), (name + "b", pcell, half)]
            else:
                found.append((name, pcell, params))
    return found


def rects(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    boxes = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            box = shape.dbbox().transformed(shapes.dtrans())
            boxes.append(f"{{{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}}}")
        shapes.next()
    return sorted(set(boxes), key=lambda text: [float(v) for v in text.strip("{}").split()])


def main():
    os.makedirs(OUT, exist_ok=True)
    entries = devices() + [(name, pcell, dict(params)) for name, (pcell, params) in TIES.items()]
    table = []
    for name, pcell, params in entries:
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            sys.exit(f"PCell {pcell} failed for {name}")
        top = layout.create_cell(f"dev_{name}")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans()))
        top.flatten(True)
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(top.cell_index())
        layout.write(os.path.join(OUT, f"dev_{name}.gds"), options)

        box = top.dbbox()
        table.append(f"dict set device {name} cell dev_{name}")
        table.append(f"dict set device {name} kind {pcell}")
        table.append(f"dict set device {name} params {{{' '.join(f'{k} {v}' for k, v in params.items())}}}")
        table.append(f"dict set device {name} bbox {{{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}}}")
        for label, layer in LAYERS.items():
            table.append(f"dict set device {name} {label} {{{' '.join(rects(layout, top, layer))}}}")
    with open(TABLE, "w") as handle:
        handle.write("\n".join(table) + "\n")
    print(f"{len(entries)} devices written to {OUT}")


main()
