from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent

DRAWN = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
         "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
         "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0), "nwell": (31, 0),
         "psd": (14, 0)}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2),
       "tm2": (134, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# cut, size, space in an array, enclosure below, enclosure above
VIAS = {"m1": ("v1", 0.19, 0.29, 0.06, 0.06), "m2": ("v2", 0.19, 0.29, 0.06, 0.06),
        "m3": ("v3", 0.19, 0.29, 0.06, 0.06), "m4": ("v4", 0.19, 0.29, 0.06, 0.06),
        "m5": ("tv1", 0.42, 0.42, 0.1, 0.42), "tm1": ("tv2", 0.9, 1.06, 0.5, 0.5)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layers = {name: layout.layer(*pair) for name, pair in DRAWN.items()}
frame = [pya.DTrans()]
cells = {}


def begin(name):
    cells["top"] = layout.create_cell(name)
    return cells["top"]


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{value:g}u"


def rect(name, x1, y1, x2, y2):
    shape = pya.DBox(x1, y1, x2, y2).transformed(frame[0])
    cells["top"].shapes(layers[name]).insert(
        pya.DBox(snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top)))


def fit(low, high, size, space, margin):
    count = max(1, int((high - low - 2 * margin + space) / (size + space) + 1e-6))
    start = snap((low + high - count * size - (count - 1) * space) / 2)
    return [start + k * (size + space) for k in range(count)]


def vias(lower, x1, y1, x2, y2):
    cut, size, space, below, above = VIAS[lower]
    margin = max(below, above)
    for x in fit(x1, x2, size, space, margin):
        for y in fit(y1, y2, size, space, margin):
            rect(cut, x, y, x + size, y + size)


def stack(lower, upper, x1, y1, x2, y2):
    first, last = METALS.index(lower), METALS.index(upper)
    for k in range(first, last + 1):
        rect(METALS[k], x1, y1, x2, y2)
        if k < last:
            vias(METALS[k], x1, y1, x2, y2)


# one pcell at a time, as the kit's library is not safe to run in parallel
def pcell(name, x, y, rotation=0, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no pcell {name}")
    cells["top"].insert(pya.DCellInstArray(
        cell.cell_index(), frame[0] * pya.DTrans(rotation, mirror, pya.DVector(x, y))))
    return cell


def label(metal, name, x1, y1, x2, y2):
    layer = layout.layer(*PIN[metal])
    cells["top"].shapes(layer).insert(pya.DBox(x1, y1, x2, y2))
    cells["top"].shapes(layer).insert(pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def write(name):
    out = ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / f"{name}.gds"))
