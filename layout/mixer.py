import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from place import begin, fit, frame, label, pcell, rect, snap, stack, um, vias, write

begin("mixer")

# One row of buffers and switches with the substrate tie strip under it. Gates, drains and supplies
# rise on Metal2 to Metal3 tracks in the channel above. The switches' mix_in columns drop past the
# tie strip to a bar over the coupling array, and their bb columns rise on through the channel to
# TopMetal1 tracks under the c_bb array.
TIE_Y = -1.9
TIE_M1 = (TIE_Y + 0.09, TIE_Y + 0.69)
MIX_BAR = (TIE_Y - 1.8, TIE_Y - 0.5)
TRACK = 0.6
BB_WIDTH = 0.74
stubs = []
bb_stubs = []
shield_stubs = []
tops = [0.0]
wells = []

# lo pin and bb output of each path, in the schematic's order
PATHS = [("lo0", "bb_ip"), ("lo1", "bb_qp"), ("lo2", "bb_in"), ("lo3", "bb_qn")]


def point(x, y):
    p = frame[0] * pya.DPoint(x, y)
    return snap(p.x), snap(p.y)


def stub(net, x, y, half=0.105):
    gx, gy = point(x, y)
    stubs.append((net, gx, gy, half))


def mos(kind, x, width, length, columns, gates, shield=False, mirror=False):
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
        if net == "mix_in":
            rect("m2", c - 0.105, MIX_BAR[1] - 0.1, c + 0.105, finger)
        elif net.startswith("bb_"):
            rect("m2", c - 0.105, 0, c + 0.105, finger + 0.6)
            bb_stubs.append((net, *point(c, finger + 0.6)))
        else:
            stub(net, c, 0)
    # grounded stub right of each switch half and dummy, between a bb stub and the next gate
    if shield:
        shield_stubs.append(point(centres[-1] + 0.22, finger + 0.3))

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
        elif first == 0:
            left = -0.6
            rect("v1", -0.55, finger + 0.235, -0.36, finger + 0.425)
            stub(net, -0.455, finger + 0.18, half=0.165)
        else:
            raise RuntimeError("every gate group here starts at the first finger")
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
    length, columns, gates = item[3:6]
    tab = not (gates[0] == "vss" and columns[0] == "vss")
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


def nmos(width, columns, gates, shield=False):
    return ("mos", "nmos", width, 0.13, columns, gates, shield)


def pmos(width, columns, gates):
    return ("mos", "pmos", width, 0.13, columns, gates)


def buffer(k):
    lo, middle, gate = PATHS[k][0], f"lo{k}_b", f"gate{k}"
    return [
        nmos(1, [middle, "vss"], [lo]),
        nmos(4, ["vss", gate], [middle]),
        ("ntap",),
        pmos(2, ["vdd", middle], [lo]),
        pmos(8, ["vdd", gate, "vdd"], [middle] * 2),
    ]


def switch(k):
    gate, bb = f"gate{k}", PATHS[k][1]
    return nmos(5, ["mix_in", bb, "mix_in"], [gate] * 2, shield=True)


DUMMY = nmos(2.5, ["vss"] * 2, ["vss"], shield=True)


# Buffers 0 and 1, a dummy and the switch halves A B C D on the left, mirrored about the centre
# into D C B A, a dummy and buffers 2 and 3. Each switch's halves then sit at equal distances
# from the centre, and buffer k is the mirror image of buffer 3 - k. The two D halves stand 0.6 um
# apart, so that their bb stacks clear each other.
ROW_LEFT = 2.0
left_items = [(item, buffer(3 - k)[i]) for k in (0, 1) for i, item in enumerate(buffer(k))]
left_items += [(DUMMY, DUMMY)] + [(switch(k), switch(k)) for k in range(4)]
placed, row_middle = pack([item for item, _ in left_items], ROW_LEFT)
centre = snap(row_middle + 0.3)
for (item, image), (_, x) in zip(left_items, placed):
    draw(item, x)
    draw(image, 2 * centre - x, mirror=True)
row_right = 2 * centre - ROW_LEFT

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

# coupling array below, c_bb array above, both centred on the row
CAP_GAP = 3.0
COUPLING = 68.0
COUPLING_HALF = (3 * COUPLING + 2 * CAP_GAP) / 2
UNIT = 48.0
UNIT_HALF = (4 * UNIT + 3 * CAP_GAP) / 2
outer = (centre - COUPLING_HALF - 0.6, centre + COUPLING_HALF + 0.6)

