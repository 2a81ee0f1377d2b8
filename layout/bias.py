import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from place import begin, label, pcell, rect, stack, um, vias, write

begin("bias")

UNIT = 4.0
PITCH = 0.51
EXTENT = 0.3 + PITCH
# each end dummy on its own diffusion, as the follower's rows have them
DUMMY_GAP = 0.21
DUMMY_EXTENT = 0.3 + PITCH
DUMMIES = (-DUMMY_GAP - DUMMY_EXTENT, EXTENT + DUMMY_GAP)
row_left = DUMMIES[0]
row_right = EXTENT + DUMMY_GAP + DUMMY_EXTENT

# diode: one unit finger, source dropped to the vss bar, drain bridged to the gate strap
pcell("nmos", 0.0, 0.0, w=um(UNIT), l="0.13u", ng="1")
source, drain, gate = 0.15, 0.66, 0.405
rect("poly", gate - 0.15, UNIT + 0.15, gate + 0.15, UNIT + 0.48)
rect("cont", gate - 0.08, UNIT + 0.25, gate + 0.08, UNIT + 0.41)
rect("m1", gate - 0.15, UNIT + 0.2, drain + 0.105, UNIT + 0.5)
rect("m1", drain - 0.105, 0.0, drain + 0.105, UNIT + 0.5)
vias("m1", drain - 0.105, 0.0, drain + 0.105, UNIT - 0.1)
rect("m1", source - 0.08, -0.3, source + 0.08, 0.0)

for offset in DUMMIES:
    pcell("nmos", offset, 0.0, w=um(UNIT), l="0.13u", ng="1")
    g = offset + 0.405
    rect("poly", g - 0.15, -0.48, g + 0.15, -0.15)
    rect("cont", g - 0.08, -0.41, g + 0.08, -0.25)
    for c in (offset + 0.15, offset + 0.66):
        rect("m1", c - 0.08, -0.2, c + 0.08, 0.0)
    rect("m1", offset + 0.07, -0.6, offset + 0.74, -0.2)

# vss bar over the tie, out to the left where it climbs to the cap's bottom plate
RISER = (row_left - 4.0, row_left - 1.0)
pcell("ptap1", row_left, -1.7, w=um(row_right - row_left), l="0.78u")
rect("m1", RISER[0], -1.61, row_right, -0.3)
stack("m1", "m5", RISER[0], -1.61, RISER[1], -0.3)
label("m1", "vss", row_left, -1.61, row_right, -0.3)

# iref: drain column over to a pad that climbs to the top plate
PAD = (row_right + 0.8, 0.0, row_right + 3.3, 2.5)
rect("m2", drain - 0.105, 0.0, PAD[2], UNIT - 0.1)
stack("m2", "tm1", *PAD)
label("m2", "iref", drain - 0.105, 0.0, drain + 0.105, UNIT - 0.1)

# decoupling cap over the row, bottom plate on vss
CAP = 52.0
cap_x = RISER[0] + 0.6
cap_y = 5.0
pcell("cmim", cap_x, cap_y, w=um(CAP), l=um(CAP))
rect("m5", RISER[0], -1.61, RISER[1], cap_y)
rect("tm1", PAD[0], PAD[1], PAD[2], cap_y + 2.0)

write("bias")
