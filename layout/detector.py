import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from place import begin, fit, frame, label, pcell, rect, snap, stack, um, vias, write

begin("detector")

# One row of devices with every terminal taken up on Metal2 to its own Metal3 track in the channel
# above. Sources on vss drop on Metal1 to the substrate tie strip under the row instead.
TIE_Y = -1.9
TIE_M1 = (TIE_Y + 0.09, TIE_Y + 0.69)
TRACK = 0.6
stubs = []
tops = [0.0]
wells = []


def point(x, y):
    p = frame[0] * pya.DPoint(x, y)
    return snap(p.x), snap(p.y)


def stub(net, x, y, half=0.105):
    gx, gy = point(x, y)
    stubs.append((net, gx, gy, half))


def mos(kind, x, width, length, columns, gates, mirror=False):
    fingers = len(gates)
    finger = snap(width / fingers)
    pitch = length + 0.38
    saved = frame[0]
    frame[0] = saved * pya.DTrans(pya.DVector(x, 0)) * (pya.DTrans.M90 if mirror else pya.DTrans())
    pcell(kind, 0, 0, w=um(width), l=um(length), ng=str(fingers))
    centres = [0.15 + pitch * k for k in range(fingers + 1)]
    tied = [kind == "nmos" and net == "vss" for net in columns]

    for c, net, down in zip(centres, columns, tied):
        if down:
            rect("m1", c - 0.08, TIE_M1[0] + 0.2, c + 0.08, 0.1)
            continue
        rect("m1", c - 0.105, 0, c + 0.105, finger)
        for v in fit(0, finger, 0.19, 0.22, 0.06):
            rect("v1", c - 0.095, v, c + 0.095, v + 0.19)
        stub(net, c, 0)

    groups = []
    for k, net in enumerate(gates):
        if groups and groups[-1][0] == net:
            groups[-1][2] = k
        else:
            groups.append([net, k, k])
    strap = finger + 0.2
    top = finger + 0.48
    for net, first, last in groups:
        first_gate = 0.34 + pitch * first + length / 2
        last_gate = 0.34 + pitch * last + length / 2
        left = min(first_gate - length / 2, first_gate - 0.15)
        right = max(last_gate + length / 2, last_gate + 0.15)
        rect("poly", left, finger + 0.15, right, finger + 0.48)
        for k in range(first, last + 1):
            g = 0.34 + pitch * k + length / 2
            rect("cont", g - 0.08, finger + 0.25, g + 0.08, finger + 0.41)
        if net == "vss" and first == 0 and tied[0]:
            left = centres[0] - 0.08
            rect("m1", left, finger - 0.1, centres[0] + 0.08, strap + 0.1)
        elif net == "vss" and last == fingers - 1 and tied[-1]:
            right = centres[-1] + 0.08
            rect("m1", centres[-1] - 0.08, finger - 0.1, right, strap + 0.1)
        elif length >= 0.5:
            for k in range(first, last + 1):
                g = 0.34 + pitch * k + length / 2
                rect("v1", g - 0.095, finger + 0.235, g + 0.095, finger + 0.425)
                stub(net, g, finger + 0.18)
        elif first == 0:
            left = -0.6
            rect("v1", -0.55, finger + 0.235, -0.36, finger + 0.425)
            stub(net, -0.455, finger + 0.18, half=0.165)
        else:
            # short fingers leave no room for a via between columns, so the strap rises to a pad
            # over the tied column on its left
            c = centres[first]
            if not tied[first]:
                raise RuntimeError("a gate pad needs a tied column beside it")
            rect("m1", left, strap, left + 0.21, finger + 1.3)
            rect("m1", c - 0.145, finger + 1.0, left + 0.21, finger + 1.3)
            rect("v1", c - 0.095, finger + 1.055, c + 0.095, finger + 1.245)
            stub(net, c, finger + 1.0)
            top = finger + 1.3
        rect("m1", left, strap, right, finger + 0.46)
    tops.append(top)
    if kind == "pmos":
        x1, _ = point(0, 0)
        x2, _ = point(0.3 + pitch * fingers, 0)
        wells.append((min(x1, x2), max(x1, x2), finger, "pmos"))
    frame[0] = saved


