#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py    Renders the drawn pump to a PNG
# ----------------------------------------------------------------------------
# usage: $PYTHON_EXE doc/plots/plot_layout.py [GDS] [PNG]

import os
import sys

import pya

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/alsib_pump.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/alsib_pump_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.isfile(gds):
    sys.exit(f"error: {gds} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# wells, implants and markers hide the wiring at this scale
hidden = {(64, 20), (64, 18), (93, 44), (94, 20), (95, 20), (75, 20), (125, 20), (81, 4), (235, 4), (66, 44), (67, 44)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, 1200, int(1200 * box.height() / box.width()) + 40)
print(f"wrote {png}")
