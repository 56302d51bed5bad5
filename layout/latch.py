import sys
import tempfile

import magic_layout as ml

GDS = "build/gds/latch.gds"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RING = dict(nf=1, guard=1, viagt=100, viagb=100)

# name: model, w, l, gate, source, drain, as in spice/latch.spice; the tail switch and the
# equalizer are drawn as two mirrored halves, so that the tail node is as close to dp as to dn
# and lp sees the same equalizer as ln
DEVICES = {
    "xbn1": (NFET, 0.42, 0.15, "CLK", "VSS", "clkb"),
    "xbp1": (PFET, 0.84, 0.15, "CLK", "VDD", "clkb"),
    "xbn2": (NFET, 1, 0.15, "clkb", "VSS", "clki"),
    "xbp2": (PFET, 2, 0.15, "clkb", "VDD", "clki"),
    "xtaila": (PFET, 2, 0.15, "clki", "VDD", "tail"),
    "xtailb": (PFET, 2, 0.15, "clki", "VDD", "tail"),
    "xinp": (PFET_LVT, 4, 0.35, "INP", "tail", "dp"),
    "xinn": (PFET_LVT, 4, 0.35, "INN", "tail", "dn"),
    "xcp": (PFET, 2, 0.15, "ln", "dp", "lp"),
    "xcn": (PFET, 2, 0.15, "lp", "dn", "ln"),
    "xnp": (NFET, 1, 0.15, "ln", "VSS", "lp"),
    "xnn": (NFET, 1, 0.15, "lp", "VSS", "ln"),
    "xrdp": (NFET, 0.5, 0.15, "clki", "VSS", "dp"),
    "xrdn": (NFET, 0.5, 0.15, "clki", "VSS", "dn"),
    "xrlp": (NFET, 0.5, 0.15, "clki", "VSS", "lp"),
    "xrln": (NFET, 0.5, 0.15, "clki", "VSS", "ln"),
    "xeqa": (NFET, 0.42, 0.15, "clki", "ln", "lp"),
    "xeqb": (NFET, 0.42, 0.15, "clki", "lp", "ln"),
    "xon1": (NFET, 0.42, 0.15, "lp", "VSS", "lpb"),
    "xop1": (PFET, 1.68, 0.15, "lp", "VDD", "lpb"),
    "xon2": (NFET, 0.42, 0.15, "ln", "VSS", "lnb"),
    "xop2": (PFET, 1.68, 0.15, "ln", "VDD", "lnb"),
    "xsetq": (PFET, 1.68, 0.15, "lnb", "VDD", "q"),
    "xsetqb": (PFET, 1.68, 0.15, "lpb", "VDD", "qb"),
    "xholdqp": (PFET, 1, 0.15, "qb", "VDD", "q"),
    "xholdqn": (NFET, 0.42, 0.5, "qb", "VSS", "q"),
    "xholdqbp": (PFET, 1, 0.15, "q", "VDD", "qb"),
    "xholdqbn": (NFET, 0.42, 0.5, "q", "VSS", "qb"),
    "xcompn": (NFET, 0.84, 0.15, "qb", "VSS", "COMP"),
    "xcompp": (PFET, 1.68, 0.15, "qb", "VDD", "COMP"),
}

# rows from the centre line outward; each left device has its mirror image on the right. The
# output buffer sits outside the left half and the clock buffer outside the right half
PMOS_HALF = [("xtaila", "xtailb"), ("xinp", "xinn"), ("xcp", "xcn"), ("xop1", "xop2"), ("xsetqb", "xsetq"), ("xholdqbp", "xholdqp")]
NMOS_HALF = [("xeqa", "xeqb"), ("xnp", "xnn"), ("xrdp", "xrdn"), ("xrlp", "xrln"), ("xon1", "xon2"), ("xholdqbn", "xholdqn")]
PMOS_ENDS = (["xcompp"], ["xbp1", "xbp2"])
NMOS_ENDS = (["xcompn"], ["xbn1", "xbn2"])
CENTRE_GAP = {"pmos": 0.9, "nmos": 1.5}

# tracks from the top; mirrored nets share one, and lp and ln each have a part on their own
# side (own) and a part under the other side's gates (cross), joined by a crossing at the centre,
# with a grounded shield between the two.
# qb and q are kept at opposite ends with an empty slot (None) beside q, because with q next to
# qb the extracted comparator kicked q 0.1 V past VDD at tt when qb rose
TRACK_ORDER = ["qb", "CLK", "clkb", "INP", "tail", "clki", "dp", "own", "shield", "cross", "lpb", "COMP", None, "q"]
SHARED = {"INN": "INP", "dn": "dp", "lnb": "lpb"}
MIRROR = {"q": "qb", "qb": "q"}