def ntap(x):
    pcell("ntap1", x, 0, w="1u", l="1u")
    rect("v1", x + 0.405, 0.405, x + 0.595, 0.595)
    stub("vdd", x + 0.5, 0.35)
    wells.append((x, x + 1.0, 1.0, "ntap"))


def extent(item):
    if item[0] == "ntap":
        return 0.0, 1.0
    _, kind, width, length, columns, gates = item
    tab = length < 0.5 and not (gates[0] == "vss" and columns[0] == "vss")
    return (-0.62 if tab else 0.0), 0.3 + (length + 0.38) * len(gates)


def kind_of(item):
    return item[0] if item[0] == "ntap" else item[1]


def gap(first, second):
    kinds = {first, second}
    if kinds == {"nmos"} or kinds == {"pmos"}:
        return 0.45
    if kinds == {"ntap", "pmos"}:
        return 0.8
    return 1.4


def draw(item, x, mirror=False):
    if item[0] == "ntap":
        ntap(x - 1.0 if mirror else x)
    else:
        mos(item[1], x, *item[2:], mirror=mirror)


def pack(items, start):
    placed = []
    cursor = start
    previous = None
    for item in items:
        left, right = extent(item)
        if previous is not None:
            cursor += gap(previous, kind_of(item))
        x = cursor - left
        placed.append((item, x))
        cursor = x + right
        previous = kind_of(item)
    return placed, cursor


def nmos(width, length, columns, gates):
    return ("mos", "nmos", width, length, columns, gates)


def pmos(width, length, columns, gates):
    return ("mos", "pmos", width, length, columns, gates)


ROW_TOP = 8.5
risers = []
tops.append(ROW_TOP)


# series pieces of one rppd, both ends at the top
def resistor(x, length, pieces, ends):
    piece = length / pieces
    bottom = ROW_TOP - 0.43 - piece
    for k in range(pieces):
        pcell("rppd", x + 1.6 * k, bottom, w="0.5u", l=um(piece), b="0")
    for k in range(pieces - 1):
        y = bottom - 0.43 if k % 2 == 0 else bottom + piece + 0.13
        rect("m1", x + 1.6 * k + 0.02, y, x + 1.6 * (k + 1) + 0.48, y + 0.3)
    for k, net in ((0, ends[0]), (pieces - 1, ends[1])):
        head = x + 1.6 * k
        rect("v1", head + 0.155, ROW_TOP - 0.245, head + 0.345, ROW_TOP - 0.055)
        stubs.append((net, snap(head + 0.25), ROW_TOP - 0.3, 0.105))
    return x + 1.6 * pieces


# top plate out on TopMetal1 and down through a Metal5 pad, bottom plate down at its left edge
def cap(x, y, width, length, top, bottom):
    pcell("cmim", x, y, w=um(width), l=um(length))
    middle = snap(x + width / 2)
    rect("tm1", middle - 1.0, y - 2.82, middle + 1.0, y + 1.5)
    rect("tv1", middle - 0.21, y - 2.4, middle + 0.21, y - 1.98)
    rect("m5", middle - 0.31, y - 2.5, middle + 0.31, y - 1.88)
    risers.append((top, middle - 0.31, middle + 0.31, y - 1.88))
    risers.append((bottom, x - 0.6, x + 0.02, y))
    return x + width + 2.2


# 540 um of R1 in ten pieces, then R2, R3 and R4 in two each
cursor = resistor(0.0, 540, 10, ("rep_top", "vb"))
cursor = resistor(cursor, 50, 2, ("gate", "vb"))
cursor = resistor(cursor, 54, 2, ("load_top", "out"))
cursor = resistor(cursor, 10, 2, ("out", "filt"))
strip_left = cursor + 0.5

