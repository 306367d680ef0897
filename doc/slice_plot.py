"""Render the drawn slice to doc/gabrine_slice.png and print its size."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gabrine_slice.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/gabrine_slice.png"
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# wells, implants and markers hide the devices at this scale
hidden = {"nwell.drawing", "nsdm.drawing", "psdm.drawing", "lvtn.drawing", "hvtp.drawing", "npc.drawing"}
for layer in view.each_layer():
    if layer.source_name in hidden or layer.name in hidden:
        layer.visible = False
view.zoom_fit()
view.save_image(png, 640, 900)

layout = view.cellview(view.active_cellview_index).layout()
top = layout.top_cell()
box = top.dbbox()
print(f"width_um = {box.width():.2f}")
print(f"height_um = {box.height():.2f}")
print(f"area_um2 = {box.width() * box.height():.1f}")
