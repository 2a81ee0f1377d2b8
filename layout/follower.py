import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from place import begin, label, pcell, rect, stack, um, vias, write

begin("follower")

UNIT = 4.0
FINGERS = 25
PITCH = 0.51
EXTENT = 0.3 + PITCH * FINGERS
# end dummies stand on their own diffusion at the least Activ space, because a 25-finger row
# ends on a source at one side and a drain at the other, and a dummy must sit wholly on vss
DUMMY_GAP = 0.21
DUMMY_EXTENT = 0.3 + PITCH
DUMMIES = (-DUMMY_GAP - DUMMY_EXTENT, EXTENT + DUMMY_GAP)


# row of unit fingers with its gate strap on top, even columns dropped below and odd columns each
# under a Metal2 stripe. Stripes rather than a plate keep the plate's overlap off the other columns.
def row(x, y, strap, drop=0.3):
    pcell("nmos", x, y, w=um(UNIT * FINGERS), l="0.13u", ng=str(FINGERS))
    columns = [x + 0.15 + PITCH * k for k in range(FINGERS + 1)]
    gates = [x + 0.405 + PITCH * k for k in range(FINGERS)]

    rect("poly", gates[0] - 0.15, y + UNIT + 0.15, gates[-1] + 0.15, y + UNIT + 0.48)
    for g in gates:
        rect("cont", g - 0.08, y + UNIT + 0.25, g + 0.08, y + UNIT + 0.41)
    rect("m1", gates[0] - 0.15, y + UNIT + 0.2, gates[-1] + 0.15, y + UNIT + 0.2 + strap)

    for c in columns[0::2]:
        rect("m1", c - 0.08, y - drop, c + 0.08, y)
    for c in columns[1::2]:
        rect("m1", c - 0.105, y, c + 0.105, y + UNIT)
        vias("m1", c - 0.105, y, c + 0.105, y + UNIT - 0.1)
    for c in columns[1::2]:
        rect("m2", c - 0.105, y, c + 0.105, y + UNIT - 0.1)

    pads = []
    for offset in DUMMIES:
        left = x + offset
        pcell("nmos", left, y, w=um(UNIT), l="0.13u", ng="1")
        g = left + 0.405
        rect("poly", g - 0.15, y - 0.48, g + 0.15, y - 0.15)
        rect("cont", g - 0.08, y - 0.41, g + 0.08, y - 0.25)
        for c in (left + 0.15, left + 0.66):
            rect("m1", c - 0.08, y - 0.2, c + 0.08, y)
        # dummy gate contact below, joined to both its columns
        pads.append((left + 0.07, y - 0.6, left + 0.74, y - 0.2))
        rect("m1", *pads[-1])
    return {"stripes": columns[1::2], "span": (columns[1] - 0.105, y, columns[-1] + 0.105, y + UNIT - 0.1),
            "drops": (columns[0] - 0.08, columns[-2] + 0.08), "pads": pads,
            "strap": (gates[0] - 0.15, y + UNIT + 0.2, gates[-1] + 0.15, y + UNIT + 0.2 + strap)}


# tail on the tie row, device above it, coupling cap on top, gate feed up the left side
TAIL_Y = 0.0
DEVICE_Y = 5.6
tail = row(0.0, TAIL_Y, 0.3)
device = row(0.0, DEVICE_Y, 0.7)
row_left = DUMMIES[0]
row_right = EXTENT + DUMMY_GAP + DUMMY_EXTENT

# vss bar over the ties, tail sources and dummies
pcell("ptap1", row_left, TAIL_Y - 1.7, w=um(row_right - row_left), l="0.78u")
rect("m1", row_left, TAIL_Y - 1.61, row_right, TAIL_Y - 0.3)
for pad in device["pads"]:
    left, _, right, top = pad
    rect("m2", left, TAIL_Y - 1.5, right, top)
    vias("m1", *pad)
    vias("m1", left, TAIL_Y - 1.5, right, TAIL_Y - 0.4)
label("m1", "vss", row_left, TAIL_Y - 1.61, row_left + 2.0, TAIL_Y - 0.3)

# out: the tail's drain stripes run on up over its gate strap to the device's source bar
bar = (device["drops"][0], DEVICE_Y - 0.7, device["drops"][1], DEVICE_Y - 0.3)
rect("m1", *bar)
vias("m1", *bar)
for c in tail["stripes"]:
    rect("m2", c - 0.105, TAIL_Y, c + 0.105, bar[3])
rect("m2", bar[0], bar[1], tail["span"][2], bar[3])
label("m2", "out", tail["span"][2] - 2.0, bar[1], tail["span"][2], bar[3])

# bias tab left of the dummy's tie
strap = tail["strap"]
tab = (row_left - 1.1, strap[1], row_left - 0.4, strap[3])
rect("m1", tab[0], strap[1], strap[2], strap[3])
rect("m2", tab[0], strap[1] - 1.0, tab[2], strap[3])
vias("m1", *tab)
label("m2", "bias", tab[0], strap[1] - 1.0, tab[2], strap[3])

# vdd: the device's drain stripes joined on a Metal3 plate, out to the left and up to the feed
drain = device["span"]
rect("m3", *drain)
for c in device["stripes"]:
    vias("m2", c - 0.105, drain[1], c + 0.105, drain[3])
RISER = (row_left - 2.6, row_left - 1.6)
rect("m3", RISER[0], drain[1], drain[0] + 1.0, drain[3])

# gate feed, its fgate end level with the device's gate strap
gate = device["strap"]
FEED_W, FEED_L = 0.5, 80.0
feed_x = RISER[0] - 2.5
feed_y = gate[1] + 0.43
pcell("rppd", feed_x, feed_y, w=um(FEED_W), l=um(FEED_L), b="0")
rect("m1", feed_x + 0.02, gate[1], gate[2], gate[3])
feed_top = feed_y + FEED_L + 0.13
rect("m1", feed_x + 0.02, feed_top, feed_x + FEED_W - 0.02, feed_top + 0.3)
vias("m1", feed_x + 0.02, feed_top, feed_x + FEED_W - 0.02, feed_top + 0.3)
rect("m2", feed_x - 0.1, feed_top - 0.1, RISER[1], feed_top + 0.6)
vias("m2", RISER[0], feed_top - 0.1, RISER[1], feed_top + 0.6)
rect("m3", RISER[0], drain[1], RISER[1], feed_top + 0.6)
label("m3", "vdd", drain[0], drain[1], drain[0] + 2.0, drain[3])

# coupling cap, bottom plate on fgate
CAP = 30.0
stack("m1", "m5", *gate)
cap_x = row_left + 0.6
cap_y = DEVICE_Y + UNIT + 2.0
pcell("cmim", cap_x, cap_y, w=um(CAP), l=um(CAP))
rect("m5", gate[0], gate[1], gate[2], cap_y)
label("tm1", "in", cap_x + CAP / 2 - 2.0, cap_y + CAP / 2 - 2.0, cap_x + CAP / 2 + 2.0, cap_y + CAP / 2 + 2.0)

write("follower")
