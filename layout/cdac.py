import pathlib

import gdstk

MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET3: (70, 5), MET4: (71, 5)}

# grid
SITES = 49
PITCH = 2.5
CLOSE_PITCH = 1.86
RING_GAP = 3.0
UNIT = 1.0
RIM = 0.14
CUT = 0.2

# joints across a wide gap are narrow, to keep the top plate lines and the next column away;
# across a close gap the joint must fill the gap (capm.2b)
JOINT = 0.4

# the row lines of the top plate are joined only at the edges of the core (gap right of the
# column, first and last row), because a line in a gap couples onto the bottom-plate joints of
# both neighbouring columns and so favours the weights that have many joints; the short join
# reaches the part of the last row that the dummy of the sampling unit cuts off
JOINS = [(0, 1, 47), (47, 1, 47), (46, 46, 47)]

# tracks around the array from the inside out, with a grounded shield on either side of every
# line that no word corrects; B0 and BD leave at the bottom only and share the last track
TRACK_SPACE = 0.35
BUS_WIDTH = 0.5
SHIELD_WIDTH = 0.3
FIRST_SHIELD = 3.0
TRACKS = ["VSS", "B10", "B9", "B8", "B7", "VSS", "PA", "VSS", "PB", "VSS", "B6", "VSS", "B5", "VSS",
          "B4", "VSS", "B3", "VSS", "B2", "VSS", "B1", "VSS", "B0 BD", "VSS"]

# column pairs from the centre outward: (net, units) of the lower part of the left column,
# and the net that fills the rest of both columns
PAIRS = [
    ("B6", 64, "B10"), ("PA", 64, "B9"), ("PB", 64, "B10"), ("B5", 32, "B10"),
    ("B4", 16, "B10"), ("B3", 8, "B10"), ("B2", 4, "B10"), ("B1", 2, "B10"),
    ("BD", 2, "B10"), ("B7", 94, None), ("B9", 94, None), ("B8", 94, None),
    ("B10", 94, None), ("B9", 94, None), ("B7", 34, "B9"), ("B10", 94, None),
    ("B8", 94, None), ("B9", 94, None), ("B8", 68, "B10"), ("B10", 94, None),
    ("B9", 78, "B10"), ("B10", 94, None), ("VSS", 32, "B9"),
]

WEIGHTS = {"B10": 1024, "B9": 512, "B8": 256, "B7": 128, "B6": 64, "B5": 32, "B4": 16,
           "B3": 8, "B2": 4, "B1": 2, "B0": 1, "PA": 64, "PB": 64, "BD": 1}


def assign():
    core = SITES - 2
    middle = SITES // 2
    net = {}
    for distance, (first, units, rest) in enumerate(PAIRS, start=1):
        left, right = middle - distance, middle + distance
        height = units // 2
        mate = "VSS" if first == "BD" else first
        for row in range(1, core + 1):
            lower = row <= height
            net[left, row] = first if lower else rest
            net[right, core + 1 - row] = mate if lower else rest
    net[middle, 1] = "B0"
    for row in range(2, core + 1):
        net[middle, row] = "B10"
    return net


def site_x(column):
    return column * PITCH


