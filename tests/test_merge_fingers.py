import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

TOOL = Path(__file__).resolve().parents[1] / "tools" / "merge_fingers.py"
FINGER = "ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u"


def test_opposite_fingers_join():
    lines = [".subckt core a b c vss", f"X1 a g b vss sg13_lv_nmos {FINGER}", "C1 a vss 1f",
             f"X2 b g a vss sg13_lv_nmos {FINGER}", ".ends core"]
    merged = merge_fingers.merge(lines)
    devices = [line for line in merged if "sg13_lv_nmos" in line]
    assert len(devices) == 1
    assert devices[0].startswith("X1 a g b vss sg13_lv_nmos") and devices[0].endswith("m=2")
    assert "C1 a vss 1f" in merged


def test_unequal_areas_join_by_side():
    first = "X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=4u l=0.13u"
    swapped = "X2 b g a vss sg13_lv_nmos ad=2p pd=5u as=1p ps=4u w=4u l=0.13u"
    same_way = "X3 b g a vss sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=4u l=0.13u"
    for order in ([first, swapped, same_way], [same_way, swapped, first]):
        devices = [line for line in merge_fingers.merge([".subckt core a b vss", *order]) if "nmos" in line]
        assert sorted(line.split()[-1] for line in devices) == ["m=1", "m=2"]


def test_different_devices_stay_apart():
    lines = [".subckt core a b vss", f"X1 a g b vss sg13_lv_nmos {FINGER}",
             "X2 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=5u l=0.13u",
             f"X3 a h b vss sg13_lv_nmos {FINGER}", f"X4 a g b vss sg13_lv_pmos {FINGER}", ".ends core",
             ".subckt other a b vss", f"X5 a g b vss sg13_lv_nmos {FINGER}", ".ends other"]
    devices = [line for line in merge_fingers.merge(lines) if "sg13_lv" in line]
    assert len(devices) == 5
    assert all(line.endswith("m=1") for line in devices)


def test_missing_width_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt core a b vss", "X1 a g b vss sg13_lv_nmos l=0.13u"])


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt core a b vss", "X1 a g b vss sg13_lv_nmos w=4x u l=0.13u"])


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "cut.spice"
    source.write_text(f"X1 a g b vss sg13_lv_nmos {FINGER}\n")
    done = subprocess.run([sys.executable, str(TOOL), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
