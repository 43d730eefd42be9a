# ==========================================================================
# render_layout.py        PNG of the drawn ota core
# ==========================================================================

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# drawn layers only, so the picture shows devices and wiring
keep = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in keep
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 1260)
