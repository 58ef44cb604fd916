# Picture of the drawn front end for the README, run by make layout-png under KLayout:
#   klayout -zz -r scripts/layout_png.py
# It reads build/layout/daesense_core.gds (from make layout) and writes doc/layout.png.
import os

import pya

PATH = "build/layout/daesense_core.gds"
if not os.path.isfile(PATH):
    raise RuntimeError(f"{PATH} is missing; run make layout first")

layout = pya.Layout()
layout.read(PATH)
view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = layout.top_cell().dbbox()
width = 1600
view.save_image("doc/layout.png", width, round(width * box.height() / box.width()) + 20)
print("wrote doc/layout.png")
