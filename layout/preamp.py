import sys
import tempfile

import magic_layout as ml

GDS = "build/gds/preamp.gds"

PFET = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_high_po_0p69"
RING = dict(nf=1, guard=1, viagt=100, viagb=100)
DEVICES = {
    "pair": (PFET, dict(w=12, l=1, **RING)),
    "tail": (PFET, dict(w=7.5, l=1, **RING)),
    "load": (RESISTOR, dict(w=0.69, l=32, nx=6, snake=1, guard=1, viagt=100)),
}

# rows from the bottom: the tail, then the pair in common centroid, each row closed by dummies
# (D); A is the inp device, B the inn device
ROWS = ["DTTTTD", "DABBAD", "DBAABD"]
PITCH = 3.3
GAP = 0.6
TRACK = 0.3
LINE = 0.4

# gate lines of the pair rows (top, bottom) and their output tracks (upper, lower)
GATE_LINES = [("INP", "INN"), ("INN", "INP")]
OUTPUT_TRACKS = [("OUTN", "OUTP"), ("OUTP", "OUTN")]

# metal 3 columns outside the rows, the right side mirrors the left
COLUMNS = {"tail": 10.5, "output": 11.5, "gate": 12.5}


def draw(folder):
    shapes = ml.shapes_of(DEVICES, folder)
    art = ml.Drawing("preamp", folder)

    def width(key):
        return DEVICES[key][1]["w"]

    def half_height(key):
        x0, y0, x1, y1 = shapes[key].bbox
        return (y1 - y0) / 2

    # row centres
    keys = ["tail", "pair", "pair"]
    centres = [0.0]
    for below, above in zip(keys, keys[1:]):
        centres.append(centres[-1] + half_height(below) + GAP + half_height(above))

    def column_x(column):
        return (column - 2.5) * PITCH

    def track(x0, x1, y):
        art.paint("m2", x0, y - TRACK / 2, x1, y + TRACK / 2)

    def drop(x, y):
        art.drop(x, y)

    # devices, with every dummy tied to the ring on all terminals
    placed = []
    for row, (key, pattern) in enumerate(zip(keys, ROWS)):
        line = []
        for column, role in enumerate(pattern):
            device = art.place(shapes[key], *DEVICES[key], column_x(column), centres[row])
            line.append((role, device))
            if role == "D":
                tie_dummy(art, device)
        placed.append(line)

    # vdd: bands of metal 1 between the rings of neighbouring rows
    for row in range(len(keys) - 1):
        top = placed[row][0][1].ring()[1]
        bottom = placed[row + 1][0][1].ring()[0]
        left = placed[row][0][1].ring()[1][0]
        right = placed[row][-1][1].ring()[1][2]
        art.paint("m1", left, top[1], right, bottom[3])
    band = placed[0][0][1].ring()[1]
    art.label("VDD", "m1", -1, band[1], 1, placed[1][0][1].ring()[0][3])

    # tail row: sources to the ring, drains to the tail track, gates on the pb line
    tail_y = centres[0] + 1.5
    gate_y = centres[0] + width("tail") / 2 + 0.32
    for column, (role, device) in enumerate(placed[0]):
        if role != "T":
            continue
        left, right = device.strips()
        source, drain = (left, right) if column < 3 else (right, left)
        device.tie(art, source)
        drop((drain[0] + drain[2]) / 2, tail_y)
        pad = device.gates()[1]
        drop((pad[0] + pad[2]) / 2, gate_y)
    edge = COLUMNS["tail"] + 0.3
    track(-edge, edge, tail_y)
    outer = placed[0][-1][1].moved(shapes["tail"].bbox)[2]
    track(-outer, outer, gate_y)
    art.label("PB", "m2", -0.5, gate_y - 0.1, 0.5, gate_y + 0.1)
    tail_points = [tail_y]

    # pair rows
    output_points = {"OUTP": [], "OUTN": []}
    gate_points = {"INP": [], "INN": []}
    nets = {"A": ("INP", "OUTN"), "B": ("INN", "OUTP")}
    for index, row in enumerate((1, 2)):
        centre = centres[row]
        upper_gate, lower_gate = GATE_LINES[index]
        upper_out, lower_out = OUTPUT_TRACKS[index]
        gate_y = {upper_gate: centre + width("pair") / 2 + 0.32, lower_gate: centre - width("pair") / 2 - 0.32}
        out_y = {upper_out: centre + 1.5, lower_out: centre - 1.5}
        tail_y = centre + 4.5
        reach_of = {"OUTP": 0.0, "OUTN": 0.0}
        for column, (role, device) in enumerate(placed[row]):
            if role == "D":
                continue
            gate, output = nets[role]
            left, right = device.strips()
            drain, source = (left, right) if column < 3 else (right, left)
            drop((source[0] + source[2]) / 2, tail_y)
            drop((drain[0] + drain[2]) / 2, out_y[output])
            reach_of[output] = max(reach_of[output], abs(drain[0] + drain[2]) / 2 + 0.3)
            pad = device.gates()[1 if gate == upper_gate else 0]
            drop((pad[0] + pad[2]) / 2, gate_y[gate])
        track(-edge, edge, tail_y)
        tail_points.append(tail_y)
        for net, sign in (("OUTP", -1), ("OUTN", 1)):
            reach = COLUMNS["output"] + 0.3
            track(sign * reach, -sign * reach_of[net], out_y[net])
            output_points[net].append(out_y[net])
        for net, sign in (("INP", -1), ("INN", 1)):
            reach = COLUMNS["gate"] + 0.3
            track(sign * reach, -sign * outer, gate_y[net])
            gate_points[net].append(gate_y[net])

    # loads beside the rows, each mirrored about the centre line
    load_half = (shapes["load"].bbox[2] - shapes["load"].bbox[0]) / 2
    load_centre_x = COLUMNS["gate"] + 2.0 + load_half
    top_y = centres[-1] + half_height("pair") + 1.5
    load_centre_y = top_y - shapes["load"].boxes(ml.METAL1)[0][3]
    terminals = sorted(b for b in shapes["load"].boxes(ml.LOCAL) if b[3] - b[1] < 5 and b[2] - b[0] < 1)
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        load = art.place(shapes["load"], *DEVICES["load"], sign * load_centre_x, load_centre_y)
        inner = load.moved(terminals[1] if sign < 0 else terminals[0])
        outer_end = load.moved(terminals[0] if sign < 0 else terminals[1])
        x = (inner[0] + inner[2]) / 2
        y = (inner[1] + inner[3]) / 2
        art.via("viali", x, y)
        drop(x, y)
        column = sign * COLUMNS["output"]
        art.paint("m2", x, y - TRACK / 2, column, y + TRACK / 2)
        output_points[net].append(y)
        # the far end goes to the guard ring in local interconnect
        ring_x = outer_end[0] - 0.6 if sign < 0 else outer_end[2] + 0.6
        art.paint("li", ring_x, y - 0.3, (outer_end[0] + outer_end[2]) / 2, y + 0.3)
        ring = load.moved(shapes["load"].boxes(ml.METAL1)[0])
        drop(sign * load_centre_x, (ring[1] + ring[3]) / 2)
    ring_y = (ring[1] + ring[3]) / 2
    art.paint("m2", -load_centre_x - 0.2, ring_y - TRACK / 2, load_centre_x + 0.2, ring_y + TRACK / 2)
    art.label("VSS", "m2", -0.5, ring_y - 0.1, 0.5, ring_y + 0.1)

    # metal 3 columns
    def column_line(net, x, points):
        low, high = min(points), max(points)
        art.paint("m3", x - LINE / 2, low - 0.2, x + LINE / 2, high + 0.2)
        for y in points:
            art.via("via2", x, y)
        art.label(net, "m3", x - 0.1, low, x + 0.1, low + 0.4)

    for sign in (-1, 1):
        column_line("tail", sign * COLUMNS["tail"], tail_points)
    column_line("OUTP", -COLUMNS["output"], output_points["OUTP"])
    column_line("OUTN", COLUMNS["output"], output_points["OUTN"])
    column_line("INP", -COLUMNS["gate"], gate_points["INP"])
    column_line("INN", COLUMNS["gate"], gate_points["INN"])

    # one well over every pmos
    first = placed[0][0][1].moved(shapes["tail"].bbox)
    last = placed[-1][-1][1].moved(shapes["pair"].bbox)
    art.paint("nwell", first[0], first[1], last[2], last[3])
    return art


def tie_dummy(art, device):
    for strip in device.strips():
        device.tie(art, strip)
    pad = device.gates()[1]
    art.paint("m1", device.x - 0.3, pad[1] + 0.1, device.x + 0.3, device.ring()[1][1] + 0.1)


def main():
    gds = ml.output(GDS)
    with tempfile.TemporaryDirectory(prefix="preamp_") as folder:
        draw(folder).write(gds)
    print(f"wrote {gds}", file=sys.stderr)


if __name__ == "__main__":
    main()
