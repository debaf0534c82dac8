#!/usr/bin/env python3
# Crusa core layout

import os
import sys

import klayout.db as db

# Capacitor units a side
C_IN = 580
C_F = 58
C_A = 8
C_B = 128
C_C = 1
C_R = 4
C_CM = 8

# Shorted NMOS on each middle node that balance the transfer switch's charge
BALANCE = 2

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/crusa_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = {"m1": 68, "m2": 69, "m3": 70, "m4": 71}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("crusa_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(layout.layer(LABEL[layer], 5)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def cut(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Horizontal met2 buses, joined later by risers
buses = []


def add_bus(net, y, x1=None, x2=None, half=0.15):
    bus = {"net": net, "y": y, "x1": 1e9, "x2": -1e9, "half": half}
    if x1 is not None:
        bus["x1"], bus["x2"] = min(x1, x2), max(x1, x2)
    buses.append(bus)
    return bus


def drop(bus, x):
    bus["x1"] = min(bus["x1"], x - 0.25)
    bus["x2"] = max(bus["x2"], x + 0.25)


def stack(x, y):
    cut("via2", x, y, 0.2)
    rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    cut("via3", x, y, 0.2)


# Capacitor array
# Unit pitch keeps met3 of one unit 1.34 um from the next unit's capm (capm.11).
CAP = 2.15
PX = 4.1
PY = 3.8
ROWS = 39
TRACKS = {"fbp": 0.1, "inp": 0.605, "vssa": 1.11, "inn": 1.615, "fbn": 2.12}

# Rows that hold C_F, symmetric about the array centre, filled in this order so that most
# of them carry no input track beside the output tracks
FEEDBACK_ROWS = (6, 34, 15, 25)


def bottom_net(kind, side):
    return {"x": "in" + side, "cf": "fb" + side, "cm": "fb" + side}.get(kind, "vssa")


def column_plan():
    x_units = C_IN + C_F
    full = (x_units - (ROWS - C_C)) // ROWS
    spare = x_units - (ROWS - C_C) - full * ROWS
    columns = [["cc"] * C_C + ["x"] * (ROWS - C_C)] + [["x"] * ROWS for _ in range(full)]
    # C_B fills the lower part of its columns, at most 32 units each, with the spare x units on top
    storage = -(-C_B // 32)
    for k in range(storage):
        sb = C_B // storage + (1 if k < C_B % storage else 0)
        xs = spare // storage + (1 if k < spare % storage else 0)
        columns.append(["sb"] * sb + ["dummy"] * (ROWS - sb - xs) + ["x"] * xs)
    for k in range(2):
        sa = C_A // 2 + (k < C_A % 2)
        cm = C_CM // 2 + (k < C_CM % 2)
        columns.append(["sa"] * sa + ["dummy"] * (ROWS - sa - cm) + ["cm"] * cm)
    assert len(columns) % 2 == 0 and all(len(c) == ROWS for c in columns)
    return columns


def pair_order(columns):
    # Place C_C's pair at the centre and spread the rest so A and B pairs hold alike
    kinds = {"xc": [0], "x": list(range(1, len(columns) - 6)),
             "s": list(range(len(columns) - 6, len(columns) - 2)), "s5": [len(columns) - 2, len(columns) - 1]}
    pattern = ["x", "x", "s", "x", "x", "s", "x", "x", "s5", "x", "xc",
               "s5", "x", "x", "s", "x", "x", "s", "x", "x", "x", "x"]
    extra = len(kinds["x"]) - pattern.count("x")
    pattern = ["x"] * (extra // 2) + pattern + ["x"] * (extra - extra // 2)
    return [kinds[kind].pop(0) for kind in pattern]


def array_units():
    columns = column_plan()
    order = pair_order(columns)
    sites = []
    for pair, col in enumerate(order):
        for row, kind in enumerate(columns[col]):
            if kind == "x" and row + 1 in FEEDBACK_ROWS:
                sites.append((row, pair))
    assert len(sites) >= C_F
    feedback = set()
    for row in FEEDBACK_ROWS:
        in_row = sorted(site for site in sites if site[0] + 1 == row)
        take = min(len(in_row), C_F - len(feedback))
        # Take half from p-left and half from n-left pairs, so that both sides of C_F share a centroid
        for parity in (0, 1):
            part = [site for site in in_row if site[1] % 2 == parity]
            share = take // 2
            feedback.update(part[int((k + 0.5) * len(part) / share)] for k in range(share))
    assert len(feedback) == C_F
    units = {}
    for pair, col in enumerate(order):
        quad, second = divmod(pair, 2)
        sides = ("p", "n") if second == 0 else ("n", "p")
        for offset, side in enumerate(sides):
            j = 1 + 4 * quad + 2 * second + offset
            for row, kind in enumerate(columns[col]):
                if kind == "x" and (row, pair) in feedback:
                    kind = "cf"
                units[(j, row + 1)] = (kind, side)
    ncol = 2 + 2 * len(order)
    # Tie the ring unit under each C_C to its lower plate, so that it shields C_C's line, and
    # put the restoring units on the ring sites beside it, outward from the array's centre
    for (j, i), (kind, side) in list(units.items()):
        if kind == "cc":
            units[(j, i - 1)] = ("shield", side)
            outward = -1 if side == "p" else 1
            for k in range(C_R):
                units[(j + outward * (k + 1), i - 1)] = ("cr", side)
    for j in range(ncol):
        for i in range(ROWS + 2):
            units.setdefault((j, i), ("dummy", ""))
    return units, ncol


def draw_unit(x, y, kind, side):
    rect("capm", x, y, x + CAP, y + CAP)
    right = x + CAP + 0.14 if kind not in ("cc", "shield") else x + 2.75
    rect("m3", x - 0.5, y - 0.14, right, y + CAP + 0.14)
    if kind == "shield":
        # Join both plates to the lower-plate line beside the unit, clear of C_C's line above it
        cut("via3", x + 1.9, y + 1.6, 0.2)
        cut("via3", x + 2.42, y + 1.6, 0.2)
        rect("m4", x + 1.735, y + 1.435, x + 2.59, y + 1.765)
        return
    if kind != "cc":
        cut("via2", x - 0.31, y + TRACKS[bottom_net(kind, side)], 0.2)
    if kind == "dummy":
        # Tie the top plate to the bottom plate beside the strip, clear of passing strips
        cut("via3", x + 0.24, y + 1.6, 0.2)
        cut("via3", x - 0.24, y + 1.6, 0.2)
        rect("m4", x - 0.405, y + 1.435, x + 0.405, y + 1.765)
        return
    # Take a restoring unit's top plate at its left edge, where the middle node's line runs
    top_x = x + 0.25 if kind == "cr" else x + 1.075
    for k in range(5):
        cut("via3", top_x, y + 0.275 + 0.4 * k, 0.2)
    if kind == "cc":
        cut("via3", x + 2.42, y + 1.075, 0.2)


units, NCOL = array_units()

# Check that both sides of each array capacitor share one centroid
for name in ("x", "cf", "sb", "sa", "cm"):
    moments = {side: [0, 0, 0] for side in ("p", "n")}
    for (j, i), (kind, side) in units.items():
        if kind == name:
            moments[side] = [moments[side][0] + 1, moments[side][1] + j, moments[side][2] + i]
    assert moments["p"] == moments["n"], (name, moments)
NROW = ROWS + 2
AX, AY = 0.0, 0.0
ARRAY_TOP = AY + (NROW - 1) * PY + CAP
ARRAY_RIGHT = AX + (NCOL - 1) * PX + CAP


def unit_x(j):
    return AX + j * PX


def unit_y(i):
    return AY + i * PY


for (j, i), (kind, side) in units.items():
    draw_unit(unit_x(j), unit_y(i), kind, side)

# Bottom-plate tracks along each row, as far as the last unit on each
reach = {}
for (j, i), (kind, side) in units.items():
    if kind not in ("cc", "shield"):
        net = bottom_net(kind, side)
        reach[(i, net)] = max(reach.get((i, net), AX), unit_x(j))
for (i, net), x in reach.items():
    add_bus(net, unit_y(i) + TRACKS[net], AX - 0.6, x, half=0.145)



# Transistor rows
# A group is one diffusion with its gates in order (S/D, gate, S/D, ...) and a tap at each end
class Group:
    def __init__(self, kind, w, l, seq, bulk, lvt=False):
        self.kind, self.w, self.l, self.seq, self.bulk, self.lvt = kind, w, l, seq, bulk, lvt
        self.gates = len(seq) // 2
        self.mid = 0.30 if l >= 0.27 else 0.36
        self.diff = 0.60 + self.gates * l + (self.gates - 1) * self.mid
        self.width = 0.81 + self.diff + 0.81
        self.bar = self.diff > 24


def sd_contacts(cx, y0, w):
    count = max(1, int((w - 0.29) / 0.36 + 1e-9) + 1)
    span = (count - 1) * 0.36 + 0.17
    start = y0 + (w - span) / 2
    for k in range(count):
        cut("licon", cx, start + 0.085 + 0.36 * k, 0.17)
        cut("mcon", cx, start + 0.085 + 0.36 * k, 0.17)
    rect("li", cx - 0.085, start - 0.09, cx + 0.085, start + span + 0.09)
    return start + span + 0.06


def draw_group(group, x0, y0):
    w, l = group.w, group.l
    pins = []
    dx = x0 + 0.81
    rect("diff", dx, y0, dx + group.diff, y0 + w)
    for tx in (x0, dx + group.diff + 0.40):
        rect("tap", tx, y0, tx + 0.41, y0 + w)
        pins.append((group.bulk, tx + 0.205, sd_contacts(tx + 0.205, y0, w), "down"))
    implant, tap_implant = ("nsdm", "psdm") if group.kind == "n" else ("psdm", "nsdm")
    low = y0 - 0.2 if group.bar else y0 - 0.125
    rect(implant, dx - 0.20, low, dx + group.diff + 0.20, y0 + w + 0.125)
    rect(tap_implant, x0 - 0.125, low, dx - 0.20, y0 + w + 0.125)
    rect(tap_implant, dx + group.diff + 0.20, low, x0 + group.width + 0.125, y0 + w + 0.125)
    if group.bar:
        # Tap bar under a long diffusion keeps every junction within the latch-up distance of a tap
        rect("tap", dx, y0 - 0.81, dx + group.diff, y0 - 0.40)
        rect(tap_implant, x0 - 0.125, y0 - 0.935, x0 + group.width + 0.125, y0 - 0.2)
    if group.kind == "p":
        rect("nwell", x0 - 0.3, y0 - (1.1 if group.bar else 0.3), x0 + group.width + 0.3, y0 + w + 0.3)
    if group.lvt:
        rect("lvtn", dx - 0.18, y0 - 0.18, dx + group.diff + 0.18, y0 + w + 0.18)
    x = dx
    for k in range(group.gates + 1):
        width = 0.30 if k in (0, group.gates) else group.mid
        cx = x + width / 2
        pins.append((group.seq[2 * k], cx, sd_contacts(cx, y0, w), "down"))
        x += width
        if k == group.gates:
            break
        gx = x + l / 2
        rect("poly", x, y0 - 0.13, x + l, y0 + w + 0.50)
        if l < 0.27:
            rect("poly", gx - 0.135, y0 + w + 0.17, gx + 0.135, y0 + w + 0.50)
        cut("licon", gx, y0 + w + 0.335, 0.17)
        cut("mcon", gx, y0 + w + 0.335, 0.17)
        rect("li", gx - 0.165, y0 + w + 0.25, gx + 0.165, y0 + w + 0.42)
        pins.append((group.seq[2 * k + 1], gx, y0 + w + 0.19, "up"))
        if group.bar:
            cut("licon", gx, y0 - 0.605, 0.17)
            cut("mcon", gx, y0 - 0.605, 0.17)
            rect("li", gx - 0.165, y0 - 0.69, gx + 0.165, y0 - 0.52)
            pins.append((group.bulk, gx, y0 - 0.46, "down"))
        x += l
    heads = [p[1] for p in pins if p[3] == "up"]
    rect("npc", min(heads) - 0.235, y0 + w + 0.15, max(heads) + 0.235, y0 + w + 0.52)
    return pins


def row(groups, x_positions, y0, track_key=lambda net: net, near=()):
    # Collect the S/D tracks below the diffusion and the gate tracks above it
    sd_nets, gate_nets = [], []
    for group in groups:
        for k, net in enumerate(group.seq):
            names = gate_nets if k % 2 else sd_nets
            if track_key(net) not in names:
                names.append(track_key(net))
        if track_key(group.bulk) not in sd_nets:
            sd_nets.append(track_key(group.bulk))
    sd_nets.sort(key=lambda net: near.index(net) + 1 if net in near else 0)
    wmax = max(group.w for group in groups)
    yd = y0 + 0.3 + 0.5 * (len(sd_nets) - 1) + 1.4
    sd_y = {net: y0 + 0.3 + 0.5 * k for k, net in enumerate(sd_nets)}
    gate_y = {net: yd + wmax + 1.0 + 0.5 * k for k, net in enumerate(gate_nets)}
    row_buses = {}
    for group, gx in zip(groups, x_positions):
        for net, x, y, direction in draw_group(group, gx, yd):
            key = track_key(net)
            yb = sd_y[key] if direction == "down" else gate_y[key]
            if direction == "down":
                rect("m1", x - 0.13, yb - 0.16, x + 0.13, y)
            else:
                rect("m1", x - 0.13, y, x + 0.13, yb + 0.16)
            cut("via1", x, yb, 0.15)
            bus = row_buses.get((net, direction))
            if bus is None:
                bus = row_buses[(net, direction)] = add_bus(net, yb, x, x)
            drop(bus, x)
    # Merge the wells of close neighbours on the same bulk net
    placed = sorted(zip(x_positions, groups), key=lambda item: item[0])
    for (xa, a), (xb, b) in zip(placed, placed[1:]):
        if a.kind == b.kind == "p" and a.bulk == b.bulk and xb - (xa + a.width) < 1.9:
            rect("nwell", xa + a.width, yd - 0.3, xb, yd + min(a.w, b.w) + 0.3)
    return yd + wmax + 1.0 + 0.5 * len(gate_nets) + 0.2


def row_height(groups, track_key=lambda net: net):
    sd, gates = set(), set()
    for group in groups:
        sd.update(track_key(n) for n in group.seq[0::2])
        sd.add(track_key(group.bulk))
        gates.update(track_key(n) for n in group.seq[1::2])
    return 0.3 + 0.5 * (len(sd) - 1) + 1.4 + max(g.w for g in groups) + 1.0 + 0.5 * len(gates) + 0.2


def place(groups, x_start, gap=2.2):
    xs, x = [], x_start
    for group in groups:
        xs.append(x)
        x += group.width + gap
    return xs


# Amplifier rows above the array
n, p = "n", "p"
ota_rows = [
    [Group(n, 1.25, 2, ["tailn", "tailn", "tailn", "xp", "dnp", "xp", "tailn", "xn", "dnn", "xn", "tailn",
                        "xn", "dnn", "xn", "tailn", "xp", "dnp", "xp", "tailn", "tailn", "tailn"], "vssa", lvt=True),
     Group(n, 2.5, 2, ["dnp", "vcn", "outp", "vcn", "dnp"], "vssa", lvt=True),
     Group(n, 2.5, 2, ["dnn", "vcn", "outn", "vcn", "dnn"], "vssa", lvt=True),
     Group(n, 2, 4, ["vssa", "vssa", "vssa", "vbn", "tailn", "vbn", "vssa", "vbn", "tailn", "vbn", "vssa", "vbn",
                     "tailn", "vbn", "vssa", "vbn", "tailn", "vbn", "vssa", "vssa", "vssa"], "vssa")],
    [Group(n, 8, 16, ["cmfb", "d1", "vssa", "d1", "d1", "d1", "vssa", "d2", "d2", "d2", "vssa", "d2", "fold"], "vssa")],
    [Group(p, 0.42, 4, ["cmfb", "fbp", "clamp", "fbn", "vssa"], "vdda"),
     Group(p, 2, 4, ["vdda", "vdda", "vdda", "vbp", "tailp", "vbp", "vdda", "vbp", "tailp", "vbp", "vdda", "vbp",
                     "tailp", "vbp", "vdda", "vdda", "vdda", "cmfb", "tailn"], "vdda"),
     Group(p, 5, 2, ["dpp", "vcp", "outp", "vcp", "dpp", "vcp", "outp", "vcp", "dpp"], "vdda"),
     Group(p, 5, 2, ["dpn", "vcp", "outn", "vcp", "dpn", "vcp", "outn", "vcp", "dpn"], "vdda"),
     Group(p, 1, 20, ["tsp", "vbp", "vdda", "vbp", "tsn"], "vdda"),
     Group(p, 4, 20, ["fold", "fold", "vdda", "fold", "cmfb"], "vdda")],
    [Group(p, 8, 8, ["sp1", "vssa", "d1"], "fbp"),
     Group(p, 8, 8, ["sn1", "vssa", "d1"], "fbn"),
     Group(p, 5, 2, ["tailp", "tailp", "tailp", "xp", "dpp", "xp", "tailp", "xn", "dpn", "xn", "tailp", "xn", "dpn",
                     "xn", "tailp", "xp", "dpp", "xp", "tailp", "xp", "dpp", "xp", "tailp", "xn", "dpn", "xn",
                     "tailp", "xn", "dpn", "xn", "tailp", "xp", "dpp", "xp", "tailp", "tailp", "tailp"], "tailp"),
     Group(p, 8, 16, ["sp1", "sp1", "tsp", "sp2", "sp2"], "tsp", lvt=True),
     Group(p, 8, 16, ["sn1", "sn1", "tsn", "sn2", "sn2"], "tsn", lvt=True),
     Group(p, 8, 8, ["sp2", "vssa", "d2", "vssa", "sn2"], "vcm")],
]
y = ARRAY_TOP + 2.0 + 0.8 * 2 + 2.0
for groups in ota_rows:
    y = row(groups, place(groups, AX), y) + 1.0


# Feedback-resistor rows below the array
def cluster_groups(side):
    s = side + "."
    return [
        Group(n, 0.42, 0.15, [s + "mid", "xfer", s + "cc", "chg", s + "sb"], "vssa"),
        Group(p, 0.42, 0.35, [s + "mid", s + "xfrn", s + "cc", s + "chgn", s + "sb"], "vdda", lvt=True),
        Group(n, 0.42, 0.15, ["vx", "xfer", s + "cl", "chg", "vcm"], "vssa"),
        Group(p, 0.42, 0.35, ["vx", s + "xfrn", s + "cl", s + "chgn", "vcm"], "vdda", lvt=True),
    ]


def safr_groups(side, fb, x):
    s = side + "."
    return [
        [Group(n, 0.42, 0.15, [s + "s1n", "s1", "vssd", "s1b", s + "s1bn"], "vssa"),
         Group(n, 0.42, 0.15, [s + "chgn", "chg", "vssd", "xfer", s + "xfrn"], "vssa"),
         Group(n, 0.42, 0.15, ["vssd", "hold", s + "hldn"], "vssa"),
         Group(n, 0.42, 0.15, [fb, "s1", s + "sa", "s1b", s + "sb"], "vssa"),
         Group(n, 0.42, 0.15, ["vx", "chg"] + [s + "mid", s + "xfrn"] * BALANCE + [s + "mid", "xfer", x, "hold", "vx"],
               "vssa")],
        [Group(p, 0.42, 0.35, [fb, s + "s1n", s + "sa", s + "s1bn", s + "sb"], "vdda", lvt=True),
         Group(p, 0.42, 0.35, ["vx", s + "chgn", s + "mid", s + "xfrn", x, s + "hldn", "vx"], "vdda", lvt=True)],
        [Group(p, 0.42, 1, [s + "s1n", "s1", "vdda", "s1b", s + "s1bn"], "vdda"),
         Group(p, 0.42, 1, [s + "chgn", "chg", "vdda", "xfer", s + "xfrn"], "vdda"),
         Group(p, 0.42, 1, ["vdda", "hold", s + "hldn"], "vdda")],
    ]


def mirrored(groups):
    return [Group(g.kind, g.w, g.l, g.seq[::-1], g.bulk, g.lvt) for g in reversed(groups)]


def sd_centre(group, k):
    if k == 0:
        return 0.96
    start = 1.11 + k * group.l + (k - 1) * group.mid
    return start + (0.15 if k == group.gates else group.mid / 2)


core_groups = [
    [Group(n, 0.42, 0.15, ["hldc", "hold", "vssd"], "vssa"), Group(n, 0.42, 0.15, ["fbp", "hold", "fbn"], "vssa")],
    [Group(p, 0.42, 0.35, ["fbp", "hldc", "fbn"], "vdda", lvt=True)],
    [Group(p, 0.42, 1, ["hldc", "hold", "vdda"], "vdda")],
]
left = safr_groups("p", "fbp", "xp")
right = [mirrored(groups) for groups in safr_groups("n", "fbn", "xn")]


def shared_track(net):
    return net[2:] if net[:2] in ("p.", "n.") else net


cc_lines = {side: unit_x(j) for (j, i), (kind, side) in units.items() if kind == "cc"}

# C_C's switches sit in four short rows straight under its own lines, one device pair a row,
# so cc and cl are a single contact each and no bus runs along them
cc_x = {side: x + 1.075 for side, x in cc_lines.items()}
cl_x = {side: x + 2.42 for side, x in cc_lines.items()}
y = AY - 1.8
clusters = {side: cluster_groups(side) for side in ("p", "n")}
for k in range(4):
    line = cc_x if k < 2 else cl_x
    groups = [clusters["p"][k], clusters["n"][k]]
    xs = [line[side] - sd_centre(group, 2) for side, group in zip(("p", "n"), groups)]
    # Put cc's track next to the diffusion and mid's beside it, because mid joins cc at each transfer
    near = ["sb", "mid", "cc", "cl"]
    height = row_height(groups, shared_track)
    y -= height
    row(groups, xs, y, shared_track, near)
    y -= 1.0

# Edge buses for the top-plate strips
TOP_BUS = {"xp": 0, "xn": 1, "cmfb": 2}
BOTTOM_BUS = {"p.sb": 0, "n.sb": 1, "p.sa": 2, "n.sa": 3}
edge = {}
for net, k in TOP_BUS.items():
    edge[net] = add_bus(net, ARRAY_TOP + 2.0 + 0.8 * k)
for net, k in BOTTOM_BUS.items():
    edge[net] = add_bus(net, y - 0.6 - 0.8 * k)

# Top-plate strips, one a column segment
for j in range(NCOL):
    column = [units[(j, i)] for i in range(NROW)]
    x = unit_x(j) + 1.075
    upper = [i for i, (kind, _) in enumerate(column) if kind in ("x", "cf", "cm")]
    lower = [i for i, (kind, _) in enumerate(column) if kind in ("sb", "sa", "cc")]
    if upper:
        kind, side = column[upper[0]]
        net = "cmfb" if kind == "cm" else "x" + side
        bus = edge[net]
        rect("m4", x - 0.3, unit_y(min(upper)), x + 0.3, bus["y"] + 0.3)
        stack(x, bus["y"])
        drop(bus, x)
    if lower:
        kind, side = column[lower[0]]
        if kind == "cc":
            continue
        bus = edge[side + "." + kind]
        rect("m4", x - 0.3, bus["y"] - 0.3, x + 0.3, unit_y(max(lower)) + CAP)
        stack(x, bus["y"])
        drop(bus, x)


y = edge["n.sa"]["y"] - 1.2
centre_p = cc_x["p"]
for k in range(3):
    groups_left = core_groups[k] + left[k]
    xs_left = place(groups_left, 0)
    shift = centre_p - 1.0 - (xs_left[-1] + groups_left[-1].width)
    xs_left = [x + shift for x in xs_left]
    xs_right = place(right[k], cc_lines["n"] + 3.2)
    groups = groups_left + right[k]
    height = row_height(groups, shared_track)
    y -= height
    row(groups, xs_left + xs_right, y, shared_track)
    y -= 1.0
SAFR_BOTTOM = y


# Risers
def bus_list(net):
    return [b for b in buses if b["net"] == net]


def riser(net, x, layer, width, low=None, high=None):
    found = bus_list(net)
    if low is not None:
        found = [b for b in found if low <= b["y"] <= high]
    ys = [b["y"] for b in found]
    if layer == "m4":
        rect("m4", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys + ([high] if high else [])) + 0.3)
        for bus in found:
            stack(x, bus["y"])
            drop(bus, x)
    else:
        rect("m3", x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
        for bus in found:
            cut("via2", x, bus["y"], 0.2)
            drop(bus, x)
    return found


# C_C's own lines drop straight from the unit onto the switch buses
for side, x in cc_lines.items():
    bottom = unit_y(1)
    riser(side + ".cc", x + 1.075, "m4", 0.34, SAFR_BOTTOM, bottom)
    rect("m4", x + 0.8, bottom, x + 1.35, bottom + CAP)
    riser(side + ".cl", x + 2.42, "m4", 0.34, SAFR_BOTTOM, bottom)
    rect("m4", x + 2.25, bottom, x + 2.59, bottom + 1.3)

# Drop each restoring unit onto the middle node's track of the first switch row
for (j, i), (kind, side) in units.items():
    if kind == "cr":
        found = max(bus_list(side + ".mid"), key=lambda b: b["y"])
        x = unit_x(j) + 0.25
        rect("m4", x - 0.165, found["y"] - 0.3, x + 0.165, unit_y(i) + CAP)
        stack(x, found["y"])
        drop(found, x)
        # Extend the row's phase tracks as far past the n side's lines, because the p side's
        # lines cross them on their way to the channel and both middle nodes must see the same edges
        if side == "n":
            for net in ("xfer", "chg"):
                drop(max(bus_list(net), key=lambda b: b["y"]), x + 0.5)

# Local risers of each feedback resistor, between the strips of the columns above
for side in ("p", "n"):
    nets = [side + "." + net for net in ("sa", "sb", "mid", "s1n", "s1bn", "chgn", "xfrn", "hldn")]
    for k, net in enumerate(nets + (["hldc"] if side == "p" else [])):
        step = -(k + 1) if side == "p" else k
        riser(net, cc_lines[side] + 3.2 + step * PX, "m4", 0.4)

# Shared nets run in a channel left of the array
ports = ["inp", "inn", "outp", "outn", "fbp", "fbn", "s1", "s1b", "chg", "xfer", "hold", "vcm", "vx",
         "vbp", "vbn", "vcp", "vcn", "vdda", "vssa", "vddd", "vssd"]
probes = ["xp", "xn"]
handled = {b["net"] for b in buses if b["net"].startswith(("p.", "n.")) or b["net"] == "hldc"}
channel = ports + probes + sorted({b["net"] for b in buses} - set(ports) - set(probes) - handled)
quiet = ("fbp", "fbn", "xp", "xn")
x = AX - 3.0
for net in channel:
    # Keep a free slot either side of the outputs and of x, to hold their coupling down
    x -= 0.8 if net in quiet else 0.0

    # Give vddd a pin alone, because the switch drivers' PMOS halves sit on vdda
    if not bus_list(net):
        rect("m3", x - 0.2, SAFR_BOTTOM + 1.0, x + 0.2, SAFR_BOTTOM + 3.0)
        label("m3", net, x, SAFR_BOTTOM + 2.0)
        x -= 0.8
        continue
    found = riser(net, x, "m3", 0.4)
    if net in ports + probes:
        label("m3", net, x, found[0]["y"])
    x -= 1.6 if net in quiet else 0.8

for bus in buses:
    rect("m2", bus["x1"], bus["y"] - bus["half"], bus["x2"], bus["y"] + bus["half"])

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {NCOL} x {NROW} capacitor sites, {len(buses)} buses, {len(channel)} channel nets")
