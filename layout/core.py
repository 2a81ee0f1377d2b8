import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells" / "gen"))
sys.path.insert(0, str(ROOT / "layout"))
import core_table as table
from place import begin, fit, frame, label, pcell, rect, snap, stack, um, vias, write

begin("core")

# switch or stage device: gate strap on top with a control tab at its left end, source columns
# dropped to a bar below, drain columns under one Metal2 bar
def mos(x, y, width, fingers, source_drop=0.24, gate_strap=0.26, drain_top=0.0):
    finger = snap(width / fingers)
    saved = frame[0]
    frame[0] = saved * pya.DTrans(pya.DVector(x, y))
    pcell("nmos", 0, 0, w=um(width), l="0.13u", ng=str(fingers))
    columns = [0.15 + 0.51 * k for k in range(fingers + 1)]
    gates = [0.405 + 0.51 * k for k in range(fingers)]

    rect("poly", gates[0] - 0.15, finger + 0.15, gates[-1] + 0.15, finger + 0.48)
    for g in gates:
        rect("cont", g - 0.08, finger + 0.25, g + 0.08, finger + 0.41)
    rect("m1", -0.6, finger + 0.2, gates[-1] + 0.15, finger + 0.2 + gate_strap)
    rect("v1", -0.55, finger + 0.235, -0.36, finger + 0.425)
    rect("m2", -0.62, finger + 0.2, -0.29, finger + 0.46)

    for c in columns[0::2]:
        rect("m1", c - 0.08, -source_drop, c + 0.08, 0)
    drains = columns[1::2]
    for c in drains:
        rect("m1", c - 0.105, 0, c + 0.105, finger)
        for v in fit(0, finger - drain_top, 0.19, 0.22, 0.06):
            rect("v1", c - 0.095, v, c + 0.095, v + 0.19)
    rect("m2", drains[0] - 0.105, 0, drains[-1] + 0.105, finger - drain_top)
    frame[0] = saved
    return ((x + drains[0] - 0.105, y, x + drains[-1] + 0.105, y + finger - drain_top),
            (x - 0.62, y + finger + 0.2, x - 0.29, y + finger + 0.46),
            (x + gates[0] - 0.15, y + finger + 0.2, x + gates[-1] + 0.15, y + finger + 0.2 + gate_strap))


def mos_extent(width, fingers):
    return 0.3 + 0.51 * fingers, snap(width / fingers)


def mim_plate(side):
    return side + 1.2


# floor plan
RAIL = (3.6, 11.6)
SWITCH_Y = RAIL[1] + 0.24
CONTROL_Y = [0.8, 1.6, 2.4]
PLATE_FLOOR = RAIL[1] + 0.6
GAP = 3.0
controls = {}


def cap(x, y, width, length):
    if width * length > 5625:
        raise RuntimeError(f"a {width} by {length} um cap_cmim is over the kit's 5625 um2, split it")
    pcell("cmim", x, y, w=um(width), l=um(length))


# band line: the plate reaches down over its switch. From plate to rail the route is about 0.25 ohm
# for a 50-finger cp switch and 0.6 ohm for a 20-finger gate switch (via arrays, contacts and the
# source columns in about equal parts), a tenth of the channel.
def band_line(x, size, switch, control):
    side, length = size
    width, fingers = switch
    extent, finger = mos_extent(width, fingers)
    cap_y = SWITCH_Y + finger + 1.5
    left = x + 0.6
    cap(left, cap_y, side, length)
    drain, tab, _ = mos(left + (side - extent) / 2, SWITCH_Y, width, fingers)
    stack("m2", "m4", drain[0], drain[1] + 0.06, drain[2], drain[3])
    rect("m5", left - 0.6, PLATE_FLOOR, left + side + 0.6, cap_y)
    vias("m4", drain[0], PLATE_FLOOR, drain[2], drain[3])
    controls.setdefault(control, []).append(tab)
    return x + mim_plate(side), (left, cap_y, left + side, cap_y + length)


def fixed_cap(x, size, top=0.0):
    side, length = size
    left = x + 0.6
    cap_y = max(SWITCH_Y + 1.5, top - length)
    cap(left, cap_y, side, length)
    rect("m5", left - 0.6, RAIL[0], left + side + 0.6, cap_y)
    return x + mim_plate(side), (left, cap_y, left + side, cap_y + length)