# the clock buffer drives clki from the right end, and its track is carried as far to the left,
# so that the stubs of both halves cross the same length of it
SYMMETRIC = {"clki"}
CROSS_NEAR = 0.5
CROSS_FAR = 1.3

GAP = 1.6
EAR = 0.35
TRACK = 0.4
TRACK_PITCH = 1.0
STUB = 0.3
CLEAR = 1.2


def shape_key(name):
    model, w, l = DEVICES[name][:3]
    return (model, w, l)


def draw(folder):
    keys = {shape_key(name) for name in DEVICES}
    shapes = ml.shapes_of({key: (key[0], dict(w=key[1], l=key[2], **RING)) for key in keys}, folder)
    art = ml.Drawing("latch", folder)

    def shape(name):
        return shapes[shape_key(name)]

    def width(name):
        x0, _, x1, _ = shape(name).bbox
        return x1 - x0

    def params(name):
        model, w, l = DEVICES[name][:3]
        return model, dict(w=w, l=l, **RING)

    # x of every device: centre, then the halves outward, then the buffers
    def row_positions(half, ends, edge):
        positions = {}
        for left, right in half:
            x = edge + width(left) / 2
            positions[left] = -x
            positions[right] = x
            edge = x + width(left) / 2 + GAP
        for side, names in zip((-1, 1), ends):
            reach = edge
            for name in names:
                x = reach + width(name) / 2
                positions[name] = side * x
                reach = x + width(name) / 2 + GAP
        return positions

    pmos_x = row_positions(PMOS_HALF, PMOS_ENDS, CENTRE_GAP["pmos"])
    nmos_x = row_positions(NMOS_HALF, NMOS_ENDS, CENTRE_GAP["nmos"])
    right_half = {right for _, right in PMOS_HALF + NMOS_HALF}

    # pmos above the channel with their lower edges in line, nmos below with their upper edges
    # in line, so that the rings facing the channel form the supply bands; the nmos row is
    # first laid out at zero and moved down once the channel is known
    plan = {}
    for name, x in pmos_x.items():
        plan[name] = ml.Device(shape(name), x, -shape(name).bbox[1])
    for name, x in nmos_x.items():
        plan[name] = ml.Device(shape(name), x, -shape(name).bbox[3])

    # terminals: the gate pad that faces the channel, and an ear from each strip
    terminals = []
    for name, device in plan.items():
        model, _, _, gate, source, drain = DEVICES[name]
        pmos = model != NFET
        left, right = device.strips()
        nets = (drain, source) if name in right_half else (source, drain)
        for strip, net, side in ((left, nets[0], -1), (right, nets[1], 1)):
            terminals.append((name, "strip", strip, net, side, pmos))
        pads = device.gates()
        terminals.append((name, "gate", pads[0] if pmos else pads[1], gate, 0, pmos))

    def stub_x(name, kind, box, side):
        device = plan[name]
        if kind == "gate":
            return (box[0] + box[2]) / 2
        return device.x + side * (device.core() + EAR)

    stubs = [(net, stub_x(name, kind, box, side), pmos)
             for name, kind, box, net, side, pmos in terminals
             if net not in ("VDD", "VSS")]

    # tracks in metal 3; stubs come down from the pmos in metal 4 and up from the nmos in
    # metal 2, so that the two rows never meet
    pmos_floor = min(plan[name].moved(shape(name).bbox)[1] for name in pmos_x)
    track_y = {name: pmos_floor - CLEAR - index * TRACK_PITCH for index, name in enumerate(TRACK_ORDER)}
    nmos_ceiling = track_y[TRACK_ORDER[-1]] - CLEAR
    for name in nmos_x:
        plan[name].y += nmos_ceiling

    placed = {}
    for name, device in plan.items():
        placed[name] = art.place(shape(name), *params(name), device.x, device.y)

    stubs = []
    for name, kind, box, net, side, pmos in terminals:
        device = placed[name]
        if not pmos:
            box = (box[0], box[1] + nmos_ceiling, box[2], box[3] + nmos_ceiling)
        supply = "VDD" if pmos else "VSS"
        if kind == "gate":
            x = (box[0] + box[2]) / 2
            y = (box[1] + box[3]) / 2 + (-0.065 if pmos else 0.065)
            art.drop(x, y)
            stubs.append((net, x, y, pmos))
            # the pad on the far side is too small alone for metal 1's minimum area
            far = device.gates()[1 if pmos else 0]
            middle = (far[1] + far[3]) / 2 + (0.065 if pmos else -0.065)
            art.paint("m1", x - 0.16, middle - 0.16, x + 0.16, middle + 0.16)
            continue
        centre_x = (box[0] + box[2]) / 2
        centre_y = (box[1] + box[3]) / 2
        if net == supply:
            device.tie(art, box)
            continue
        x = stub_x(name, kind, box, side)
        art.paint("m1", centre_x, centre_y - 0.115, x, centre_y + 0.115)
        art.drop(x, centre_y)
        stubs.append((net, x, centre_y, pmos))

    # supply bands along the rings that face the channel
    for names, index, net in ((pmos_x, 0, "VDD"), (nmos_x, 1, "VSS")):
        rings = [placed[name].ring()[index] for name in names]
        art.paint("m1", min(r[0] for r in rings), rings[0][1], max(r[2] for r in rings), rings[0][3])
        art.label(net, "m1", -0.5, rings[0][1], 0.5, rings[0][3])

    spans = {}
    for net, x, y, pmos in stubs:
        track = track_of(net, x)
        target = track_y[track]
        if pmos:
            art.via("via2", x, y)
            art.paint("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            art.via("via3", x, y)
            art.paint("m4", x - STUB / 2, y, x + STUB / 2, target)
            art.via("via3", x, target)
        else:
            art.paint("m2", x - STUB / 2, y, x + STUB / 2, target)
            art.via("via2", x, target)
        spans.setdefault((track, net), []).append(x)

    # lp leaves its own part at -near and goes down in metal 2 to the cross part on the right;
    # ln leaves its own part at +near and crosses over in metal 4 to its cross part at -far
    own, cross, middle = track_y["own"], track_y["cross"], (track_y["own"] + track_y["cross"]) / 2
    spans["own", "lp"].append(-CROSS_NEAR)
    spans["cross", "lp"].append(-CROSS_NEAR)
    spans["own", "ln"].append(CROSS_NEAR)
    spans["cross", "ln"].append(-CROSS_FAR)
    art.via("via2", -CROSS_NEAR, own)
    art.paint("m2", -CROSS_NEAR - STUB / 2, own, -CROSS_NEAR + STUB / 2, cross)
    art.via("via2", -CROSS_NEAR, cross)
    half = TRACK / 2
    art.via("via3", CROSS_NEAR, own)
    art.paint("m4", CROSS_NEAR - half, own, CROSS_NEAR + half, middle)
    art.paint("m4", -CROSS_FAR - half, middle - half, CROSS_NEAR + half, middle + half)
    art.paint("m4", -CROSS_FAR - half, middle, -CROSS_FAR + half, cross)
    art.via("via3", -CROSS_FAR, cross)

    for (track, net), xs in spans.items():
        if net in MIRROR:
            xs = xs + [-x for x in spans.get((track_of(MIRROR[net], 0), MIRROR[net]), [])]
        if net in SYMMETRIC:
            xs = xs + [-x for x in xs]
        y = track_y[track]
        low, high = min(xs) - 0.2, max(xs) + 0.2
        if high - low < 0.8:
            # a track with one stub is lengthened away from the centre for metal 3's minimum area
            low, high = (low - 0.4, high) if low < 0 else (low, high + 0.4)
        art.paint("m3", low, y - TRACK / 2, high, y + TRACK / 2)
        if net in ("CLK", "COMP", "INP", "INN"):
            art.label(net, "m3", xs[0] - 0.1, y - 0.1, xs[0] + 0.1, y + 0.1)

    # shield, tied to the nmos band at the centre
    reach = [x for (track, _), xs in spans.items() if track in ("own", "cross") for x in xs]
    shield = track_y["shield"]
    art.paint("m3", min(reach) - 0.2, shield - TRACK / 2, max(reach) + 0.2, shield + TRACK / 2)
    art.via("via2", 0, shield)
    band = placed[NMOS_HALF[0][0]].ring()[1]
    art.paint("m2", -STUB / 2, band[1], STUB / 2, shield)
    art.drop(0, (band[1] + band[3]) / 2)

    # one well over the pmos row
    boxes = [placed[name].moved(shape(name).bbox) for name in pmos_x]
    art.paint("nwell", min(b[0] for b in boxes), min(b[1] for b in boxes),
              max(b[2] for b in boxes), max(b[3] for b in boxes))
    return art


def track_of(net, x):
    if net in ("lp", "ln"):
        return "own" if (net == "lp") == (x < 0) else "cross"
    return SHARED.get(net, net)


def main():
    gds = ml.output(GDS)
    with tempfile.TemporaryDirectory(prefix="latch_") as folder:
        draw(folder).write(gds)
    print(f"wrote {gds}", file=sys.stderr)


if __name__ == "__main__":
    main()