# rows whose columns all keep one net across the gap are packed at the capm spacing
def row_positions(net):
    core = SITES - 2
    positions = [0.0, RING_GAP]
    for row in range(1, core):
        split = any(net[column, row] != net[column, row + 1] for column in range(1, core + 1))
        positions.append(positions[-1] + (PITCH if split else CLOSE_PITCH))
    positions.append(positions[-1] + RING_GAP)
    return positions


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.shapes = {}

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.setdefault(layer, []).append(
            gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def flush(self):
        for layer, boxes in self.shapes.items():
            merged = gdstk.boolean(boxes, [], "or", layer=layer[0], datatype=layer[1])
            self.cell.add(*merged)


def draw():
    net = assign()
    counts = {}
    for name in net.values():
        counts[name] = counts.get(name, 0) + 1
    for name, units in WEIGHTS.items():
        assert counts[name] == units, (name, counts[name])
    assert counts["VSS"] == 33

    library = gdstk.Library("cdac", unit=1e-6, precision=1e-9)
    cell = library.new_cell("cdac")
    art = Drawing(cell)
    last = SITES - 1
    core = SITES - 2
    site_y = row_positions(net)
    top_y = site_y[last] + UNIT
    right_x = site_x(last) + UNIT
    ring_edge = 1.5
    shield_cuts = []
    plane_holes = []
    feeders = {"bottom": [], "top": []}

    def plate(x, y):
        art.box(CAPM, x, y, x + UNIT, y + UNIT)
        art.box(MET3, x - RIM, y - RIM, x + UNIT + RIM, y + UNIT + RIM)
        art.cut(VIA3, x + 0.5, y + 0.5)

    # units of the core
    for column in range(1, last):
        x = site_x(column)
        for row in range(1, last):
            y = site_y[row]
            plate(x, y)
            name = net[column, row]
            if row < core and net[column, row + 1] == name:
                if site_y[row + 1] - y < PITCH:
                    art.box(MET3, x - RIM, y + UNIT, x + UNIT + RIM, site_y[row + 1])
                else:
                    art.box(MET3, x + 0.5 - JOINT / 2, y + UNIT, x + 0.5 + JOINT / 2, site_y[row + 1])
            if name == "VSS":
                art.box(MET4, x + 0.3, y + 0.3, x + 0.7, y + 0.7)
                for step in (-1, 1):
                    neighbour = row + step
                    if neighbour in (0, last) or net[column, neighbour] == "VSS":
                        low, high = sorted((y + 0.5, site_y[neighbour] + 0.5))
                        art.box(MET4, x + 0.3, low, x + 0.7, high)
                        if neighbour in (0, last):
                            edge = y if neighbour == 0 else y + UNIT
                            art.box(MET3, x - RIM, edge, x + UNIT + RIM, site_y[neighbour] + 0.5)

    # exits of the column parts at the ring ends
    for column in range(1, last):
        x = site_x(column)
        for row, side in ((1, "bottom"), (core, "top")):
            name = net[column, row]
            if name == "VSS":
                continue
            y = site_y[row]
            sign = -1 if side == "bottom" else 1
            edge = y if side == "bottom" else y + UNIT
            art.box(MET3, x - RIM, edge, x + UNIT + RIM, edge + sign * 0.55)
            art.cut(VIA2, x + 0.5, edge + sign * 0.35)
            art.box(MET2, x + 0.3, edge + sign * 0.165, x + 1.95, edge + sign * 0.535)
            shield_cuts.append(gdstk.rectangle((x, edge - 0.335), (x + 2.25, edge + 0.835))
                               if side == "top" else
                               gdstk.rectangle((x, edge - 0.835), (x + 2.25, edge + 0.335)))
            feeders[side].append((name, x + 1.75, edge + sign * 0.35))

    # ring of grounded dummies, each tied outward to the plane
    for column in range(SITES):
        for row in range(SITES):
            if 0 < column < last and 0 < row < last:
                continue
            x, y = site_x(column), site_y[row]
            plate(x, y)
            if row == 0:
                direction = (0, -1)
            elif row == last:
                direction = (0, 1)
            elif column == 0:
                direction = (-1, 0)
            else:
                direction = (1, 0)
            dx, dy = direction
            if dx and row < core and site_y[row + 1] - y < PITCH:
                art.box(MET3, x - RIM, y + UNIT, x + UNIT + RIM, site_y[row + 1])
            if dy:
                edge = y if dy < 0 else y + UNIT
                bound = -ring_edge if dy < 0 else top_y + ring_edge
                art.box(MET3, x - RIM, edge, x + UNIT + RIM, bound)
                art.cut(VIA3, x + 0.5, edge + dy * 0.4)
                art.box(MET4, x + 0.3, y + 0.5 - dy * 0.2, x + 0.7, edge + dy * 0.6)
                art.cut(VIA2, x + 0.5, edge + dy * 0.9)
            else:
                edge = x if dx < 0 else x + UNIT
                bound = -ring_edge if dx < 0 else right_x + ring_edge
                art.box(MET3, edge, y - RIM, bound, y + UNIT + RIM)
                art.cut(VIA3, edge + dx * 0.4, y + 0.5)
                art.box(MET4, x + 0.5 - dx * 0.2, y + 0.3, edge + dx * 0.6, y + 0.7)
                art.cut(VIA2, edge + dx * 0.9, y + 0.5)

    # top plate mesh: a line over every row, joined by lines in the column gaps
    for row in range(1, last):
        y = site_y[row]
        for column in range(1, last):
            if net[column, row] != "VSS":
                x = site_x(column)
                art.box(MET4, x - 0.75, y + 0.3, x + UNIT + 0.75, y + 0.7)
    for column, first, final in JOINS:
        x = site_x(column) + UNIT + 0.75
        art.box(MET4, x - 0.2, site_y[first] + 0.3, x + 0.2, site_y[final] + 0.7)
    wide = [row for row in range(1, core) if site_y[row + 1] - site_y[row] >= PITCH]
    gap = min(wide, key=lambda row: abs(row - core / 2))
    exit_y = (site_y[gap] + UNIT + site_y[gap + 1]) / 2
    art.box(MET4, site_x(last - 2) + UNIT + 0.55, exit_y - 0.2, right_x + ring_edge + 1.6, exit_y + 0.2)
    art.label(MET4, "TOP", right_x + ring_edge + 1.0, exit_y)

    # buses, their shields and the feeders that reach them
    far_right = right_x + ring_edge
    upper = {name for name, x, start in feeders["top"]}
    offsets = []
    for item in TRACKS:
        width = SHIELD_WIDTH if item == "VSS" else BUS_WIDTH
        if offsets:
            previous = SHIELD_WIDTH if TRACKS[len(offsets) - 1] == "VSS" else BUS_WIDTH
            offsets.append(offsets[-1] + (previous + width) / 2 + TRACK_SPACE)
        else:
            offsets.append(FIRST_SHIELD)
    wrapped = [index for index, item in enumerate(TRACKS) if item == "VSS" or set(item.split()) <= upper]
    outermost = offsets[max(wrapped)]
    track_of = {}

    for index, item in enumerate(TRACKS):
        distance = offsets[index]
        half = (SHIELD_WIDTH if item == "VSS" else BUS_WIDTH) / 2
        around = index in wrapped
        left = -distance if around else -outermost
        for side in ("bottom", "top"):
            if side == "top" and not around:
                continue
            y = -distance if side == "bottom" else top_y + distance
            if item == "VSS":
                art.box(MET4, left - half, y - half, far_right + 1.0, y + half)
                art.box(MET4, far_right + 0.35, y - 0.25, far_right + 0.85, y + 0.25)
                art.cut(VIA3, far_right + 0.6, y)
                continue
            for name in item.split():
                track_of[name] = index
                reach = [x for feeder, x, start in feeders[side] if feeder == name]
                start = left - half if around else min(reach) - 0.5
                art.box(MET4, start, y - half, max(reach) + 0.5, y + half)
                if not around:
                    art.label(MET4, name, min(reach), y)
        if around:
            art.box(MET4, left - half, -distance, left + half, top_y + distance)
            if item != "VSS":
                art.label(MET4, item, left, top_y / 2)

    for side, sign in (("bottom", -1), ("top", 1)):
        for name, x, start in feeders[side]:
            distance = offsets[track_of[name]]
            y = -distance if side == "bottom" else top_y + distance
            end = y - sign * 0.2
            art.box(MET2, x - 0.2, start, x + 0.2, end)
            island = (y + sign * 0.25, y - sign * 0.65)
            art.box(MET3, x - 0.25, island[0], x + 0.25, island[1])
            art.cut(VIA3, x, y)
            art.cut(VIA2, x, y - sign * 0.4)
            shield_cuts.append(gdstk.rectangle((x - 0.5, min(start, end) - 0.3), (x + 0.5, max(start, end) + 0.3)))
            plane_holes.append(gdstk.rectangle((x - 0.65, min(island) - 0.4), (x + 0.65, max(island) + 0.4)))

    # grounded plane on met3 outside the array and shield on met2 under everything
    extent = ((-outermost - 1.0, -offsets[-1] - 1.0), (far_right + 1.6, top_y + outermost + 1.0))
    inner = gdstk.rectangle((-ring_edge, -ring_edge), (right_x + ring_edge, top_y + ring_edge))
    plane = gdstk.boolean(gdstk.rectangle(*extent), [inner] + plane_holes, "not", layer=MET3[0], datatype=MET3[1])
    art.shapes.setdefault(MET3, []).extend(plane)
    shield = gdstk.boolean(gdstk.rectangle(*extent), shield_cuts, "not", layer=MET2[0], datatype=MET2[1])
    art.shapes.setdefault(MET2, []).extend(shield)
    art.label(MET3, "VSS", far_right + 1.0, top_y / 2)

    art.flush()
    return library


def main():
    output = pathlib.Path("build/gds/cdac.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(output)


if __name__ == "__main__":
    main()
