import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "kdelta.py"
CASES = ROOT / "tests" / "cases"


def run(*args):
    command = [sys.executable, str(TOOL), *[str(CASES / arg) if arg.endswith((".s2p", ".s1p")) else arg for arg in args]]
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def source(result, name):
    for line in result.stdout.splitlines():
        if line.startswith(f"{name} from "):
            return Path(line.split(" from ")[1]).name
    raise AssertionError(f"no source line for {name}")


def failure(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("kdelta: ")
    return result.stderr


# hand case: S12 S21 = (j0.1)(j2) = -0.2, so delta = 0.5 * 0.2 + 0.2 = 0.3
# K = (1 - 0.25 - 0.04 + 0.09) / (2 * 0.2) = 2.0
# a plus sign in delta gives 0.1 and K = 1.8, a lost factor of 2 gives K = 4 or 1
def test_hand_case():
    values = figures(run("hand_two_port.s2p"))
    assert values["k_min"] == pytest.approx(2.0, abs=1e-6)
    assert values["delta_max"] == pytest.approx(0.3, abs=1e-6)
    assert values["k_min_hz"] == pytest.approx(1e9)


def test_ports_swapped():
    straight = figures(run("hand_two_port.s2p"))
    swapped = figures(run("hand_two_port_swapped.s2p"))
    assert swapped["k_min"] == pytest.approx(straight["k_min"], abs=1e-9)
    assert swapped["delta_max"] == pytest.approx(straight["delta_max"], abs=1e-9)


# worst K 0.375 (S11 0.8, S22 0.5) and worst delta 0.5 (S11 -0.6, S22 0.5) at opposite ends
@pytest.mark.parametrize(
    "case, k_hz, delta_hz",
    [("worst_first.s2p", 1e8, 1e10), ("worst_last.s2p", 1e10, 1e8)],
)
def test_worst_point_in_either_order(case, k_hz, delta_hz):
    values = figures(run("--points", "3", case))
    assert values["k_min"] == pytest.approx(0.375, abs=1e-6)
    assert values["k_min_hz"] == pytest.approx(k_hz)
    assert values["delta_max"] == pytest.approx(0.5, abs=1e-6)
    assert values["delta_max_hz"] == pytest.approx(delta_hz)


@pytest.mark.parametrize(
    "files",
    [("hand_two_port.s2p", "worst_last.s2p"), ("worst_last.s2p", "hand_two_port.s2p")],
)
def test_worst_file_in_either_order(files):
    result = run(*files)
    values = figures(result)
    assert values["k_min"] == pytest.approx(0.375, abs=1e-6)
    assert values["delta_max"] == pytest.approx(0.5, abs=1e-6)
    assert source(result, "k_min") == "worst_last.s2p"
    assert source(result, "delta_max") == "worst_last.s2p"


def test_cut_line_fails():
    assert "cut_line.s2p:5: 6 values" in failure(run("cut_line.s2p"))


def test_too_few_points_fails():
    assert "3 frequency points, the sweep asked for 4" in failure(run("--points", "4", "worst_first.s2p"))


def test_one_bad_file_among_good_fails():
    assert "cut_line.s2p" in failure(run("--points", "3", "worst_first.s2p", "cut_line.s2p"))


def test_garbled_number_fails():
    assert "not a number" in failure(run("garbled_number.s2p"))


def test_nan_fails():
    assert "not finite" in failure(run("nan_value.s2p"))


def test_one_port_fails():
    assert "not a two-port" in failure(run("one_port.s1p"))


def test_missing_file_fails():
    assert "No such file" in failure(run("missing.s2p"))


def test_zero_reverse_gain_fails():
    assert "K not finite" in failure(run("unilateral.s2p"))


def test_k_just_below_one_stays_below():
    values = figures(run("k_just_below_one.s2p"))
    assert values["k_min"] < 1
    assert values["k_min"] == pytest.approx(1 - 0.5e-8, abs=1e-12)