# substrate tie strip under the row, across the whole width
strip = (outer[0], outer[1])
count = int((strip[1] - strip[0]) / 12.0) + 1
tile = snap((strip[1] - strip[0] - 2.0 * (count - 1)) / count)
for k in range(count):
    pcell("ptap1", strip[0] + k * (tile + 2.0), TIE_Y, w=um(tile), l="0.78u")
rect("m1", strip[0], TIE_M1[0], strip[1], TIE_M1[1])
for x in (ROW_LEFT - 1.0, row_right + 1.0):
    rect("v1", x - 0.095, TIE_M1[0] + 0.205, x + 0.095, TIE_M1[0] + 0.395)
    stubs.append(("vss", x, TIE_M1[0] + 0.15, 0.105))

# Channel. Every lo and gate track lies between grounded shields and spans the same length, and
# every stub of a class rises to the top track of its class, so the four lo nets carry the same
# metal, as do the four gate nets. The inner nodes of the buffers share one row.
MIDDLE = ["lo0_b", "lo1_b", "lo2_b", "lo3_b"]
order = ["vss", "vdd", MIDDLE, "shield"]
for k in range(4):
    order += [f"lo{k}", "shield"]
for k in range(4):
    order += [f"gate{k}", "shield"]
channel = snap(max(tops) + 1.0)
track_y = {}
shields = []
for k, entry in enumerate(order):
    if entry == "shield":
        shields.append(channel + TRACK * k)
        continue
    for net in ([entry] if isinstance(entry, str) else entry):
        track_y[net] = channel + TRACK * k
classes = {"lo": [f"lo{k}" for k in range(4)], "gate": [f"gate{k}" for k in range(4)], "middle": MIDDLE}
reach = {}
for members in classes.values():
    for net in members:
        reach[net] = max(track_y[n] for n in members)
for net, x, y, half in stubs:
    ty = track_y[net]
    rect("m2", x - half, y, x + half, reach.get(net, ty) + 0.31)
    rect("v2", x - 0.095, ty + 0.06, x + 0.095, ty + 0.25)
spans = {}
for net in track_y:
    xs = [x for n, x, _, _ in stubs if n == net]
    spans[net] = [min(xs) - 0.2, max(xs) + 0.2]
for members in (classes["lo"], classes["gate"]):
    joined = [min(spans[n][0] for n in members), max(spans[n][1] for n in members)]
    for net in members:
        spans[net] = joined
for net, (x1, x2) in spans.items():
    ty = track_y[net]
    rect("m3", x1, ty, x2, ty + 0.31)
    if net in classes["lo"] or net in ("vdd", "vss"):
        label("m3", net, x1, ty, x1 + 1.0, ty + 0.31)
channel_top = max(shields) + 0.31

# shields, tied down at the left end of the channel
jumper = min(x1 for x1, _ in spans.values()) - 1.0
right = max(x2 for _, x2 in spans.values())
for y in shields:
    rect("m3", jumper - 0.155, y, right, y + 0.31)
    rect("v2", jumper - 0.095, y + 0.06, jumper + 0.095, y + 0.25)
vss_y = track_y["vss"]
for x, y in shield_stubs:
    rect("m2", x - 0.105, y, x + 0.105, shields[-1] + 0.31)
    for ty in shields + [vss_y]:
        rect("v2", x - 0.095, ty + 0.06, x + 0.095, ty + 0.25)
rect("m3", jumper - 0.155, vss_y, spans["vss"][0] + 0.5, vss_y + 0.31)
rect("v2", jumper - 0.095, vss_y + 0.06, jumper + 0.095, vss_y + 0.25)
rect("m2", jumper - 0.105, vss_y, jumper + 0.105, shields[-1] + 0.31)

# mix_in bar under the tie strip, down onto the coupling array's bottom plate
bar = (ROW_LEFT - 0.5, MIX_BAR[0], row_right + 0.5, MIX_BAR[1])
stack("m2", "m5", *bar)

# Coupling array: six units on one Metal5 plate (mix_in), their top plates (in) covered by two
# TopMetal2 fingers a column, each under 30 um wide so that it needs no slits. Magic gives TopMetal1
# left uncovered over a MIM a capacitance to the substrate, which the Metal5 plate shields in
# silicon. One 10 um spine a column gave in 33 fF to vss in the extracted netlist, the fingers none.
coupling_top = MIX_BAR[0] - 1.0
FINGER = 27.0
coupling_x = [centre - COUPLING_HALF + c * (COUPLING + CAP_GAP) for c in range(3)]
coupling_y = [coupling_top - COUPLING - r * (COUPLING + CAP_GAP) for r in range(2)]
for x in coupling_x:
    for y in coupling_y:
        pcell("cmim", x, y, w=um(COUPLING), l=um(COUPLING))
