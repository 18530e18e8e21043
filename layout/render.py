# Picture of the drawn core for the docs, and its area
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/gablo_core.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/gablo_core_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
box = top.dbbox()
area = box.width() * box.height()

# the run that made the picture, named in its caption
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
dirty = subprocess.run(["git", "status", "--porcelain", "layout"], capture_output=True, text=True).stdout.strip()
run = f"{commit}{'+' if dirty else ''}"

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# caption under the drawing, on a layer of its own that the view shows
caption = db.DText(f"gablo_core  {box.width():.1f} x {box.height():.1f} um  layout at {run}",
                   db.DTrans(box.left, box.bottom - 0.04 * box.height()))
caption.size = 0.025 * box.height()
cellview = view.cellview(0)
text_layer = cellview.layout().layer(1000, 0)
cellview.cell.shapes(text_layer).insert(caption)
node = lay.LayerPropertiesNode()
node.source = "1000/0@1"
node.frame_color = 0x000000
view.insert_layer(view.end_layers(), node)
view.set_config("default-text-size", str(caption.size))
view.zoom_box(db.DBox(box.left - 2, box.bottom - 0.07 * box.height(), box.right + 2, box.top + 2))
view.save_image(PNG, 900, int(900 * (box.height() * 1.09 + 4) / (box.width() + 4)))

print(f"gablo_core area = {area:.0f} um2 ({box.width():.2f} x {box.height():.2f} um), layout at {run}")
print(f"picture: {PNG} ({os.path.getsize(PNG) // 1024} kB)")
