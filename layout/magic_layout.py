import hashlib
import os
import pathlib
import subprocess
import sys

import gdstk

GRID = 0.005

# contact boxes as magic paints them, large enough that every cut keeps its enclosure
VIA_SIZE = {"viali": 0.34, "via1": 0.32, "via2": 0.4, "via3": 0.4}
METALS = {67, 68, 69, 70}
METAL1 = 68
LOCAL = 67


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def magicrc():
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "sky130A/libs.tech/magic/sky130A.magicrc")
    if not root or not os.path.isfile(path):
        raise SystemExit(f"layout: PDK_ROOT must name the folder that holds sky130A (no {path})")
    return path


def run_magic(script, folder):
    path = pathlib.Path(folder) / "draw.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), str(path)],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "Error" in result.stderr:
        raise SystemExit(f"magic failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def gencell(kind, params):
    words = " ".join(f"{key} {value}" for key, value in params.items())
    return (f"set p [dict merge [sky130::{kind}_defaults] {{{words}}}]\n"
            f"magic::gencell_create {kind} sky130 $p\n")


# metal boxes of one generated device in its own coordinates
class Shape:
    def __init__(self, bbox, metals, origin):
        self.bbox = bbox
        self.metals = metals
        self.origin = origin

    def boxes(self, layer):
        return self.metals.get(layer, [])


# each distinct device is generated once in a cell of its own and read back from its gds
def shapes_of(devices, folder):
    script = ["box 0 0 0 0"]
    names = {}
    for key, (kind, params) in devices.items():
        name = "probe_" + hashlib.sha1(repr((kind, sorted(params.items()))).encode()).hexdigest()[:8]
        names[key] = name
        script.append(f"load {name} -silent\nbox 0 0 0 0\n" + gencell(kind, params)
                      + f"gds write {name}.gds")
    run_magic("\n".join(script), folder)
    found = {}
    for key, name in names.items():
        library = gdstk.read_gds(os.path.join(folder, name + ".gds"))
        reference = library.top_level()[0].references[0]
        cell = reference.cell
        metals = {}
        for polygon in cell.polygons:
            if polygon.datatype == 20 and polygon.layer in METALS:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                metals.setdefault(polygon.layer, []).append(tuple(round(float(v), 3) for v in (x0, y0, x1, y1)))
        (x0, y0), (x1, y1) = cell.bounding_box()
        origin = tuple(round(float(v), 3) for v in reference.origin)
        found[key] = Shape(tuple(round(float(v), 3) for v in (x0, y0, x1, y1)), metals, origin)
    return found


class Device:
    def __init__(self, shape, x, y):
        self.shape = shape
        self.x = x
        self.y = y

    def moved(self, box):
        x0, y0, x1, y1 = box
        return (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)

    # a transistor's source and drain strips in metal 1, left to right
    def strips(self):
        tall = [b for b in self.shape.boxes(METAL1) if b[3] - b[1] > b[2] - b[0]]
        return [self.moved(b) for b in sorted(tall)]

    # gate pads in metal 1, bottom and top
    def gates(self):
        wide = [b for b in self.shape.boxes(METAL1) if b[2] - b[0] >= b[3] - b[1]]
        inner = sorted(wide, key=lambda b: abs(b[1] + b[3]))[:2]
        return [self.moved(b) for b in sorted(inner, key=lambda b: b[1])]

    # guard ring sides in metal 1 (bottom and top)
    def ring(self):
        wide = [b for b in self.shape.boxes(METAL1) if b[2] - b[0] >= b[3] - b[1]]
        outer = sorted(wide, key=lambda b: -abs(b[1] + b[3]))[:2]
        return [self.moved(b) for b in sorted(outer, key=lambda b: b[1])]

    def core(self):
        x0, _, x1, _ = self.shape.bbox
        return (x1 - x0) / 2

    # a strip tied to its guard ring in local interconnect, no taller than the strip so that
    # it keeps clear of the gate pads
    def tie(self, art, strip):
        sides = [b for b in self.shape.boxes(LOCAL) if b[3] - b[1] > b[2] - b[0]]
        centre = (strip[0] + strip[2]) / 2
        outward = -1 if centre < self.x else 1
        ring = max(sides, key=lambda b: outward * (b[0] + b[2]))
        reach = min(1.0, (strip[3] - strip[1]) / 2 + 0.02)
        middle = (strip[1] + strip[3]) / 2
        art.paint("li", centre, middle - reach, self.x + (ring[0] + ring[2]) / 2, middle + reach)


class Drawing:
    def __init__(self, name, folder):
        self.name = name
        self.folder = folder
        self.lines = [f"load {name} -silent", "box 0 0 0 0"]

    # the generator puts the corner of the new instance at the box, so the box is set back by
    # the origin that a probe placed at zero got
    def place(self, shape, kind, params, x, y):
        x, y = snap(x - shape.origin[0]), snap(y - shape.origin[1])
        self.lines.append(f"box {x}um {y}um {x}um {y}um")
        self.lines.append(gencell(kind, params).rstrip())
        return Device(shape, snap(x + shape.origin[0]), snap(y + shape.origin[1]))

    def paint(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.lines.append(f"box {x0}um {y0}um {x1}um {y1}um\npaint {layer}")

    def via(self, kind, x, y):
        half = VIA_SIZE[kind] / 2
        self.paint(kind, x - half, y - half, x + half, y + half)

    # metal 1 pad and a cut to metal 2
    def drop(self, x, y):
        self.paint("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.via("via1", x, y)

    def label(self, text, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.lines.append(f"box {x0}um {y0}um {x1}um {y1}um\nlabel {text} FreeSans 0.2um 0 0 0 c {layer}")

    # the path is braced for Tcl, which would otherwise split it at a space and write nothing
    def write(self, gds):
        gds = pathlib.Path(gds).resolve()
        gds.unlink(missing_ok=True)
        self.lines.append(f"select top cell\nport makeall\nsave {self.name}\ngds write {{{gds}}}")
        log = run_magic("\n".join(self.lines), self.folder)
        if not gds.is_file():
            raise SystemExit(f"layout: magic wrote no {gds}")
        return log


def output(default):
    path = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else default)
    path.parent.mkdir(parents=True, exist_ok=True)
    return path
