# Layout picture

import os
import sys

import klayout.lay as lay

# KLayout's -r runner leaves sys.argv to itself, so the paths may also come from the environment.
arguments = [argument for argument in sys.argv[1:] if argument.endswith((".gds", ".png"))]
gds = arguments[0] if arguments else os.environ.get("PLOT_GDS", "build/gds/rcg_core.gds")
png = arguments[1] if len(arguments) > 1 else os.environ.get("PLOT_PNG", "doc/rcg_core_layout.png")
kit = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")

# Load the layout with the kit's colours
if not os.path.exists(gds):
    raise SystemExit(f"plot: {gds} is missing; run make layout first")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Hide the markers that only tools read
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (189, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden or node.source_datatype == 25:
        node.visible = False
    layer.next()

# Write a small picture
view.set_config("background-color", "#ffffff")
view.save_image(png, 1600, 700)
print(f"plot: wrote {png} ({os.path.getsize(png) // 1024} kB)")
