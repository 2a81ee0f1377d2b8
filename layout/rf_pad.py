import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from place import begin, cells, label, layout, pcell, rect, stack, vias, write

begin("rf_pad")

# The kit's 80 um octagon on TopMetal2 alone. The PCell's stacked ring down to Metal3 would add
# about 75 fF on the RF input, and the kit's own technology default leaves the stack out.
PAD = 80.0
pcell("bondpad", PAD / 2, PAD / 2, stack="nil")

# tab off the right flat, outside the passivation opening, down to Metal3
TAB = (PAD - 1.0, PAD / 2 - 5.0, PAD + 8.0, PAD / 2 + 5.0)
stack("m3", "tm2", *TAB)

# ESD pair beside the pad, both PAD pins (Metal2, left side) facing it
ESD_X = PAD + 10.0
LOWER_Y = 0.0
UPPER_Y = 43.0
HEIGHT = 37.05
pcell("esd", ESD_X, LOWER_Y, model="diodevdd_2kv")
pcell("esd", ESD_X, UPPER_Y, model="diodevss_2kv")

# Metal3 from the tab to a bus over both PAD pins
pad_pins = [(LOWER_Y + 7.755, LOWER_Y + 29.315), (UPPER_Y + 7.745, UPPER_Y + 29.305)]
pin_left, pin_right = ESD_X - 2.08, ESD_X + 1.48
rect("m3", TAB[0], TAB[1], pin_right, TAB[3])
rect("m3", pin_left, pad_pins[0][0], pin_right, pad_pins[1][1])
for low, high in pad_pins:
    vias("m2", pin_left, low, pin_right, high)

# supply buses on Metal3 to the right of the pair
VDD_BUS = (ESD_X + 12.0, ESD_X + 17.0)
VSS_BUS = (ESD_X + 19.0, ESD_X + 24.0)
top = UPPER_Y + HEIGHT

# diodevdd: cathode on its right Metal2, substrate ring (vss) on Metal1
rect("m2", ESD_X + 10.94, LOWER_Y + 3.735, VDD_BUS[1], LOWER_Y + 33.335)
vias("m2", VDD_BUS[0], LOWER_Y + 3.735, VDD_BUS[1], LOWER_Y + 33.335)
rect("m2", ESD_X, LOWER_Y, VSS_BUS[1], LOWER_Y + 1.35)
vias("m1", ESD_X + 0.2, LOWER_Y, ESD_X + 9.52, LOWER_Y + 1.35)
vias("m2", VSS_BUS[0], LOWER_Y, VSS_BUS[1], LOWER_Y + 1.35)

# diodevss: anode ring on its right Metal2, well ring (vdd) on Metal1
rect("m2", ESD_X + 10.98, UPPER_Y + 3.725, VSS_BUS[1], UPPER_Y + 33.325)
vias("m2", VSS_BUS[0], UPPER_Y + 3.725, VSS_BUS[1], UPPER_Y + 33.325)
rect("m2", ESD_X, top - 1.35, VDD_BUS[1], top)
vias("m1", ESD_X + 0.2, top - 1.35, ESD_X + 9.52, top)
vias("m2", VDD_BUS[0], top - 1.35, VDD_BUS[1], top)

rect("m3", VDD_BUS[0], LOWER_Y + 3.735, VDD_BUS[1], top)
rect("m3", VSS_BUS[0], LOWER_Y, VSS_BUS[1], UPPER_Y + 33.325)


# The ESD devices send this cell through the kit's KLayout LVS deck, which reads port names from the
# text purpose (datatype 25) and not from the pin shapes, so each port is named on both.
def port(metal, number, name, x1, y1, x2, y2):
    label(metal, name, x1, y1, x2, y2)
    text = pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
    cells["top"].shapes(layout.layer(number, 25)).insert(text)


port("tm2", 134, "pad", PAD / 2 - 5.0, PAD / 2 - 5.0, PAD / 2 + 5.0, PAD / 2 + 5.0)
port("m3", 30, "vdd", VDD_BUS[0], top - 5.0, VDD_BUS[1], top)
port("m3", 30, "vss", VSS_BUS[0], LOWER_Y, VSS_BUS[1], LOWER_Y + 5.0)

write("rf_pad")
