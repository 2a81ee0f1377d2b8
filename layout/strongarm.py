import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from place import begin, fit, frame, label, pcell, rect, snap, um, write

begin("strongarm")

# One row of devices with every terminal taken up on Metal2 to its own Metal3 track in the channel
# above. Sources on vss drop on Metal1 to the substrate tie strip under the row instead.
TIE_Y = -1.9
TIE_M1 = (TIE_Y + 0.09, TIE_Y + 0.69)
TRACK = 0.9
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


# latch side, drawn on the left and mirrored about the centre of the input pair
half = [
    nmos(0.5, 0.13, ["win_p", "vss"], ["latch_p"]),
    ("ntap",),
    pmos(1, 0.13, ["vdd", "win_p"], ["latch_p"]),
    pmos(2, 0.5, ["vdd", "latch_p"], ["clk"]),
    pmos(2, 0.5, ["vdd", "drain_p"], ["clk"]),
    pmos(8, 1, ["vdd", "latch_p"], ["latch_n"]),
    nmos(8, 1, ["latch_p", "drain_p"], ["latch_n"]),
    nmos(4, 2, ["vss", "vss"], ["vss"]),
]
mirrored = {"latch_p": "latch_n", "latch_n": "latch_p", "drain_p": "drain_n", "win_p": "win_n"}


def swap(item):
    if item[0] == "ntap":
        return item
    _, kind, width, length, columns, gates = item
    return ("mos", kind, width, length, [mirrored.get(n, n) for n in columns], [mirrored.get(n, n) for n in gates])


left_side, cursor = pack(half, 1.6)

# input pair, units of two fingers sharing a drain in the order A B B A A B B A, between
# one-finger dummies
units = "pnnppnnp"
columns = ["tail"]
gates = []
for unit in units:
    columns += [f"drain_{unit}", "tail"]
    gates += [f"in_{unit}", f"in_{unit}"]
pair_x = cursor + 0.4
mos("nmos", pair_x, 64, 2, columns, gates)
pair_right = pair_x + 0.3 + 2.38 * len(gates)
centre = (pair_x + pair_right) / 2

for item, x in left_side:
    draw(item, x)
    draw(swap(item), 2 * centre - x, mirror=True)
right_edge = 2 * centre - left_side[0][1] - extent(left_side[0][0])[0]

# Precharge, tail switch and the output latch. The balancing inverter sits between the tail and
# clock devices and the first win gates, so that the fall of the tail at each strobe does not
# couple into win_n alone.
logic = [
    nmos(0.5, 0.5, ["tail", "vss"], ["clk"]),
    nmos(0.5, 0.13, ["dummy", "vss"], ["held_b"]),
    nmos(0.5, 0.13, ["held", "vss"], ["win_n"]),
    nmos(0.5, 0.13, ["held", "vss"], ["held_b"]),
    nmos(0.5, 0.13, ["held_b", "vss"], ["win_p"]),
    nmos(0.5, 0.13, ["held_b", "vss"], ["held"]),
    nmos(0.5, 0.13, ["out_b", "vss"], ["held"]),
    nmos(0.5, 0.13, ["out", "vss"], ["out_b"]),
    ("ntap",),
    pmos(1, 0.13, ["vdd", "tail"], ["clk"]),
    pmos(1, 0.13, ["vdd", "dummy"], ["held_b"]),
    pmos(2, 0.13, ["vdd", "set_mid"], ["win_n"]),
    pmos(2, 0.13, ["set_mid", "held"], ["held_b"]),
    pmos(2, 0.13, ["vdd", "reset_mid"], ["win_p"]),
    pmos(2, 0.13, ["reset_mid", "held_b"], ["held"]),
    pmos(1, 0.13, ["vdd", "out_b"], ["held"]),
    pmos(1, 0.13, ["vdd", "out"], ["out_b"]),
]
# the logic stands off the mirrored half to leave room for the second shield jumper
placed, row_right = pack(logic, right_edge + 5.0)
for item, x in placed:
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
strip = (0.0, row_right + 1.6)
count = int((strip[1] - strip[0]) / 12.0) + 1
tile = snap((strip[1] - strip[0] - 2.0 * (count - 1)) / count)
for k in range(count):
    pcell("ptap1", strip[0] + k * (tile + 2.0), TIE_Y, w=um(tile), l="0.78u")
rect("m1", strip[0], TIE_M1[0], strip[1], TIE_M1[1])
for x in (strip[0] + 0.5, strip[1] - 0.5):
    rect("v1", x - 0.095, TIE_M1[0] + 0.205, x + 0.095, TIE_M1[0] + 0.395)
    stubs.append(("vss", x, TIE_M1[0] + 0.15, 0.105))

# Channel. Every net of either half lies between grounded shields, so that no track couples to a
# neighbour of the other half and both halves see the same wiring.
order = ["vss", "vdd", "clk", "tail", "shield", "in_p", "shield", "in_n", "shield", "drain_p", "shield",
         "drain_n", "shield", "latch_p", "shield", "latch_n", "shield", "win_p", "shield", "win_n", "shield",
         "set_mid", "reset_mid", "held", "held_b", "out_b", "dummy", "out"]
channel = snap(max(tops) + 1.0)
track_y = {}
shields = []
for k, net in enumerate(order):
    if net == "shield":
        shields.append(channel + TRACK * k)
    else:
        track_y[net] = channel + TRACK * k
# The two nets of a pair get stubs that rise to the same height and tracks of the same span, and
# every track runs 2 um past both ends of the mirrored part of the row. A stub of either half then
# crosses the same tracks, and each pair couples alike to the tracks and stubs around it.
pairs = [("in_p", "in_n"), ("drain_p", "drain_n"), ("latch_p", "latch_n"), ("win_p", "win_n")]
partner = {}
for first, second in pairs:
    partner[first], partner[second] = second, first
mirror_left = left_side[0][1] + extent(left_side[0][0])[0]
for net, x, y, half in stubs:
    ty = track_y[net]
    reach = max(ty, track_y[partner[net]]) if net in partner else ty
    rect("m2", x - half, y, x + half, reach + 0.31)
    rect("v2", x - 0.095, ty + 0.06, x + 0.095, ty + 0.25)
spans = {}
for net in track_y:
    xs = [x for n, x, _, _ in stubs if n == net]
    spans[net] = (min(min(xs) - 0.2, mirror_left - 2.0), max(max(xs) + 0.2, right_edge + 2.0))
for first, second in pairs:
    joined = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
    spans[first] = spans[second] = joined
for net, ty in track_y.items():
    rect("m3", spans[net][0], ty, spans[net][1], ty + 0.31)
    if net in ("in_p", "in_n", "clk", "out", "vdd", "vss"):
        label("m3", net, spans[net][0], ty, spans[net][0] + 1.0, ty + 0.31)

# Shields, tied down by a jumper at the left end of the channel and by its mirror image between
# the right half and the logic. The second jumper screens the right half from the tail and clock
# stubs of the logic, as the first one bounds the left half.
jumper = min(x1 for x1, _ in spans.values()) - 1.0
right = max(x2 for _, x2 in spans.values())
for y in shields:
    rect("m3", jumper - 0.155, y, right, y + 0.31)
vss_y = track_y["vss"]
rect("m3", jumper - 0.155, vss_y, spans["vss"][0] + 0.5, vss_y + 0.31)
for x in (jumper, snap(2 * centre - jumper)):
    for y in shields + [vss_y]:
        rect("v2", x - 0.095, y + 0.06, x + 0.095, y + 0.25)
    rect("m2", x - 0.105, vss_y, x + 0.105, shields[-1] + 0.31)

write("strongarm")
