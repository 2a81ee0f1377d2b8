import math
import random
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model_fit  # noqa: E402

COLUMNS = ["pad_re", "pad_im", "gate_re", "gate_im"]
MODEL_SOURCES = ["model_parameters.sv", "input_loop.sv", "amplifier.sv", "detector.sv", "sample_hold.sv",
                 "comparator.sv", "rx_model.sv", "model_driver.sv"]


def loop_case(name):
    table = model_fit.read_columns(CASES / name, COLUMNS)
    return table["frequency"], table["pad_re"] + 1j * table["pad_im"], table["gate_re"] + 1j * table["gate_im"]


def build_model(folder):
    sources = [ROOT / "rtl/trim_search.sv"] + [ROOT / "rtl/model" / name for name in MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *map(str, sources)], check=True)


# series loop without a tap: 22 nH and 2 pF resonate at 758.7 MHz, and the gate voltage there
# is k Q with Q = w0 L / (5 + 50) = 1.907; a lost 2 pi or a doubled source moves both by 2
def test_series_loop_known_answer():
    frequency, pad, gate = loop_case("model_series_loop.txt")
    elements = model_fit.input_loop(frequency, pad, gate, 50)
    assert elements["k"] == pytest.approx(0.9, rel=1e-6)
    assert elements["l"] == pytest.approx(22e-9, rel=1e-6)
    assert elements["cg"] == pytest.approx(2e-12, rel=1e-6)
    assert elements["r"] == pytest.approx(5.0, rel=1e-5)
    resonance = 1 / (2 * math.pi * math.sqrt(elements["l"] * elements["cg"]))
    assert resonance == pytest.approx(758.72e6, rel=1e-4)
    q = 2 * math.pi * resonance * elements["l"] / (elements["r"] + 50)
    assert q == pytest.approx(1.907, rel=1e-3)
    gate_at_resonance = abs(model_fit.loop_response(elements, [resonance], 50)[1][0])
    assert gate_at_resonance == pytest.approx(0.9 * q, rel=1e-6)


def test_tapped_loop_recovered():
    frequency, pad, gate = loop_case("model_tapped_loop.txt")
    elements = model_fit.input_loop(frequency, pad, gate, 50)
    expected = {"k": 0.87, "l": 22e-9, "r": 6.0, "cg": 1.9e-12, "cp": 9.7e-12, "gp": 3.5e-4}
    for name, value in expected.items():
        assert elements[name] == pytest.approx(value, rel=1e-5), name


def test_source_resistance_scales_the_tap():
    frequency, pad, gate = loop_case("model_tapped_loop.txt")
    elements = model_fit.input_loop(frequency, pad, gate, 100)
    assert elements["cp"] == pytest.approx(9.7e-12 / 2, rel=1e-5)


def test_conjugate_response_fails():
    frequency, pad, gate = loop_case("model_series_loop.txt")
    with pytest.raises(model_fit.FitError):
        model_fit.input_loop(frequency, pad.conjugate(), gate.conjugate(), 50)


def test_garbled_number_fails():
    with pytest.raises(model_fit.FitError, match="line 6 is not numeric"):
        model_fit.read_columns(CASES / "model_series_loop_garbled.txt", COLUMNS)


def test_missing_file_fails():
    with pytest.raises(model_fit.FitError, match="cannot read"):
        model_fit.read_columns(CASES / "model_absent.txt", COLUMNS)


def test_wrong_columns_fail():
    with pytest.raises(model_fit.FitError, match="header"):
        model_fit.read_columns(CASES / "model_series_loop.txt", ["gain"])


def test_power_law():
    frequency = np.linspace(600e6, 900e6, 5)
    gain, exponent = model_fit.power_law(frequency, 1.4 * (frequency / 750e6) ** -0.3, 750e6)
    assert gain == pytest.approx(1.4, rel=1e-9)
    assert exponent == pytest.approx(-0.3, rel=1e-9)


# held = 0.93 - 19.4 a^2 at a = 0.2 and 0.18
def test_square_law():
    rest, slope = model_fit.square_law(0.2, 0.93 - 19.4 * 0.04, 0.93 - 19.4 * 0.0324, 0.9)
    assert rest == pytest.approx(0.93, rel=1e-9)
    assert slope == pytest.approx(19.4, rel=1e-9)


def test_square_law_rising_level_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.square_law(0.2, 0.93 - 19.4 * 0.0324, 0.93 - 19.4 * 0.04, 0.9)


