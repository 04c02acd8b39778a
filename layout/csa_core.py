import sys

import klayout.db as db

# devices: name, model, w (um, total), l, fingers (segments of a resistor), nets
# nets are d g s b for a mos, plus minus body for a resistor, top bottom for a mim
PORTS = "in csa vdd vddi vss vbp vcp vcn vbn vbf".split()
DEVICES = [
    ("xm1", "pfet_01v8_lvt", 250, 1, 25, "fold in vddi vddi"),
    ("xm2", "nfet_01v8", 354, 4, 59, "fold vbn sink vss"),
    ("xm3", "nfet_01v8", 40, 0.5, 4, "core vcn fold vss"),
    ("xm5", "pfet_01v8_lvt", 12.5, 1, 1, "ld vbp vdd vdd"),
    ("xm6", "pfet_01v8_lvt", 160, 0.5, 16, "core vcp ld vdd"),
    ("xm7", "pfet_01v8_lvt", 40, 1, 4, "vss fg csa csa"),
    ("xm8", "pfet_01v8_lvt", 100, 1, 10, "csa vbf vdd vdd"),
    ("xm9", "pfet_01v8_lvt", 12, 1, 1, "shift vbf vdd vdd"),
    ("xm10", "pfet_01v8_lvt", 1.4, 1, 1, "fg fg shift shift"),
    ("xm11", "nfet_01v8", 4, 16, 1, "fg nd vss vss"),
    ("xm12", "pfet_01v8_lvt", 2, 1, 1, "nd vbf vdd vdd"),
    ("xm13", "nfet_01v8", 4, 16, 1, "nd nd vss vss"),
    ("xrs", "res_high_po", 2, 5.35, 1, "sink vss vss"),
    ("xrsh", "res_high_po", 0.35, 147.21, 7, "shift core vss"),
    ("xcc", "cap_mim_m3_1", 31.5, 31.5, 1, "core vss"),
    ("xcsh", "cap_mim_m3_1", 44.8, 44.8, 1, "shift core"),
    ("xcfg", "cap_mim_m3_1", 31.6, 31.6, 1, "fg shift"),
]
DEV = {name: (model, w, l, nf, nets.split()) for name, model, w, l, nf, nets in DEVICES}

L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "m3pin": (70, 16),
}

# cuts: size, space, enclosure by the lower and the upper layer
CUT = {
    "licon": (0.17, 0.17, 0.06, 0.08), "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085), "via2": (0.2, 0.2, 0.085, 0.065),
    "via3": (0.2, 0.2, 0.09, 0.065),
}

