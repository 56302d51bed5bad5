# makes doc/cdac_layout.png from build/gds/cdac.gds (run with $PYTHON_EXE after make layout)
import os
import sys

import klayout.lay as lay

GDS = "build/gds/cdac.gds"
PNG = "doc/cdac_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(69, 20), (70, 20), (71, 20), (89, 44), (70, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)

# only the array layers, so that the picture is readable at this size
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 900, 900, 0, 0, 0, view.box(), False)
print(f"wrote {PNG}, {os.path.getsize(PNG)} bytes", file=sys.stderr)
