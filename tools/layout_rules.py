#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers of the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LU_B_UM = 20.0

# wide-metal spacing: rule, layer, line wider than (um), run longer than (um), least space (um)
SPACING_RULES = [
    ("M1.e", "metal1", 0.3, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.6),
    ("M2.e", "metal2", 0.39, 1.0, 0.24),
    ("M2.f", "metal2", 10.0, 10.0, 0.6),
    ("M3.e", "metal3", 0.39, 1.0, 0.24),
    ("M3.f", "metal3", 10.0, 10.0, 0.6),
    ("M4.e", "metal4", 0.39, 1.0, 0.24),
    ("M4.f", "metal4", 10.0, 10.0, 0.6),
    ("M5.e", "metal5", 0.39, 1.0, 0.24),
    ("M5.f", "metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
]

# the least space is searched out to this multiple of the rule's space
SEARCH_FACTOR = 4

# the ties grow by a polygon inside the disc, so they never reach further than the radius
# and a distance near 20 um reads at most 2 nm long
DISC_POINTS = 256


class RuleError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value}")


def load(path, top):
    if not Path(path).is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()

    # the reader prints its warnings on stdout among the figures, so only its errors are taken
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise RuleError(f"{path}: not read as a layout ({str(error).splitlines()[0]})")
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"{path}: no cell named {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disc(radius):
    points = []
    for step in range(DISC_POINTS):
        angle = 2 * math.pi * step / DISC_POINTS
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(ties, radius):
    return ties.minkowski_sum(disc(radius))


def latch_up(layout, cell):
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError(f"layer Activ {ACTIV[0]}/{ACTIV[1]} is empty in {cell.name}, so LU.b has no device to judge")
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    digisub = region(layout, cell, DIGISUB)

    # pwell, n+ and tie as the kit's DRC deck derives them
    chip = db.Region(cell.bbox())
    digisub_edge = digisub - digisub.sized(-1)
    pwell = chip - region(layout, cell, PWELL_BLOCK) - nwell - digisub_edge
    nplus = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell

    figure("lu_b_nplus_areas", nplus.count())
    figure("lu_b_ties", ties.count())
    if nplus.is_empty():
        return []
    if ties.is_empty():
        figure("lu_b_max_distance_um", "inf")
        figure("lu_b_violations", nplus.count())
        return [f"LU.b: {nplus.count()} N+ areas and no substrate tie"]

    def covered(radius):
        return (nplus - grown(ties, radius)).is_empty()

    # every part of an n+ area is measured, where the kit's deck flags only an area with no part in reach
    limit = round(LU_B_UM / layout.dbu)
    far = nplus - grown(ties, limit)
    violations = nplus.interacting(far).count()

    # bisect on whole database units between a radius that leaves n+ uncovered and one that covers it
    if far.is_empty():
        low, high = 0, limit
    else:
        low, high = limit, 2 * limit
        while not covered(high):
            low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle

    figure("lu_b_max_distance_um", f"{high * layout.dbu:.3f}")
    figure("lu_b_violations", violations)
    if violations:
        return [f"LU.b: {violations} N+ areas reach further than {LU_B_UM:g} um from a substrate tie"]
    return []


def spacing(layout, cell, rule, layer_name, width, run, space):
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer_name])
    lines = metal - region(layout, cell, IND) if layer_name == "topmetal2" else metal

    # opening by half the width keeps exactly the parts wider than the width
    half = round(width / dbu / 2)
    wide = lines.sized(-half).sized(half) & lines

    key = rule.lower().replace(".", "_")
    figure(f"{key}_wide_lines", wide.count())
    if wide.is_empty():
        figure(f"{key}_violations", 0)
        return []

    def pairs(distance):
        return metal.separation_check(
            wide,
            round(distance / dbu),
            False,
            db.Metrics.Euclidian,
            None,
            round(run / dbu) + 1,
            None,
        )

    markers = pairs(space).polygons()
    markers.merge()
    figure(f"{key}_violations", markers.count())
    near = pairs(SEARCH_FACTOR * space)
    if not near.is_empty():
        least = min(pair.distance() for pair in near.each())
        figure(f"{key}_least_space_um", f"{least * dbu:.3f}")
    if markers.count():
        return [f"{rule}: {markers.count()} spaces under {space:g} um beside {layer_name} wider than {width:g} um over more than {run:g} um"]
    return []


def main():
    parser = argparse.ArgumentParser(
        description="LU.b and the wide-metal spacing rules of IHP SG13G2, measured on a GDS; "
        "prints name = number and exits 1 on a violation, 2 when the layout can't be judged"
    )
    parser.add_argument("gds")
    parser.add_argument("top", help="top cell")
    args = parser.parse_args()

    try:
        layout, cell = load(args.gds, args.top)
        if region(layout, cell, METALS["metal1"]).is_empty():
            raise RuleError(f"layer Metal1 8/0 is empty in {args.top}, so the spacing rules have no wiring to judge")
        failures = latch_up(layout, cell)
        for rule in SPACING_RULES:
            failures += spacing(layout, cell, *rule)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        sys.exit(2)

    for failure in failures:
        print(f"layout_rules: {failure}", file=sys.stderr)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
