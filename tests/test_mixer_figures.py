import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "benches" / "mixer_figures.py"
sys.path.insert(0, str(ROOT / "benches"))

import mixer_figures  # noqa: E402

# gain 0.8 and phase error 10 degrees between q and i
GAIN = 0.8
PHASE = math.radians(10)
REJECTION_DB = 10 * math.log10((1 + 2 * GAIN * math.cos(PHASE) + GAIN ** 2) / (1 - 2 * GAIN * math.cos(PHASE) + GAIN ** 2))


def simulate(deck, folder):
    copy = folder / deck
    shutil.copy(CASES / deck, copy)
    done = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    log = folder / f"{copy.stem}.log"
    log.write_text(done.stdout)
    return log


def image_rejection(log):
    return subprocess.run([sys.executable, str(TOOL), "image-rejection", str(log)], capture_output=True, text=True)


def printed(result, name):
    assert result.returncode == 0, result.stderr
    for line in result.stdout.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"no {name} in {result.stdout}")


# ngspice's own fourier tables of sines with a known closed-form rejection
def test_image_rejection_known_answer(tmp_path):
    log = simulate("mixer_quadrature.sp", tmp_path)
    assert printed(image_rejection(log), "image_rejection_db") == pytest.approx(REJECTION_DB, abs=0.01)
    text = log.read_text()
    assert abs(mixer_figures.phasor(text, "i_out")) == pytest.approx(1, rel=1e-3)
    assert abs(mixer_figures.phasor(text, "q_out")) == pytest.approx(GAIN, rel=1e-3)
    ratio = mixer_figures.phasor(text, "q_out") / mixer_figures.phasor(text, "i_out")
    assert math.degrees(cmath.phase(ratio)) == pytest.approx(100, abs=0.05)


def test_image_rejection_swapped_is_negative(tmp_path):
    log = simulate("mixer_quadrature_swapped.sp", tmp_path)
    assert printed(image_rejection(log), "image_rejection_db") == pytest.approx(-REJECTION_DB, abs=0.01)


def test_image_rejection_of_phasors():
    i = 1 + 0j
    q = GAIN * cmath.exp(1j * (math.pi / 2 + PHASE))
    assert mixer_figures.image_rejection_db(i, q) == pytest.approx(REJECTION_DB, abs=1e-9)
    assert mixer_figures.image_rejection_db(q, i) == pytest.approx(-REJECTION_DB, abs=1e-9)
    assert mixer_figures.image_rejection_db(i, 1j * i) == math.inf
    with pytest.raises(mixer_figures.MissingFigure):
        mixer_figures.image_rejection_db(i, -1j * i)


def test_higher_harmonic_and_its_end(tmp_path):
    text = simulate("mixer_quadrature.sp", tmp_path).read_text()
    assert abs(mixer_figures.phasor(text, "q_out", 2)) < 1e-6
    with pytest.raises(mixer_figures.MissingFigure, match="stops before harmonic 3"):
        mixer_figures.phasor(text, "q_out", 3)


def test_last_table_of_a_name_counts():
    text = (CASES / "mixer_fourier_twice.log").read_text()
    assert mixer_figures.phasor(text, "i_out") == pytest.approx(-0.25j, abs=1e-12)


@pytest.mark.parametrize("case, name, message", [
    ("mixer_fourier_none.log", "i_out", "no Fourier table"),
    ("mixer_fourier_cut.log", "i_out", "cut short"),
    ("mixer_fourier_garbled.log", "i_out", "garbled row"),
])
def test_bad_tables_fail(case, name, message):
    text = (CASES / case).read_text()
    with pytest.raises(mixer_figures.MissingFigure, match=message):
        mixer_figures.fourier_table(text, name)
    result = image_rejection(CASES / case)
    assert result.returncode != 0
    assert "image_rejection_db" not in result.stdout


def test_table_before_a_cut_one_is_read():
    text = (CASES / "mixer_fourier_cut.log").read_text()
    assert abs(mixer_figures.phasor(text, "q_out")) == pytest.approx(0.02674146222)


def test_missing_log_fails(tmp_path):
    result = image_rejection(tmp_path / "absent.log")
    assert result.returncode != 0


# 0.1 V into 50 ohm is 0.1 mW, and twice the amplitude four times the power
def test_power_dbm():
    assert mixer_figures.power_dbm(0.1) == pytest.approx(-10, abs=1e-12)
    assert mixer_figures.power_dbm(0.2) - mixer_figures.power_dbm(0.1) == pytest.approx(20 * math.log10(2))
    assert mixer_figures.power_dbm(0.1, 25) == pytest.approx(10 * math.log10(2) - 10)
    with pytest.raises(mixer_figures.MissingFigure):
        mixer_figures.power_dbm(0)


# 40 mV out of 20 mV of emf, and 10 V at the stage per pad volt against 0.5 V per emf volt:
# 20 emf volts a pad volt, so 40 times from the pad
def test_pad_gain_known_answer():
    gain = mixer_figures.pad_gain_db(0.04, 0.02, 10 + 0j, 0.5j)
    assert gain == pytest.approx(20 * math.log10(40), abs=1e-12)
    assert mixer_figures.pad_gain_db(0.04, 0.02, 6 + 8j, 0.3 - 0.4j) == pytest.approx(gain)
    with pytest.raises(mixer_figures.MissingFigure):
        mixer_figures.pad_gain_db(0.04, 0.02, 10, 0)
    with pytest.raises(mixer_figures.MissingFigure):
        mixer_figures.pad_gain_db(0, 0.02, 10, 0.5)
    with pytest.raises(mixer_figures.MissingFigure):
        mixer_figures.gain_db(math.nan, 1)


# the fall reaches 1 dB halfway from 200 to 300 mV
def test_compression_known_answer():
    level, reached = mixer_figures.compression([20, 100, 200, 300], [2.5, 2.3, 1.9, 1.1])
    assert reached
    assert level == pytest.approx(250)


def test_compression_after_expansion():
    level, reached = mixer_figures.compression([20, 100, 200, 300], [2.5, 2.8, 2.0, 1.0])
    assert reached
    assert level == pytest.approx(250)


def test_compression_never_reached():
    level, reached = mixer_figures.compression([20, 250, 350, 450], [2.5, 2.4, 2.2, 1.8])
    assert not reached
    assert level == 450


@pytest.mark.parametrize("levels, gains", [
    ([20, 250, 250], [2.5, 2.4, 1.0]),
    ([250, 20, 450], [2.5, 2.4, 1.0]),
    ([20, 250], [2.5]),
    ([20], [2.5]),
])
def test_compression_bad_sweeps_fail(levels, gains):
    with pytest.raises(mixer_figures.MissingFigure):
        mixer_figures.compression(levels, gains)
