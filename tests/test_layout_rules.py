import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "layout_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# a tie and a transistor far from everything under test, so every layout has the layers that are judged
ANCHOR = {ACTIV: [(-60, -60, -59, -59), (-60, -57, -59, -56)], PSD: [(-60.5, -60.5, -58.5, -58.5)], METAL1: [(-60, -60, -59.8, -56)]}


def draw(folder, shapes, top="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    path = folder / "test.gds"
    layout.write(str(path))
    return path


def run(path, top="core"):
    return subprocess.run([sys.executable, str(TOOL), str(path), top], capture_output=True, text=True)


def measure(folder, shapes):
    merged = {layer: list(boxes) for layer, boxes in ANCHOR.items()}
    for layer, boxes in shapes.items():
        merged.setdefault(layer, []).extend(boxes)
    result = run(draw(folder, merged))
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result, values


def passes(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


def violates(result, rule):
    assert result.returncode == 1
    assert f"layout_rules: {rule}: " in result.stderr


# lu.b: a tie strip at x 0 to 1 and an n+ area whose far corners are the given distance from it
def tie_and_nplus(distance, tie_layers=(ACTIV, PSD)):
    shapes = {ACTIV: [(10, 4, 1 + distance, 6)], PSD: []}
    for layer in tie_layers:
        shapes[layer].append((0, 0, 1, 10))
    return shapes


def test_lu_b_near_limit_passes(tmp_path):
    result, values = measure(tmp_path, tie_and_nplus(19.9))
    passes(result)
    assert values["lu_b_max_distance_um"] == pytest.approx(19.9, abs=0.002)
    assert values["lu_b_violations"] == 0


def test_lu_b_past_limit_fails(tmp_path):
    result, values = measure(tmp_path, tie_and_nplus(20.1))
    violates(result, "LU.b")
    assert values["lu_b_max_distance_um"] == pytest.approx(20.1, abs=0.002)
    assert values["lu_b_violations"] == 1


def test_lu_b_distance_is_euclidean(tmp_path):
    # 14.5 um across and up is 20.5 um away, though each axis alone is within the limit
    shapes = {ACTIV: [(0, 0, 1, 1), (10, 10, 15.5, 15.5)], PSD: [(0, 0, 1, 1)]}
    result, values = measure(tmp_path, shapes)
    violates(result, "LU.b")
    assert values["lu_b_max_distance_um"] == pytest.approx(14.5 * 2**0.5, abs=0.002)


def test_lu_b_activ_without_psd_is_no_tie(tmp_path):
    result, _ = measure(tmp_path, tie_and_nplus(5, tie_layers=(ACTIV,)))
    violates(result, "LU.b")


def test_lu_b_tie_in_nwell_is_no_tie(tmp_path):
    shapes = tie_and_nplus(5)
    shapes[NWELL] = [(-1, -1, 2, 11)]
    result, _ = measure(tmp_path, shapes)
    violates(result, "LU.b")


def test_lu_b_nplus_in_nwell_is_not_judged(tmp_path):
    shapes = tie_and_nplus(30)
    shapes[NWELL] = [(9, 3, 32, 7)]
    result, _ = measure(tmp_path, shapes)
    passes(result)


def test_lu_b_nplus_under_pwell_block_is_not_judged(tmp_path):
    shapes = tie_and_nplus(30)
    shapes[PWELL_BLOCK] = [(9, 3, 32, 7)]
    result, _ = measure(tmp_path, shapes)
    passes(result)


def test_lu_b_without_any_tie_fails(tmp_path):
    shapes = {ACTIV: [(0, 0, 1, 1)], METAL1: [(0, 0, 1, 1)]}
    result = run(draw(tmp_path, shapes))
    violates(result, "LU.b")
    assert "lu_b_max_distance_um = inf" in result.stdout


# wide-metal spacing: a wide line and a narrow neighbour beside it
def pair(layer, width, space, run, neighbour=0.2):
    wide = (0, 0, width, run + 4)
    narrow = (width + space, 2, width + space + neighbour, 2 + run)
    return {layer: [wide, narrow]}


# every rule: its layer, the width and run it applies beyond, and its least space
SPACING = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]


def rule_pair(layer, width, run, space):
    neighbour = 2 if layer == TOPMETAL2 else 0.2
    return pair(layer, width + 0.01, space, run + 0.1, neighbour=neighbour)


@pytest.mark.parametrize("rule, layer, width, run, space", SPACING)
def test_space_at_limit_passes(tmp_path, rule, layer, width, run, space):
    result, values = measure(tmp_path, rule_pair(layer, width, run, space))
    passes(result)
    key = rule.lower().replace(".", "_")
    assert values[f"{key}_violations"] == 0
    assert values[f"{key}_least_space_um"] == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("rule, layer, width, run, space", SPACING)
def test_space_under_limit_fails(tmp_path, rule, layer, width, run, space):
    result, values = measure(tmp_path, rule_pair(layer, width, run, space - 0.01))
    violates(result, rule)
    assert result.stderr.count("layout_rules: ") == 1
    key = rule.lower().replace(".", "_")
    assert values[f"{key}_violations"] == 1
    assert values[f"{key}_least_space_um"] == pytest.approx(space - 0.01, abs=0.0005)


def test_metal1_space_that_metal2_refuses(tmp_path):
    # 0.23 um beside a 0.4 um line meets the first metal's 0.22 and misses the others' 0.24
    result, values = measure(tmp_path, pair(METAL1, 0.40, 0.23, 2))
    passes(result)
    assert values["m1_e_violations"] == 0
    result, values = measure(tmp_path, pair(METAL2, 0.40, 0.23, 2))
    violates(result, "M2.e")


@pytest.mark.parametrize(
    "layer, width, space, rule",
    [(METAL1, 0.30, 0.19, "m1_e"), (METAL2, 0.39, 0.22, "m2_e"), (METAL3, 10.0, 0.5, "m3_f")],
)
def test_line_at_width_limit_is_not_wide(tmp_path, layer, width, space, rule):
    result, values = measure(tmp_path, pair(layer, width, space, 12))
    passes(result)
    assert values[f"{rule}_wide_lines"] == 0
    assert values[f"{rule}_violations"] == 0


@pytest.mark.parametrize("run, caught", [(1.0, False), (1.01, True)])
def test_run_limit(tmp_path, run, caught):
    result, values = measure(tmp_path, pair(METAL1, 0.31, 0.2, run))
    if caught:
        violates(result, "M1.e")
    else:
        passes(result)
    assert values["m1_e_violations"] == int(caught)


def test_wide_rule_caught_beside_a_narrow_line_of_a_wide_polygon(tmp_path):
    # a wide line that narrows keeps only its wide part as the wide line
    shapes = {METAL2: [(0, 0, 0.4, 3), (0, 3, 0.2, 8), (0.42, 3.5, 0.7, 7.5)]}
    result, _ = measure(tmp_path, shapes)
    passes(result)
    shapes = {METAL2: [(0, 0, 0.4, 3), (0, 3, 0.2, 8), (0.62, 0.5, 0.9, 2.5)]}
    result, _ = measure(tmp_path, shapes)
    violates(result, "M2.e")


def test_metal_pin_datatype_is_not_drawn_metal(tmp_path):
    shapes = {METAL1_PIN: [(0, 0, 0.31, 4), (0.51, 1, 1, 3)]}
    result, values = measure(tmp_path, shapes)
    passes(result)
    assert values["m1_e_wide_lines"] == 0


def test_wide_topmetal2_under_ind_is_not_judged(tmp_path):
    shapes = pair(TOPMETAL2, 5.1, 4.9, 50.1, neighbour=2)
    shapes[IND] = [(-1, -1, 6, 60)]
    result, _ = measure(tmp_path, shapes)
    passes(result)


# inputs that can't be judged
def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "not read as a layout" in result.stderr


def test_truncated_gds_fails(tmp_path):
    path = draw(tmp_path, ANCHOR)
    path.write_bytes(path.read_bytes()[:120])
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""


def test_wrong_top_cell_fails(tmp_path):
    result = run(draw(tmp_path, ANCHOR), top="nokit_core")
    assert result.returncode == 2
    assert "no cell named nokit_core" in result.stderr


def test_layout_without_activ_fails(tmp_path):
    result = run(draw(tmp_path, {METAL1: [(0, 0, 1, 1)]}))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "Activ" in result.stderr


def test_layout_without_metal1_fails(tmp_path):
    result = run(draw(tmp_path, {ACTIV: ANCHOR[ACTIV], PSD: ANCHOR[PSD]}))
    assert result.returncode == 2
    assert "Metal1" in result.stderr
