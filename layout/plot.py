# makes doc/cdac_layout.png from build/gds/cdac.gds (run with $PYTHON_EXE after make layout)
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
ARRAY_LAYERS = {(69, 20), (70, 20), (71, 20), (89, 44), (70, 44)}


def render(gds, png, shown, width, height, frame=None, cell=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    if cell:
        view.active_cellview().cell_name = cell

    # only the listed layers, so that the picture is readable at this size
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, frame or view.box(), False)
    print(f"wrote {png}, {os.path.getsize(png)} bytes", file=sys.stderr)


if __name__ == "__main__":
    render("build/gds/cdac.gds", "doc/cdac_layout.png", ARRAY_LAYERS, 900, 900)