# enable, bias replica, rectifier between its dummy fingers, load
misc = [
    ("ntap",),
    pmos(1, 0.13, ["vdd", "en_b"], ["det_en"]),
    pmos(1, 0.13, ["vdd", "rep_top"], ["en_b"]),
    pmos(4, 0.13, ["vdd", "load_top"], ["en_b"]),
    nmos(0.5, 0.13, ["en_b", "vss"], ["det_en"]),
    nmos(0.5, 0.13, ["vb", "vss"], ["en_b"]),
    nmos(8, 0.13, ["vb", "vss"], ["vb"]),
    nmos(24, 0.13, ["vss", "vss", "out", "vss", "vss"], ["vss", "gate", "gate", "vss"]),
    nmos(0.5, 0.13, ["out", "vss"], ["en_b"]),
]
placed, row_end = pack(misc, strip_left + 1.6)

# caps above the channel, the hold halves a b b a with each track gate under its own halves
cap_x = [0.6]
for width in (20, 10, 8, 8):
    cap_x.append(cap_x[-1] + width + 2.2)
array_x = max(cap_x[-1], row_end + 1.5)
UNIT_PITCH = 15.1

track_a = [
    nmos(0.5, 0.13, ["track_a_b", "vss"], ["track_a"]),
    nmos(4, 0.13, ["hold_a", "filt", "hold_a"], ["track_a", "track_a"]),
    ("ntap",),
    pmos(1, 0.13, ["vdd", "track_a_b"], ["track_a"]),
    pmos(8, 0.13, ["hold_a", "filt", "hold_a"], ["track_a_b", "track_a_b"]),
]
track_b = [
    nmos(0.5, 0.13, ["track_b_b", "vss"], ["track_b"]),
    nmos(4, 0.13, ["hold_b", "filt", "hold_b"], ["track_b", "track_b"]),
    ("ntap",),
    pmos(1, 0.13, ["vdd", "track_b_b"], ["track_b"]),
    pmos(8, 0.13, ["hold_b", "filt", "hold_b"], ["track_b_b", "track_b_b"]),
]
placed_a, end_a = pack(track_a, array_x + 0.6)
width_b = pack(track_b, 0.0)[1]
placed_b, row_right = pack(track_b, array_x + 1.5 * UNIT_PITCH + 5.0 - width_b / 2)
for item, x in placed + placed_a + placed_b:
    draw(item, x)

# Each run of pmos and ntaps gets a well of its own outline, joined at the lower height of each
# neighbour. One rectangle over a run would grow the kit's generated nBuLay, whose edge then cuts
# the ntap's own nBuLay to less than the width NBL.a wants.
wells.sort()
for (x1, x2, height, kind), (y1, y2, other, neighbour) in zip(wells, wells[1:]):
    if y1 - x2 < 2.0:
        rect("nwell", x1 - 0.31, -0.31, y2 + 0.31, min(height, other) + 0.31)
        if kind == neighbour == "pmos":
            rect("psd", x2 + 0.1, -0.3, y1 - 0.1, min(height, other) + 0.3)
for x1, x2, height, _ in wells:
    rect("nwell", x1 - 0.31, -0.31, x2 + 0.31, height + 0.31)

# substrate tie strip under the row, taken up to the vss track at both ends
strip = (strip_left, row_right + 1.6)
count = int((strip[1] - strip[0]) / 12.0) + 1
tile = snap((strip[1] - strip[0] - 2.0 * (count - 1)) / count)
for k in range(count):
    pcell("ptap1", strip[0] + k * (tile + 2.0), TIE_Y, w=um(tile), l="0.78u")
rect("m1", strip[0], TIE_M1[0], strip[1], TIE_M1[1])
for x in (strip[0] + 0.5, strip[1] - 0.5):
    rect("v1", x - 0.095, TIE_M1[0] + 0.205, x + 0.095, TIE_M1[0] + 0.395)
    stubs.append(("vss", x, TIE_M1[0] + 0.15, 0.105))

