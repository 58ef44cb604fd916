# Picture of the drawn core blocks for the README, run by make layout-png under KLayout:
#   klayout -zz -r scripts/layout_png.py
# It reads build/layout/*.gds (from make layout) and writes doc/layout.png.
import os

import pya

BLOCKS = ["ota", "clamp", "column", "reference", "comparator", "mirror", "integrator"]
GAP = 20.0

layout = pya.Layout()
top = layout.create_cell("daesense_core_blocks")
x = 0.0
for block in BLOCKS:
    path = f"build/layout/daesense_{block}.gds"
    if not os.path.isfile(path):
        raise RuntimeError(f"{path} is missing; run make layout first")
    source = pya.Layout()
    source.read(path)
    cell = source.cell(f"daesense_{block}")
    target = layout.create_cell(f"daesense_{block}")
    target.copy_tree(cell)
    box = target.dbbox()
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/layout.png", 1600, 500)
print("wrote doc/layout.png")
