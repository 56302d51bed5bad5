# makes doc/comparator_layout.png from build/gds/preamp.gds and build/gds/latch.gds
# (run with $PYTHON_EXE after make layout)
import os
import sys

import klayout.db as db
import klayout.lay as lay

PARTS = ["build/gds/preamp.gds", "build/gds/latch.gds"]
GDS = "build/gds/comparator_view.gds"
PNG = "doc/comparator_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}
SPACE = 5.0

# the two blocks side by side, preamp on the left, in one view
layout = db.Layout()
for path in PARTS:
    layout.read(path)
top = layout.create_cell("comparator")
x = 0.0
for name in ("preamp", "latch"):
    cell = layout.cell(name)
    box = cell.dbbox()
    shift = db.DTrans(x - box.left, -box.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), shift))
    x += box.width() + SPACE
layout.write(GDS)
frame = top.dbbox().enlarged(2.0, 2.0)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.active_cellview().cell_name = "comparator"

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 1000, int(1000 * frame.height() / frame.width()), 0, 0, 0, frame, False)
print(f"wrote {PNG}, {os.path.getsize(PNG)} bytes", file=sys.stderr)