SD = 0.45     # source/drain strip between gates
BUS = 0.8     # buses, drops and trunks
RING = 0.8    # guard ring metal
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ormex_csa")
layer = {key: layout.layer(*value) for key, value in L.items()}
wires = {}    # (layer, net) -> region, to check that no two nets touch


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, key, x1, y1, x2, y2):
    cell.shapes(layer[key]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(cell, key, x1, y1, x2, y2, pitch=None):
    """fill a box with cuts, keeping the larger of the two enclosures on every side"""
    size, space, low, high = CUT[key]
    enc = max(low, high)
    pitch = pitch or size + space
    nx = max(1, int((x2 - x1 - 2 * enc - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * enc - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, key, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def note(net, key, x1, y1, x2, y2):
    box = db.Box(*(int(round(v * 1000)) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
    wires.setdefault((key, net), db.Region()).insert(box)


# drawing functions

def ring(cell, box, tap):
    """tap ring (ptap or ntap) around box: tap, li, met1; returns the met1 frame's long sides"""
    x1, y1, x2, y2 = box.left - RING, box.bottom - RING, box.right + RING, box.top + RING
    implant = "psdm" if tap == "ptap" else "nsdm"
    tw = 0.41
    for a, b, c, d in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                       (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
        rect(cell, "m1", a, b, c, d)
        mx, my = (a + c) / 2, (b + d) / 2
        if c - a > d - b:
            rect(cell, "tap", a + (RING - tw) / 2, my - tw / 2, c - (RING - tw) / 2, my + tw / 2)
            rect(cell, implant, a + (RING - tw) / 2 - 0.125, my - tw / 2 - 0.125, c - (RING - tw) / 2 + 0.125, my + tw / 2 + 0.125)
            rect(cell, "li", a + (RING - tw) / 2, my - 0.125, c - (RING - tw) / 2, my + 0.125)
            cuts(cell, "licon", a + RING, my - 0.2, c - RING, my + 0.2, pitch=0.5)
            cuts(cell, "mcon", a + RING, my - 0.2, c - RING, my + 0.2, pitch=0.5)
        else:
            rect(cell, "tap", mx - tw / 2, b + (RING - tw) / 2, mx + tw / 2, d - (RING - tw) / 2)
            rect(cell, implant, mx - tw / 2 - 0.125, b + (RING - tw) / 2 - 0.125, mx + tw / 2 + 0.125, d - (RING - tw) / 2 + 0.125)
            rect(cell, "li", mx - 0.125, b + (RING - tw) / 2, mx + 0.125, d - (RING - tw) / 2)
            cuts(cell, "licon", mx - 0.2, b + RING, mx + 0.2, d - RING, pitch=0.5)
            cuts(cell, "mcon", mx - 0.2, b + RING, mx + 0.2, d - RING, pitch=0.5)
    if tap == "ntap":
        rect(cell, "nwell", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    return {"bottom": (x1, y1, x2, y1 + RING), "top": (x1, y2 - RING, x2, y2)}


def mos(name, fingers):
    """one row of fingers with a dummy at both ends, source first; buses on met1:
    drain above, source below, gate pad at the top left; inside its own guard ring"""
    model, w, l, nf, (d, g, s, b) = DEV[name]
    wf = w / nf
    pmos = model.startswith("pfet")
    cell = layout.create_cell(f"{name}_{fingers}")
    pitch = SD + l
    regions = fingers + 3
    width = regions * SD + (fingers + 2) * l

    rect(cell, "diff", 0, 0, width, wf)
    rect(cell, "psdm" if pmos else "nsdm", -0.125, -0.125, width + 0.125, wf + 0.125)
    if "lvt" in model:
        rect(cell, "lvtn", -0.18, -0.18, width + 0.18, wf + 0.18)

    # source/drain strips
    ybus_d = (wf + 1.0, wf + 1.0 + BUS)
    ybus_s = (-1.0 - BUS, -1.0)
    centres = {d: [], s: []}
    for i in range(regions):
        # an outer strip takes the net of the strip inside its dummy
        k = min(max(i, 1), fingers + 1)
        net = s if (k - 1) % 2 == 0 else d
        cx = i * pitch + SD / 2
        centres.setdefault(net, []).append(cx)
        cuts(cell, "licon", cx - 0.145, 0, cx + 0.145, wf, pitch=0.34)
        rect(cell, "li", cx - 0.085, 0, cx + 0.085, wf)
        cuts(cell, "mcon", cx - 0.115, 0.04, cx + 0.115, wf - 0.04, pitch=0.36)
        if net == d and d != s:
            rect(cell, "m1", cx - 0.115, 0.04, cx + 0.115, ybus_d[1])
        else:
            rect(cell, "m1", cx - 0.115, ybus_s[0], cx + 0.115, wf - 0.04)
        if i in (0, regions - 1):
            # dummy gate tied to its outer strip through li
            gx = SD + l / 2 if i == 0 else width - SD - l / 2
            rect(cell, "li", min(cx, gx) - 0.085, -0.75, max(cx, gx) + 0.085, -0.42)
            rect(cell, "li", cx - 0.085, -0.75, cx + 0.085, 0.1)
    bus_d = (min(centres[d]) - 0.4, ybus_d[0], max(centres[d]) + 0.4, ybus_d[1])
    bus_s = (min(centres[s]) - 0.4, ybus_s[0], max(centres[s]) + 0.4, ybus_s[1])
    rect(cell, "m1", *bus_d)
    rect(cell, "m1", *bus_s)

    # gates, strap on poly and li, pad at the top left
    for j in range(fingers + 2):
        x = SD + j * pitch
        if j in (0, fingers + 1):
            rect(cell, "poly", x, -0.42, x + l, wf + 0.13)
            rect(cell, "poly", x + l / 2 - max(l, 0.4) / 2, -0.75, x + l / 2 + max(l, 0.4) / 2, -0.42)
            rect(cell, "licon", x + l / 2 - 0.085, -0.67, x + l / 2 + 0.085, -0.5)
            rect(cell, "npc", x + l / 2 - 0.185, -0.77, x + l / 2 + 0.185, -0.4)
        else:
            rect(cell, "poly", x, -0.13, x + l, wf + 0.58)
            rect(cell, "licon", x + l / 2 - 0.085, wf + 0.33, x + l / 2 + 0.085, wf + 0.5)
    gx1, gx2 = SD + pitch, SD + fingers * pitch + l
    short = max(0.0, (0.4 - l) / 2)
    rect(cell, "poly", gx1 - short, wf + 0.25, gx2 + short, wf + 0.58)
    rect(cell, "npc", gx1 - short - 0.1, wf + 0.23, gx2 + short + 0.1, wf + 0.6)
    pad = (-1.3, wf + 0.015, -0.5, wf + 0.815)
    rect(cell, "li", -1.3, wf + 0.25, gx2 + short, wf + 0.58)
    rect(cell, "mcon", -0.985, wf + 0.33, -0.815, wf + 0.5)
    rect(cell, "m1", *pad)

    inner = db.DBox(-1.3 - 0.4, ybus_s[0] - 0.4, width + 0.4, ybus_d[1] + 0.4)
    frame = ring(cell, inner, "ntap" if pmos else "ptap")
    d_x, s_x = centres[d][0], centres[s][-1]
    if abs(d_x - s_x) < BUS + 0.3:
        # a short row: drops from its far ends
        d_x, s_x = centres[d][-1], centres[s][0]
    return cell, {"d": (bus_d, d_x), "g": (pad, -0.9), "s": (bus_s, s_x),
                  "ring": (frame["top"], frame["bottom"]), "nets": {"d": d, "g": g, "s": s, "b": b}}


def resistor(name):
    """res_high_po in straight segments along x, stacked and joined head to head on met1,
    heads with the kit's 0.19 x 2.0 um slots, in a ptap ring"""
    model, w, l, segments, (plus, minus, body) = DEV[name]
    cell = layout.create_cell(name)
    head = 2.2
    length = snap(l / segments)
    pitch = w + 1.2
    height = (segments - 1) * pitch + w
    rpm = max(0.2, (1.27 - w) / 2)
    rect(cell, "rpm", -head - rpm, -rpm, length + head + rpm, height + rpm)
    rect(cell, "psdm", -head - 0.11, -0.11, length + head + 0.11, height + 0.11)
    rect(cell, "npc", -head - 0.095, -0.095, length + head + 0.095, height + 0.095)
    pads = []
    for k in range(segments):
        y = k * pitch
        rect(cell, "polyres", 0, y, length, y + w)
        rect(cell, "poly", -head, y, length + head, y + w)
        ends = []
        for a, c in ((-head + 0.07, -0.13), (length + 0.13, length + head - 0.07)):
            n = max(1, int((w - 0.1 - 0.19) / 0.71) + 1)
            y0 = y + (w - (n - 1) * 0.71 - 0.19) / 2
            for j in range(n):
                rect(cell, "licon", a, y0 + j * 0.71, c, y0 + j * 0.71 + 0.19)
            rect(cell, "li", a - 0.05, y, c + 0.05, y + w)
            cuts(cell, "mcon", a, y, c, y + w)
            # at least a via's landing, for the drops
            half = max(w + 0.1, 0.9) / 2
            pad = (a - 0.05, y + w / 2 - half, c + 0.05, y + w / 2 + half)
            rect(cell, "m1", *pad)
            ends.append(pad)
        pads.append(ends)

    # series joins, right and left in turn
    for k in range(segments - 1):
        side = 1 - k % 2
        lower, upper = pads[k][side], pads[k + 1][side]
        rect(cell, "m1", lower[0], lower[1], lower[2], upper[3])
    first, last = pads[0][0], pads[-1][segments % 2]

    inner = db.DBox(-head - 1.2, -1.2, length + head + 1.2, height + 1.2)
    frame = ring(cell, inner, "ptap")
    return cell, {"plus": (first, centre(first)), "minus": (last, centre(last)),
                  "ring": (frame["top"], frame["bottom"]), "nets": {"plus": plus, "minus": minus, "b": body}}


LAND = 2.4    # bottom plate left of the capm, for its vias


def mim(name):
    """cap_mim_m3_1: capm on a met3 plate, via3 to a met4 top plate"""
    model, w, l, nf, (plate, bottom) = DEV[name]
    cell = layout.create_cell(name)
    rect(cell, "capm", 0, 0, w, l)
    rect(cell, "m3", -LAND, -0.3, w + 0.3, l + 0.3)
    rect(cell, "m4", 0, 0, w, l)
    cuts(cell, "via3", 0.5, 0.5, w - 0.5, l - 0.5, pitch=2.0)
    return cell, {"top": ((0, 0, w, l), 0), "bottom": ((-LAND, -0.3, w + 0.3, l + 0.3), 0), "nets": {"top": plate, "bottom": bottom}}


def draw(name, fingers=None):
    model = DEV[name][0]
    if model.startswith("res"):
        return resistor(name)
    if model.startswith("cap"):
        return mim(name)
    return mos(name, fingers or DEV[name][3])


def place(built, x, y, mirror=False):
    """instance with its lower left corner at (x, y); anchors moved with it"""
    cell, anchors = built
    trans = db.DCplxTrans(1, 0, mirror, 0, 0)
    box = cell.dbbox().transformed(trans)
    trans = db.DCplxTrans(1, 0, mirror, x - box.left, y - box.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def move(b):
        b = db.DBox(*b).transformed(trans)
        return (b.left, b.bottom, b.right, b.top)

    moved = {"nets": anchors["nets"], "box": cell.dbbox().transformed(trans)}
    for key, value in anchors.items():
        if key == "ring":
            moved[key] = tuple(move(b) for b in value)
        elif key != "nets":
            moved[key] = (move(value[0]), (trans * db.DPoint(value[1], 0)).x)
    return moved


def strip(key, net, x1, y, x2):
    """horizontal wire of a net at y, one bus wide"""
    rect(top, key, x1, y - BUS / 2, x2, y + BUS / 2)
    note(net, key, x1, y - BUS / 2, x2, y + BUS / 2)


def trunk(net, y, x1, x2, pin=False):
    """horizontal met3 wire of a net"""
    strip("m3", net, x1, y, x2)
    if pin:
        rect(top, "m3pin", x1, y - BUS / 2, x1 + BUS, y + BUS / 2)
        top.shapes(layer["m3pin"]).insert(db.DText(net, db.DTrans(db.DVector(x1 + BUS / 2, y))))


def centre(anchor):
    return (anchor[0] + anchor[2]) / 2


# placement: pmos row on top (sources up), a channel of met3 trunks, nmos rows below;
# past the pmos row the channel's first nets go on as met1 runs under the mims, and the level shift's
# long devices reach up to those runs from below
GAP = 2.0
CHANNEL = ["vss", "core", "shift", "fg", "nd", "vbn", "vcn", "fold", "csa", "ld", "in", "vcp", "vbp", "vbf"]
RUNS = CHANNEL[:5]
ty = {net: 1.5 + k * 1.6 for k, net in enumerate(CHANNEL)}
y_pmos = ty[CHANNEL[-1]] + 1.6

pmos = {}
x = 0
for name in ("xm7", "xm8", "xm5", "xm6", "xm1", "xm9", "xm12", "xm10"):
    pmos[name] = place(draw(name), x, y_pmos, mirror=True)
    x = pmos[name]["box"].right + GAP
y_vdd = max(info["box"].top for info in pmos.values()) + 1.5
y_vddi = y_vdd + 1.6

nmos = {}
xm3 = draw("xm3")
nmos["xm3"] = place(xm3, pmos["xm8"]["box"].left, -xm3[0].dbbox().height())
# the fold sink in two rows, mirrored about its source trunk
upper, lower = mos("xm2", (DEV["xm2"][3] + 1) // 2), mos("xm2", DEV["xm2"][3] // 2)
x2 = nmos["xm3"]["box"].right + GAP
nmos["xm2a"] = place(upper, x2, -upper[0].dbbox().height())
nmos["xm2b"] = place(lower, x2, nmos["xm2a"]["box"].bottom - GAP - lower[0].dbbox().height(), mirror=True)
y_sink = (nmos["xm2a"]["box"].bottom + nmos["xm2b"]["box"].top) / 2
rs = draw("xrs")
# the sink resistor left of xm3, under xm7
nmos["xrs"] = place(rs, 0, y_sink - 1.0 - rs[0].dbbox().height())

# the runs start at x_zone, past the pmos row; the level shift's devices sit right of the fold sink,
# xm13 a little right of xm11 so that their drops pass each other
x_zone = max(info["box"].right for info in pmos.values()) + 3 * GAP
x = max(info["box"].right for info in nmos.values()) + GAP
zone = {}
built = draw("xm11")
zone["xm11"] = place(built, x, -built[0].dbbox().height())
built = draw("xm13")
zone["xm13"] = place(built, x + 4, zone["xm11"]["box"].bottom - GAP - built[0].dbbox().height())
built = draw("xrsh")
x = max(zone["xm11"]["box"].right, zone["xm13"]["box"].right) + GAP
zone["xrsh"] = place(built, x, -built[0].dbbox().height())

reach = {}    # net -> x extent of its trunk's drops
runs = {}     # net -> right end of its met1 run


def trunk_y(net):
    if net == "vdd":
        return y_vdd
    if net == "vddi":
        return y_vddi
    if net == "sink":
        return y_sink
    if net not in ty:
        raise SystemExit(f"net {net} has no trunk: add it to CHANNEL")
    return ty[net]


def drop(net, anchor, x, y):
    """vertical met2 from a met1 anchor at x to the trunk at y, or to the net's met1 run past x_zone"""
    x1, y1, x2, y2 = anchor
    assert x1 + BUS / 2 - 1e-6 <= x <= x2 - BUS / 2 + 1e-6, f"{net}: drop at {x} off its anchor"
    yc = (y1 + y2) / 2
    rect(top, "m2", x - BUS / 2, min(yc - BUS / 2, y - BUS / 2), x + BUS / 2, max(yc + BUS / 2, y + BUS / 2))
    note(net, "m2", x - BUS / 2, min(yc - BUS / 2, y - BUS / 2), x + BUS / 2, max(yc + BUS / 2, y + BUS / 2))
    cuts(top, "via1", x - BUS / 2, yc - BUS / 2, x + BUS / 2, yc + BUS / 2)
    if x > x_zone and net in RUNS:
        cuts(top, "via1", x - BUS / 2, y - BUS / 2, x + BUS / 2, y + BUS / 2)
        runs[net] = max(runs.get(net, x), x + BUS / 2)
    else:
        cuts(top, "via2", x - BUS / 2, y - BUS / 2, x + BUS / 2, y + BUS / 2)
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x - BUS / 2), max(high, x + BUS / 2))


def connect(info, ring_side):
    """every terminal to its net's trunk; the guard ring from the corner on ring_side"""
    for term, net in info["nets"].items():
        y = trunk_y(net)
        if term == "b":
            side = min(info["ring"], key=lambda b: abs((b[1] + b[3]) / 2 - y))
            x = side[0] + RING / 2 if ring_side == "left" else side[2] - RING / 2
            drop(net, side, x, y)
        else:
            drop(net, *info[term], y)


for info in pmos.values():
    connect(info, "right")
for info in nmos.values():
    connect(info, "left" if info is not nmos["xrs"] else "right")
for info in zone.values():
    connect(info, "left")

def blocked(x1, y, x2):
    """a met2 pad at y would come within 0.3 um of a drop; its own net's too, whose vias would overlap"""
    probe = db.Region(db.Box(*(int(round(v * 1000)) for v in (x1, y - BUS / 2, x2, y + BUS / 2)))).sized(300)
    return any(not (region & probe).is_empty() for (key, net), region in wires.items() if key == "m2")


# mims left to right along the runs, so that fg's is the shortest; each top plate on met4
# from a met3 island left of its bottom plate, each bottom plate by vias from under its landing
x_plate = x_zone + 2.0
for name in ("xcfg", "xcsh", "xcc"):
    plate, bottom = DEV[name][4]
    # slide right until both via pads miss the drops of the devices below
    while blocked(x_plate - 2.9, ty[plate], x_plate - 1.3) or blocked(x_plate + 0.1, ty[bottom], x_plate + 1.7):
        x_plate += 0.5
    cap = place(draw(name), x_plate, ty["vss"] - BUS / 2 - 0.3)
    note(bottom, "m3", *cap["bottom"][0])
    y = ty[plate]
    strip("m2", plate, x_plate - 2.9, y, x_plate - 1.3)
    cuts(top, "via1", x_plate - 2.9, y - BUS / 2, x_plate - 2.1, y + BUS / 2)
    cuts(top, "via2", x_plate - 2.1, y - BUS / 2, x_plate - 1.3, y + BUS / 2)
    strip("m3", plate, x_plate - 2.1, y, x_plate - 0.5)
    cuts(top, "via3", x_plate - 1.3, y - BUS / 2, x_plate - 0.5, y + BUS / 2)
    strip("m4", plate, x_plate - 1.3, y, cap["top"][0][0] + 1.0)
    runs[plate] = max(runs.get(plate, 0), x_plate - 2.1)
    y = ty[bottom]
    strip("m2", bottom, x_plate + 0.1, y, x_plate + 1.7)
    cuts(top, "via1", x_plate + 0.1, y - BUS / 2, x_plate + 0.9, y + BUS / 2)
    cuts(top, "via2", x_plate + 0.9, y - BUS / 2, x_plate + 1.7, y + BUS / 2)
    runs[bottom] = max(runs.get(bottom, 0), x_plate + 0.9)
    x_plate = cap["box"].right + 3.2

# trunks from the first drop to the last, on into the runs past x_zone through a via2 and via1 pair
pins = set()
x_stack = x_zone - 1.6
for net in CHANNEL + ["sink", "vdd", "vddi"]:
    if net not in reach:
        continue
    x1, x2 = reach[net]
    if net in runs:
        x2 = x_stack - 0.8
        strip("m2", net, x_stack - 1.6, ty[net], x_stack)
        cuts(top, "via2", x_stack - 1.6, ty[net] - BUS / 2, x_stack - 0.8, ty[net] + BUS / 2)
        cuts(top, "via1", x_stack - 0.8, ty[net] - BUS / 2, x_stack, ty[net] + BUS / 2)
        strip("m1", net, x_stack - 0.8, ty[net], runs[net])
    trunk(net, trunk_y(net), x1, x2, pin=net in PORTS)
    pins.add(net)
if set(PORTS) - pins:
    raise SystemExit(f"ports with no trunk to label: {sorted(set(PORTS) - pins)}")
if set(runs) - set(reach):
    raise SystemExit(f"runs with no trunk: {sorted(set(runs) - set(reach))}")

# no two nets may share a wire
for key in ("m1", "m2", "m3", "m4"):
    nets = [(net, region.merged()) for (k, net), region in wires.items() if k == key]
    for i, (a, ra) in enumerate(nets):
        for b, rb in nets[i + 1:]:
            if not (ra & rb).is_empty():
                raise SystemExit(f"{key}: {a} touches {b} at {(ra & rb).bbox()}")


def picture(path):
    """small png of the layout, for the documents"""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(sys.argv[1])
    view.load_layer_props(f"{__import__('os').environ['PDK_ROOT']}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1000, 420)


if __name__ == "__main__":
    out = sys.argv[1]
    layout.write(out)
    box = top.dbbox()
    print(f"ormex_csa: {box.width():.1f} x {box.height():.1f} um")
    if "--png" in sys.argv:
        picture(sys.argv[sys.argv.index("--png") + 1])
