# Routed layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = os.environ["LAYOUT_GDS"]
layer_file = os.environ["LAYOUT_LYP"]
png = os.environ["LAYOUT_PNG"]
size = int(os.environ.get("LAYOUT_SIZE", "640"))
width = int(os.environ.get("LAYOUT_WIDTH", str(size)))

# Load the layout with the platform colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.max_hier()
view.zoom_fit()

# Hide the cell boundaries
# The boundary layer (235) outlines every cell and hides the routes in a
# picture this small.
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    if props.source_layer == 235:
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()

# Write the picture
view.save_image(png, width, size)
print(f"wrote {png} ({os.path.getsize(png)} bytes)")
sys.exit(0)