# cp bank, fixed part last
cursor = 2.0
cp_tops = []
for n, (size, switch) in reversed(list(enumerate(table.CP_LINES, 1))):
    cursor, box = band_line(cursor, size, switch, f"band_line{n}")
    cp_tops.append(box)
    cursor += GAP
for size in table.CP_FIXED:
    cursor, box = fixed_cap(cursor, size)
    cp_tops.append(box)
    cursor += GAP
strap_left = cursor

# gate bank
cursor += 8.0
gate_tops = []
line_top = max(SWITCH_Y + mos_extent(*switch)[1] + 1.5 + length for (_, length), switch in table.GATE_LINES)
for size in table.GATE_FIXED:
    cursor, box = fixed_cap(cursor, size, line_top)
    gate_tops.append(box)
    cursor += GAP
for n, (size, switch) in enumerate(table.GATE_LINES, 1):
    cursor, box = band_line(cursor, size, switch, f"band_line{n}")
    gate_tops.append(box)
    cursor += GAP

# fine elements
PX, PY = 4.6, 5.7
UNIT = table.UNIT_UM


def control_name(line, element):
    return f"fine_base{element}" if line == "base" else f"fine_{line}_{element}"


segments = []
for element, row in enumerate(table.FINE, 1):
    for line, (whole, half, width, fingers) in zip(table.FINE_LINES, row):
        segments.append({"tag": f"{line}_{element}", "whole": whole, "half": half, "width": width,
                         "fingers": fingers, "control": control_name(line, element)})