coupling_bottom = coupling_y[-1]
rect("m5", outer[0], coupling_bottom - 0.6, outer[1], coupling_top + 0.6)
rect("m5", bar[0], coupling_top, bar[2], bar[3])
margin = (COUPLING - 2 * FINGER - 7.0) / 2
for x in coupling_x:
    for left in (x + margin, x + COUPLING - margin - FINGER):
        rect("tm2", left, coupling_bottom + 0.5, left + FINGER, coupling_top - 0.5)
        for y in coupling_y:
            vias("tm1", left + FINGER / 3, y + 0.5, left + 2 * FINGER / 3, y + COUPLING - 0.5)
rect("tm2", coupling_x[0] + margin, coupling_bottom + 0.5, coupling_x[-1] + COUPLING - margin,
     coupling_bottom + 8.5)
label("tm2", "in", centre - 2.0, coupling_bottom + 0.5, centre + 2.0, coupling_bottom + 8.5)

# Feed of mix_in: 80 um of rppd in two pieces right of the row, joined at the top. The left piece
# drops to the coupling plate, the right one to the tie strip.
FEED_PIECE = 40.0
feed_x = row_right + 4.0
feed_y = 0.6
for k in range(2):
    pcell("rppd", feed_x + 1.6 * k, feed_y, w="0.5u", l=um(FEED_PIECE), b="0")
feed_top = feed_y + FEED_PIECE + 0.13
rect("m1", feed_x + 0.02, feed_top, feed_x + 1.6 + 0.48, feed_top + 0.3)
head = (feed_x + 0.02, TIE_M1[1] + 0.4, feed_x + 0.48, feed_y - 0.13)
stack("m1", "m5", *head)
rect("m5", head[0], coupling_top, head[2], head[3])
rect("m1", feed_x + 1.62, TIE_M1[0], feed_x + 2.08, feed_y - 0.13)

# bb tracks on TopMetal1 above the channel, each stub stacked up onto its own
BB_PITCH = 5.0
BB_TRACK = 3.0
bb_y = {}
for k, (_, net) in enumerate(PATHS):
    bb_y[net] = snap(channel_top + 2.5 + BB_PITCH * k)
for net, x, y in bb_stubs:
    ty = bb_y[net]
    rect("m2", x - BB_WIDTH / 2, y, x + BB_WIDTH / 2, ty + BB_TRACK)
    stack("m2", "tm1", x - 0.82, ty, x + 0.82, ty + BB_TRACK)

# c_bb array, two units a path in common centroid, D C B A over A B C D. Each unit's top plate
# rises on TopMetal2 down to its track. Every path has one unit in each row, so its risers add up
# to the same length.
array_y = snap(max(bb_y.values()) + BB_TRACK + 3.0)
unit_x = [centre - UNIT_HALF + c * (UNIT + CAP_GAP) for c in range(4)]
unit_y = [array_y + r * (UNIT + CAP_GAP) for r in range(2)]
RISER = 4.0
rows = [[net for _, net in PATHS], [net for _, net in reversed(PATHS)]]
risers = []
for r, nets in enumerate(rows):
    offset = 8.0 if r == 0 else UNIT - 8.0 - RISER
    for c, net in enumerate(nets):
        x, y = unit_x[c], unit_y[r]
        pcell("cmim", x, y, w=um(UNIT), l=um(UNIT))
        left = x + offset
        rect("tm2", left, bb_y[net], left + RISER, y + 12.0)
        vias("tm1", left, y + 1.0, left + RISER, y + 12.0)
        vias("tm1", left, bb_y[net], left + RISER, bb_y[net] + BB_TRACK)
        risers.append(left)
plate = (centre - UNIT_HALF - 0.6, array_y - 0.6, centre + UNIT_HALF + 0.6, unit_y[-1] + UNIT + 0.6)
rect("m5", *plate)
track_x = (min(risers) - 0.5, max(risers) + RISER + 0.5)
for _, net in PATHS:
    rect("tm1", track_x[0], bb_y[net], track_x[1], bb_y[net] + BB_TRACK)
    label("tm1", net, track_x[0], bb_y[net], track_x[0] + 2.0, bb_y[net] + BB_TRACK)

# vss up both sides from the tie strip to the c_bb plate
for x in (plate[0], plate[2] - 3.0):
    stack("m1", "m5", x, TIE_M1[0], x + 3.0, TIE_M1[1])
    rect("m5", x, TIE_M1[0], x + 3.0, plate[1] + 1.0)

write("mixer")
