# makes doc/comparator_layout.png from build/gds/preamp.gds and build/gds/latch.gds
# (run with $PYTHON_EXE after make layout)
import klayout.db as db

from plot import render

PARTS = ["build/gds/preamp.gds", "build/gds/latch.gds"]
GDS = "build/gds/comparator_view.gds"
PNG = "doc/comparator_layout.png"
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

render(GDS, PNG, SHOWN, 1000, int(1000 * frame.height() / frame.width()), frame, "comparator")