# slot r holds row r of the left column and its mirror in the right column. Slots fill from the
# bottom, so the spare places end at the top of the left column and the bottom of the right one,
# where their dummies can join the ring.
def fill_pair(members, rows):
    left = [None] * rows
    right = [None] * rows
    dominoes = [s["tag"] for s in members if s["half"]]
    singles = [s["tag"] for s in members if s["whole"] % 2]
    pairs = []
    counts = {s["tag"]: s["whole"] // 2 for s in members}
    while any(counts.values()):
        for s in members:
            if counts[s["tag"]]:
                pairs.append(s["tag"])
                counts[s["tag"]] -= 1
    need = 2 * ((len(dominoes) + 1) // 2) + (len(singles) + 1) // 2 + len(pairs)
    if need > rows:
        return None
    slot = 0
    if len(dominoes) % 2:
        tag = dominoes.pop(0)
        left[0], left[1] = ("b", tag), ("a", tag)
        for k in (1, 0):
            if singles:
                right[k] = ("whole", singles.pop(0))
        slot = 2
    while dominoes:
        first, second = dominoes.pop(0), dominoes.pop(0)
        left[slot], left[slot + 1] = ("b", first), ("a", first)
        right[slot + 1], right[slot] = ("b", second), ("a", second)
        slot += 2
    while len(singles) >= 2:
        left[slot], right[slot] = ("whole", singles.pop(0)), ("whole", singles.pop(0))
        slot += 1
    for tag in pairs:
        left[slot], right[slot] = ("whole", tag), ("whole", tag)
        slot += 1
    if singles:
        left[slot] = ("whole", singles.pop(0))
    return left, right


# dummy runs to the ring
def ground_below(r, c, cells):
    return all(cells.get((k, c), ("dummy", None))[0] == "dummy" for k in range(r))


def ground_above(r, c, rows, cells):
    return all(cells.get((k, c), ("dummy", None))[0] == "dummy" for k in range(r + 1, rows))


# Each element owns a pair of columns mirrored about the array centre. Drains that share a column
# then switch together, and their coupling moves only the step of their own element.
elements = [segments[k:k + len(table.FINE_LINES)] for k in range(0, len(segments), len(table.FINE_LINES))]
COLUMNS = 2 * len(elements)


def plan(rows):
    grid = {}
    for k, members in enumerate(elements):
        result = fill_pair(members, rows)
        if result is None:
            return None
        left, right = result
        for r in range(rows):
            grid[(r, k)] = left[r] or ("dummy", None)
            grid[(rows - 1 - r, COLUMNS - 1 - k)] = right[r] or ("dummy", None)
    for (r, c), (kind, _) in grid.items():
        if kind == "dummy" and not (ground_below(r, c, grid) or ground_above(r, c, rows, grid)):
            return None
    return grid


demand = max(sum(s["whole"] + 2 * s["half"] for s in members) for members in elements)
for ROWS in range((demand + 1) // 2, 3 * demand):
    grid = plan(ROWS)
    if grid:
        break
else:
    raise RuntimeError("the fine units do not fit the array")

fine_switches = []
for s in segments:
    extent, finger = mos_extent(s["width"], s["fingers"])
    fine_switches.append((s, extent, finger))
pitch = max(extent for _, extent, _ in fine_switches) + 1.25

# switches under their own columns, half an element under each, pushed apart where they crowd
wanted = {}
for k, members in enumerate(elements):
    half = len(members) // 2
    for column, group in ((k, members[:half]), (COLUMNS - 1 - k, members[half:])):
        for i, s in enumerate(group):
            extent = mos_extent(s["width"], s["fingers"])[0]
            wanted[s["tag"]] = column * PX + 1.15 - (extent - 0.62) / 2 + (i - (len(group) - 1) / 2) * pitch
switch_at = {}
for tag in sorted(wanted, key=wanted.get):
    switch_at[tag] = max([wanted[tag]] + [x + pitch for x in switch_at.values()])

BUS_PITCH = 0.8
bus_y = SWITCH_Y + max(finger for _, _, finger in fine_switches) + 1.2
ring_y = bus_y + BUS_PITCH * len(segments) + 2.0
fine_left = cursor + 2.0
array_x = fine_left + max(PX + 0.6, 0.7 - min(switch_at.values()))
array_y = ring_y + PY + 0.6


def origin(r, c):
    return array_x + c * PX, array_y + r * PY


tracks = {}
for r in range(-1, ROWS + 1):
    for c in range(-1, COLUMNS + 1):
        kind, tag = grid.get((r, c), ("dummy", None))
        ux, uy = origin(r, c)
        cap(ux, uy, UNIT, UNIT)
        rect("tm1", ux + 0.2, uy + 0.2, ux + 2.1, uy + 2.1)
        if kind in ("whole", "a"):
            rect("tv2", ux + 0.7, uy + 0.7, ux + 1.6, uy + 1.6)
        else:
            # top plate to the plate above
            rect("tm1", ux + 0.33, uy + 2.0, ux + 1.97, uy + PY - 1.44)
            rect("tv1", ux + 0.94, uy + PY - 2.28, ux + 1.36, uy + PY - 1.86)
            if kind == "b":
                rect("m5", ux + 0.6, uy + PY - 2.38, ux + 1.7, uy + PY - 0.5)
            else:
                rect("m5", ux + 0.6, uy + 2.8, ux + 1.7, uy + PY - 1.76)
        if kind in ("whole", "b"):
            tracks.setdefault((c, tag), []).append(r)
        if kind == "dummy" and 0 <= r < ROWS and 0 <= c < COLUMNS:
            near_y = uy - PY if ground_below(r, c, grid) else uy + PY
            rect("m5", ux - 0.6, min(uy, near_y) + 2.8, ux + 2.9, max(uy, near_y) - 0.5)

# dummy ring
ring_left, ring_bottom = origin(-1, -1)
ring_right, ring_top = origin(ROWS, COLUMNS)
rect("m5", ring_left - 0.6, ring_bottom - 0.6, ring_right + 2.9, ring_bottom + 2.9)
rect("m5", ring_left - 0.6, ring_top - 0.6, ring_right + 2.9, ring_top + 2.9)
rect("m5", ring_left - 0.6, ring_bottom - 0.6, ring_left + 2.9, ring_top + 2.9)
rect("m5", ring_right - 0.6, ring_bottom - 0.6, ring_right + 2.9, ring_top + 2.9)

# lg stripes and spine. The spine runs over the first column, not the ring, because lg metal over a
# drain plate is in series with an off switch and loads lg less than metal over ground.
for r in range(ROWS):
    _, uy = origin(r, 0)
    rect("tm2", array_x + 0.15, uy + 0.15, array_x + (COLUMNS - 1) * PX + 2.15, uy + 2.15)
_, first_row = origin(0, 0)
_, last_row = origin(ROWS - 1, 0)
rect("tm2", array_x + 0.15, first_row + 0.15, array_x + 2.15, last_row + 2.15)

# Buses of one element lie together and a long group neighbours a short one, because coupling
# between drains of different elements distorts the step of the one still off.
order = []
outer, inner = 0, len(elements) - 1
while outer <= inner:
    order += elements[outer]
    if inner != outer:
        order += elements[inner]
    outer, inner = outer + 1, inner - 1
bus_of = {s["tag"]: bus_y + BUS_PITCH * k for k, s in enumerate(order)}
ends = {s["tag"]: [] for s in segments}
# drain tracks, Metal4 and Metal3 alternating
turn_y = ring_y - 1.0
for c in range(COLUMNS):
    tags = sorted(tag for (column, tag) in tracks if column == c)
    step = 3.15 / max(1, len(tags) - 1)
    for k, tag in enumerate(tags):
        rows = tracks[(c, tag)]
        tx = snap(array_x + c * PX + (-0.5 + k * step if len(tags) > 1 else 1.055))
        layer = "m4" if k % 2 == 0 else "m3"
        high = origin(max(rows), c)[1] + UNIT / 2 + 0.155
        for r in rows:
            vy = origin(r, c)[1] + UNIT / 2 - 0.095
            rect("v4", tx, vy, tx + 0.19, vy + 0.19)
            if layer == "m3":
                rect("m4", tx - 0.06, vy - 0.155, tx + 0.25, vy + 0.345)
                rect("v3", tx, vy, tx + 0.19, vy + 0.19)
        by = bus_of[tag]
        if layer == "m3":
            rect("m3", tx - 0.005, turn_y, tx + 0.195, high)
            rect("v3", tx, turn_y + 0.06, tx + 0.19, turn_y + 0.25)
            high = turn_y + 0.31
        rect("m4", tx - 0.005, by, tx + 0.195, high)
        rect("v3", tx, by + 0.06, tx + 0.19, by + 0.25)
        ends[tag].append(tx + 0.095)

for s, extent, finger in fine_switches:
    drain, tab, _ = mos(array_x + switch_at[s["tag"]], SWITCH_Y, s["width"], s["fingers"])
    rx = (drain[0] + drain[2]) / 2
    by = bus_of[s["tag"]]
    rect("m2", rx - 0.105, drain[1], rx + 0.105, by + 0.31)
    rect("v2", rx - 0.095, by + 0.06, rx + 0.095, by + 0.25)
    ends[s["tag"]].append(rx)
    controls[s["control"]] = [tab]
    low, high = min(ends[s["tag"]]), max(ends[s["tag"]])
    rect("m3", low - 0.155, by, high + 0.155, by + 0.31)
fine_right = array_x + max((COLUMNS + 1) * PX, max(switch_at.values()) + pitch) + 1.0

# ring to rail
for x in (ring_left - 0.6, ring_right - 0.6):
    rect("m5", x, RAIL[0], x + 3.5, ring_bottom + 2.9)

# cascode stage
STAGE_Y = SWITCH_Y + 1.66
feed_w, feed_l = table.FEED
stage_w, stage_fingers = table.STAGE_DEVICE
cascode_w, cascode_fingers = table.CASCODE_DEVICE
stage_extent, stage_finger = mos_extent(stage_w, stage_fingers)
cascode_extent, cascode_finger = mos_extent(cascode_w, cascode_fingers)
source_band = (RAIL[1] + 0.4, STAGE_Y - 0.3)

feed_x = fine_right + 3.0
feed_y = STAGE_Y + stage_finger + 0.33 + 0.28
pcell("rppd", feed_x, feed_y, w=um(feed_w), l=um(feed_l), b="0")
stage_x = feed_x + feed_w + 2.5
drain, tab, strap = mos(stage_x, STAGE_Y, stage_w, stage_fingers, source_drop=0.3, gate_strap=0.7,
                        drain_top=0.1)
stack("m1", "m5", *strap)
rect("m1", feed_x + 0.02, feed_y - 0.43, feed_x + feed_w - 0.02, feed_y - 0.13)
vias("m1", feed_x + 0.02, feed_y - 0.43, feed_x + feed_w - 0.02, feed_y - 0.13)
rect("m2", feed_x, feed_y - 0.43, tab[2], feed_y - 0.13)
stage_right = stage_x + stage_extent
rect("m1", stage_x + 0.07, source_band[0], stage_right - 0.07, source_band[1])
rect("m2", stage_x + 0.07, source_band[0], drain[2] - 1.2, source_band[1])
vias("m1", stage_x + 0.07, source_band[0], drain[2] - 1.2, source_band[1])
label("m2", "vss", stage_x + 0.07, source_band[0], stage_x + 2.0, source_band[1])

cascode_x = stage_right + 3.0
cascode_drain, cascode_tab, _ = mos(cascode_x, STAGE_Y, cascode_w, cascode_fingers, source_drop=0.3)
cascode_right = cascode_x + cascode_extent
rect("m1", cascode_x + 0.07, source_band[0], cascode_right - 0.07, source_band[1])
rect("m2", drain[2] - 0.6, source_band[0], cascode_right - 0.07, source_band[1])
rect("m2", drain[2] - 0.6, source_band[0], drain[2], drain[3])
vias("m1", cascode_x + 0.07, source_band[0], cascode_right - 0.07, source_band[1])

dc_side, dc_length = table.DC_BLOCK
dc_x = stage_x - 0.6
dc_y = STAGE_Y + stage_finger + 2.0
cap(dc_x, dc_y, dc_side, dc_length)
rect("m5", strap[0], strap[1], strap[2], dc_y)

load_w, load_l = table.LOAD
load_x = cascode_right + 2.5
load_y = STAGE_Y + 0.9
pcell("rppd", load_x, load_y, w=um(load_w), l=um(load_l), b="0")
for y in (load_y - 0.43, load_y + load_l + 0.13):
    rect("m1", load_x + 0.02, y, load_x + load_w - 0.02, y + 0.3)
    vias("m1", load_x + 0.02, y, load_x + load_w - 0.02, y + 0.3)
rect("m2", cascode_drain[2] - 0.6, load_y - 0.43, load_x + load_w - 0.02, load_y - 0.13)
label("m2", "out", load_x + load_w - 2.0, load_y - 0.43, load_x + load_w - 0.02, load_y - 0.13)
supply_y = STAGE_Y + cascode_finger + 0.9
rect("m2", load_x + 0.02, load_y + load_l + 0.13, load_x + load_w - 0.02, load_y + load_l + 0.43)
rect("m2", load_x + load_w - 1.0, load_y + load_l + 0.13, load_x + load_w - 0.02, supply_y + 0.5)
rect("m2", cascode_tab[0], cascode_tab[1], cascode_tab[2], supply_y + 0.5)
rect("m3", cascode_tab[0], supply_y, load_x + load_w - 0.02, supply_y + 0.5)
vias("m2", cascode_tab[0], supply_y, cascode_tab[2], supply_y + 0.5)
vias("m2", load_x + load_w - 1.0, supply_y, load_x + load_w - 0.02, supply_y + 0.5)
label("m3", "vdd", load_x + load_w - 2.0, supply_y, load_x + load_w - 0.02, supply_y + 0.5)
core_right = load_x + load_w + 2.0

feed_top = feed_y + feed_l + 0.13
rect("m1", feed_x + 0.02, feed_top, feed_x + feed_w - 0.02, feed_top + 0.3)
vias("m1", feed_x + 0.02, feed_top, feed_x + feed_w - 0.02, feed_top + 0.3)
rect("m2", feed_x - 0.2, feed_top - 0.1, feed_x + feed_w + 0.2, feed_top + 0.4)
label("m2", "bias", feed_x - 0.2, feed_top - 0.1, feed_x + feed_w + 0.2, feed_top + 0.4)

# control lines
keepouts = []
for name, tabs in controls.items():
    for k, tab in enumerate(tabs):
        if name.startswith("band_line"):
            level = CONTROL_Y[int(name[-1]) - 1]
            bottom = 0.0 if k == 0 else level
            rect("m2", tab[0], bottom, tab[2], tab[3])
            vias("m2", tab[0], level, tab[2], level + 0.33)
        else:
            rect("m2", tab[0], 0.0, tab[2], tab[3])
        keepouts.append((tab[0], tab[2]))
    if name.startswith("band_line"):
        level = CONTROL_Y[int(name[-1]) - 1]
        rect("m3", min(t[0] for t in tabs), level, max(t[2] for t in tabs), level + 0.33)
    label("m2", name, tabs[0][0], 0.0, tabs[0][2], 0.5)

# Ground rails: vss_in under the cp bank, vss_rf under the gate bank and the fine array, cut apart
# between the banks so that the loop current leaves through both pins. Metal2 is left out under the
# control lines. About 0.005 ohm a square, so the 60 to 150 um of the vss_rf rail from the gate band
# lines to the fine array cost 0.04 to 0.1 ohm, and the via arrays down to a switch about 0.01 ohm.
rail_left, rail_right = 0.0, core_right
split = (strap_left + 1.0, strap_left + 4.0)
# vss_in keeps its Metal1 clear of the substrate ties below it, which stay on vss_rf
IN_FLOOR = RAIL[0] + 1.8
TIE_TOP = RAIL[0] + 1.1
rails = [(rail_left, split[0], IN_FLOOR), (split[1], rail_right, RAIL[0])]
for x1, x2, floor in rails:
    stack("m3", "tm2", x1, RAIL[0], x2, RAIL[1])
    rect("m1", x1, floor, x2, RAIL[1])
rect("m1", rail_left, RAIL[0], split[1], TIE_TOP)
edges = [rail_left] + [x for pair in sorted(keepouts) for x in (pair[0] - 0.5, pair[1] + 0.5)] + [rail_right]
for x1, x2 in zip(edges[0::2], edges[1::2]):
    for low, high, floor in rails:
        left, right = max(x1, low), min(x2, high)
        if right - left > 0.6:
            stack("m1", "m3", left, max(RAIL[0] + 1.5, floor + 0.2), right, RAIL[1] - 0.3)
x = rail_left + 1.0
while x + 10.0 < rail_right:
    pcell("ptap1", x, RAIL[0] + 0.3, w="10u", l="0.78u")
    x += 12.0
label("tm2", "vss_in", strap_left - 8.0, RAIL[0], split[0], RAIL[1])
label("tm2", "vss_rf", split[1], RAIL[0], split[1] + 8.0, RAIL[1])


# top-plate spurs and trunks
def spur(box, top_y):
    left, bottom, right, upper = box
    rect("tm1", left + 0.4, bottom + 0.4, right - 0.4, upper - 0.4)
    centre = (left + right) / 2
    half = max(1.0, min(10.0, (right - left) / 2 - 0.6))
    rect("tm2", centre - half, bottom + 0.4, centre + half, max(top_y, upper - 0.4))
    vias("tm1", centre - half, bottom + 0.6, centre + half, upper - 0.6)


rf_in_y = max(b[3] for b in cp_tops) - 6.0
for box in cp_tops:
    spur(box, rf_in_y + 8.0)
rect("tm2", cp_tops[0][0], rf_in_y, cp_tops[-1][2], rf_in_y + 8.0)
label("tm2", "rf_in", cp_tops[-1][2] - 4.0, rf_in_y + 6.0, cp_tops[-1][2], rf_in_y + 8.0)

# lg trunk into the spine, one stripe on to the dc block
lg_y = max(b[3] for b in gate_tops) + 1.0
for box in gate_tops:
    spur(box, lg_y + 8.0)
rect("tm2", gate_tops[0][0], lg_y, array_x + 2.15, lg_y + 8.0)
rect("tm2", array_x + 0.15, lg_y, array_x + 2.15, first_row + 2.15)
link_row = min(range(ROWS), key=lambda r: abs(origin(r, 0)[1] - (dc_y + dc_length - 4.0)))
link_y = origin(link_row, 0)[1] + 0.15
spur((dc_x, dc_y, dc_x + dc_side, dc_y + dc_length), link_y + 2.0)
rect("tm2", array_x + (COLUMNS - 1) * PX, link_y, dc_x + dc_side / 2 + 1.0, link_y + 2.0)
label("tm2", "lg", gate_tops[0][0], lg_y + 6.0, gate_tops[0][0] + 4.0, lg_y + 8.0)

write("core")
