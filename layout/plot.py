"""Layout picture.

Run with $PYTHON_EXE, which has KLayout's module: plot.py [GDS] [PNG] [WIDTH].
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/megref_core.gds")
PNG = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/megref_core_layout.png")
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 1400
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# implants, markers, cuts and the pnp cell's own labels hide the drawing more than they tell
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13), (82, 44), (236, 0),
          (67, 5), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.5")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
    it.next()
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, db.DBox(), False)
print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