# Channel. The gate track keeps a free slot below it and rf_out above it, because every fF on the
# gate divides the tone down against C1. The hold tracks lie between grounded shields and span the
# same length, and the a and b controls share rows, so that both halves couple alike. A held level
# moves by 1.5 mV for each fF to a net that swings the supply.
order = ["vss", "vdd", "det_en", "en_b", "rep_top", "vb", None, "gate", "rf_out", "out", "load_top", "filt",
         ["track_a", "track_b"], ["track_a_b", "track_b_b"], "shield", "hold_a", "shield", "hold_b", "shield"]
channel = snap(max(tops) + 1.0)
track_y = {}
shields = []
for k, entry in enumerate(order):
    if entry == "shield":
        shields.append(channel + TRACK * k)
        continue
    if entry is None:
        continue
    for net in ([entry] if isinstance(entry, str) else entry):
        track_y[net] = channel + TRACK * k
cap_y = snap(channel + TRACK * len(order) + 3.5)
for x, size, top, bottom in zip(cap_x, ((20, 20), (10, 10), (8, 8), (8, 8)),
                                ("gate", "vb", "out", "filt"), ("rf_out", "vss", "vss", "vss")):
    cap(x, cap_y, *size, top, bottom)

# hold halves a b b a, with grounded TopMetal1 between them over a joined bottom plate
for k, net in enumerate(["hold_a", "hold_b", "hold_b", "hold_a"]):
    cap(array_x + UNIT_PITCH * k, cap_y, 10, 20, net, "vss")
for k in range(3):
    left = array_x + UNIT_PITCH * k + 10.6
    right = array_x + UNIT_PITCH * (k + 1) - 0.6
    middle = (left + right) / 2
    rect("m5", left, cap_y - 0.6, right, cap_y + 20.6)
    rect("tm1", middle - 0.82, cap_y - 0.6, middle + 0.82, cap_y + 20.6)
    vias("m5", middle - 0.82, cap_y - 0.6, middle + 0.82, cap_y + 20.6)

for net, x, y, half in stubs:
    ty = track_y[net]
    rect("m2", x - half, y, x + half, ty + 0.31)
    rect("v2", x - 0.095, ty + 0.06, x + 0.095, ty + 0.25)
for net, x1, x2, top in risers:
    ty = track_y[net]
    rect("m5", x1, ty, x2, top)
    stack("m3", "m5", x1, ty, x2, ty + 0.31)
spans = {}
for net in track_y:
    xs = [x for n, x, _, _ in stubs if n == net] + [x for n, x1, x2, _ in risers if n == net for x in (x1, x2)]
    spans[net] = [min(xs) - 0.2, max(xs) + 0.2]
hold_span = [min(spans["hold_a"][0], spans["hold_b"][0]), max(spans["hold_a"][1], spans["hold_b"][1])]
spans["hold_a"] = spans["hold_b"] = hold_span
for net, (x1, x2) in spans.items():
    ty = track_y[net]
    rect("m3", x1, ty, x2, ty + 0.31)
    if net in ("rf_out", "det_en", "track_a", "track_b", "hold_a", "hold_b", "vdd", "vss"):
        label("m3", net, x1, ty, x1 + 1.0, ty + 0.31)

# shields, tied down at the left end of the channel
jumper = min(x1 for x1, _ in spans.values()) - 1.0
for y in shields:
    rect("m3", jumper - 0.155, y, hold_span[1], y + 0.31)
    rect("v2", jumper - 0.095, y + 0.06, jumper + 0.095, y + 0.25)
vss_y = track_y["vss"]
rect("m3", jumper - 0.155, vss_y, spans["vss"][0] + 0.5, vss_y + 0.31)
rect("v2", jumper - 0.095, vss_y + 0.06, jumper + 0.095, vss_y + 0.25)
rect("m2", jumper - 0.105, vss_y, jumper + 0.105, shields[-1] + 0.31)

write("detector")
