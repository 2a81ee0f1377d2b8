import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from place import begin, label, pcell, rect, stack, um, vias, write

begin("decap")

SIDE = 51.6
GAP = 3.0
RAIL = (0.1, 5.0)
CAP_Y = 11.7
DAMP_W, DAMP_L = 28.0, 1.2

# two MIMs on one Metal5 bottom plate (damp)
caps = [0.6, 0.6 + SIDE + GAP]
for x in caps:
    pcell("cmim", x, CAP_Y, w=um(SIDE), l=um(SIDE))
right = caps[-1] + SIDE + 0.6
rect("m5", 0.0, CAP_Y - 0.6, right, CAP_Y + SIDE + 0.6)

# Top plates joined on TopMetal2 (vdd) by a comb, two fingers on each plate, because TopMetal2
# over 30 um wide needs slits (Slt.c) and the fingers keep the 5 um of wide-line space.
FINGER_GAP = 6.6
finger = (SIDE - 1.0 - FINGER_GAP) / 2
for x in caps:
    for left in (x + 0.5, x + 0.5 + finger + FINGER_GAP):
        rect("tm2", left, CAP_Y + 0.5, left + finger, CAP_Y + SIDE - 0.5)
        vias("tm1", left, CAP_Y + 0.5, left + finger, CAP_Y + SIDE - 0.5)
rect("tm2", caps[0] + 0.5, CAP_Y + SIDE - 8.5, caps[-1] + SIDE - 0.5, CAP_Y + SIDE - 0.5)

# damping resistor under the gap, current running up from the vss rail into the plate
damp_x = right / 2 - DAMP_W / 2
damp_y = RAIL[1] + 1.0
pcell("rppd", damp_x, damp_y, w=um(DAMP_W), l=um(DAMP_L), b="0")
head = (damp_x + 0.02, damp_x + DAMP_W - 0.02)
top_head = damp_y + DAMP_L + 0.13
stack("m1", "m5", head[0], top_head, head[1], top_head + 3.0)
rect("m5", head[0], top_head, head[1], CAP_Y)
rect("m1", head[0], RAIL[1], head[1], damp_y - 0.13)

# vss rail with its substrate ties
stack("m1", "m5", 0.0, RAIL[0], right, RAIL[1])
x = 1.0
while x + 10.0 < right:
    pcell("ptap1", x, 0.0, w="10u", l="0.78u")
    x += 12.0

label("tm2", "vdd", caps[0] + 0.5, CAP_Y + SIDE - 5.5, caps[0] + 5.5, CAP_Y + SIDE - 0.5)
label("m5", "vss", 0.0, RAIL[0], 5.0, RAIL[1])

write("decap")
