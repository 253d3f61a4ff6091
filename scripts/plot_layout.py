# Layout plot of the coarse slice

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "gds", "coarse_slice.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc", "coarse_slice_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# load the slice with the kit's layer colours
print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Implant, threshold and marker layers are hidden because they cover the devices.
hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (64, 16), (68, 5), (69, 5)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

# write a small PNG, taller than wide like the slice
view.set_config("background-color", "#ffffff")
view.save_image(png, 360, 1200)
print(f"plot_layout: wrote {png}, {os.path.getsize(png) // 1024} kB")
