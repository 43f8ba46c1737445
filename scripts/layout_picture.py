# Layout picture

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Load the layout with the kit's layer colours where KLayout finds them
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cell_view = view.load_layout(gds, True)
properties = sys.argv[3] if len(sys.argv) > 3 else ""
if properties:
    view.load_layer_props(properties)
view.max_hier()

# Hide the shield so the devices and wiring show
for layer in view.each_layer():
    if layer.source_layer == 72 and layer.source_datatype == 20:
        layer.visible = False

# Draw the whole cell
view.zoom_fit()
view.save_image(png, 1120, 320)
print(f"layout_picture: wrote {png}")