def test_droop_keeps_its_sign():
    assert model_fit.droop_rate(0.466, 0.4663, 1.5e-6) == pytest.approx(200.0)
    assert model_fit.droop_rate(0.4663, 0.466, 1.5e-6) == pytest.approx(-200.0)


def staircase(offset, count=17, polarity=1):
    return [(diff, 1.2 if polarity * (diff - offset) > 0 else 0.0)
            for diff in (-4e-3 + 0.5e-3 * step for step in range(count))]


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_comparator_offset_any_order(order):
    steps = staircase(0.3e-3)
    if order == "descending":
        steps.reverse()
    elif order == "shuffled":
        random.Random(1).shuffle(steps)
    assert model_fit.comparator_offset(steps, 1.2, 17) == pytest.approx(0.25e-3)


def test_comparator_inverted_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.comparator_offset(staircase(0.3e-3, polarity=-1), 1.2, 17)


def test_comparator_without_flip_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.comparator_offset(staircase(5e-3), 1.2, 17)


def test_comparator_short_staircase_fails():
    with pytest.raises(model_fit.FitError, match="16 comparator steps"):
        model_fit.comparator_offset(staircase(0.3e-3)[:16], 1.2, 17)


def test_comparator_lines():
    text = "comparator_steps = 2\ncomparator_step -0.0005 3e-07\ncomparator_step 0.0005 1.2\n"
    assert model_fit.comparator_steps(text) == [(-0.0005, 3e-07), (0.0005, 1.2)]
    with pytest.raises(model_fit.FitError):
        model_fit.comparator_steps("comparator_step 0.0005 l.2\n")


@pytest.mark.parametrize("values, index", [([3.0, 1.0, 2.0], 0), ([1.0, 2.0, 3.0], 2), ([2.0, 3.0, 3.0], 1)])
def test_best_either_end(values, index):
    assert model_fit.best(values) == index


def test_best_of_nothing_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.best([1.0, math.nan])


def test_figure():
    assert model_fit.figure("a = 1\ntop_held = 0.46\n", "top_held") == 0.46
    for text in ["other = 1\n", "top_held = 0.4.6\n", "top_held = nan\n"]:
        with pytest.raises(model_fit.FitError):
            model_fit.figure(text, "top_held")


# the model's equations in SystemVerilog against the fit's own, with the search choosing the code
def test_model_follows_the_fit(tmp_path):
    frequency = 830e6
    parameters = {"target_hz": frequency, "source_ohms": 50, "tone_emf": 0.03, "amp_gain": 1.4,
                  "amp_exponent": 0.0, "detector_rest": 0.93, "detector_slope": 19.4,
                  "droop_volts_per_s": 200.0, "comparator_offset": 0.25e-3}
    loops = []
    for code in range(8):
        loop = {"k": 0.87, "l": 22e-9, "r": 6.0, "cg": 1.7e-12 * (1 + 0.04 * code), "cp": 9.7e-12, "gp": 3.5e-4}
        loops.append(loop)
        parameters.update({f"loop_{name}_{code}": value for name, value in loop.items()})
    (tmp_path / "parameters.txt").write_text("".join(f"{name} {value!r}\n" for name, value in parameters.items()))
    build_model(tmp_path)
    done = subprocess.run(["vvp", "-n", "model.vvp", "+parameters=parameters.txt"], cwd=tmp_path,
                          capture_output=True, text=True, check=True)
    printed = done.stdout

    sweep = frequency * (1 + 1e-4 * np.arange(-2000, 2001))
    gates = [abs(model_fit.loop_response(loop, [frequency], 50)[1][0]) for loop in loops]
    code = model_fit.best(gates)
    peak = sweep[np.argmax(np.abs(model_fit.loop_response(loops[code], sweep, 50)[1]))]
    pad, gate = model_fit.loop_response(loops[code], [frequency], 50)
    assert model_fit.figure(printed, "trimmed_code") == code
    assert model_fit.figure(printed, "centre_error_pct") == pytest.approx(100 * abs(peak / frequency - 1), abs=2e-4)
    assert model_fit.figure(printed, "pad_gain_db") == pytest.approx(20 * math.log10(1.4 * abs(gate[0] / pad[0])),
                                                                      abs=1e-3)


def test_model_without_parameters_fails(tmp_path):
    (tmp_path / "parameters.txt").write_text("target_hz 830e6\n")
    build_model(tmp_path)
    done = subprocess.run(["vvp", "-n", "model.vvp", "+parameters=parameters.txt"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "is not in parameters.txt" in done.stdout + done.stderr
