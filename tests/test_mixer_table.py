import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "benches" / "mixer_table.py"
sys.path.insert(0, str(ROOT / "benches"))

import mixer_table  # noqa: E402


def generate(folder, bands, *runs):
    output = folder / "mixer.rst"
    command = [sys.executable, str(TOOL), "--config", "benches/mixer.toml", "--output", str(output),
               "--command", "signoff sim benches/mixer.toml mixer_chain --corner CORNER", "--date", "2026-12-25",
               "--commit", "0000000", "--minutes", "7", "--bands", bands, *map(str, runs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result, output.read_text() if output.exists() else ""


def test_page_of_a_sweep_with_a_failure(tmp_path):
    sweep = CASES / "mixer_sweep"
    result, text = generate(tmp_path, "0,1", sweep / "tt", sweep / "ff_hot")
    assert result.returncode == 0, result.stderr
    assert "   * - ``tt``\n     - 1\n     - 830\n     - 5 / 4\n     - 20.45\n     - 20.58\n     - -0.1253\n" in text
    assert "   * - ``ff_hot``\n     - 1\n     - 830\n     - \n     - no figures\n" in text
    assert "The least whole-chain gain is 17.2 dB (``ff_hot``, band 0)" in text
    assert "the widest difference from the composed gain is -0.7 dB (``ff_hot``, band 0)" in text
    assert "At ``tt``, band 1, the search with the mixer at ``rf_out`` found code 5" in text
    assert "- ``ff_hot``, band 1: mixer bench: ngspice failed in receiver" in text
    assert "not measured (1 of 2 runs gave no value" in text
    assert "``mixer_agreement``" in text and "   * - ``mixer_agreement``" not in text
    assert "at -40 dBm available power" in text
    assert "on 2026-12-25 at commit 0000000" in text


def test_band_without_a_run(tmp_path):
    result, text = generate(tmp_path, "0,1,2", CASES / "mixer_sweep" / "tt")
    assert result.returncode == 0, result.stderr
    assert "- ``tt``, band 2: not run." in text


def test_corner_without_printed_output(tmp_path):
    folder = tmp_path / "ss_hot"
    folder.mkdir()
    result, text = generate(tmp_path, "0", folder)
    assert result.returncode == 0, result.stderr
    assert "No point of the sweep gave figures." in text
    assert "signoff printed no verdict" in text


def test_garbled_figure_fails(tmp_path):
    result, text = generate(tmp_path, "2", CASES / "mixer_sweep_garbled" / "ss_cold")
    assert result.returncode != 0
    assert "not a number in chain_gain_db" in result.stderr
    assert text == ""


@pytest.mark.parametrize("bands", ["0,4", "one"])
def test_bad_bands_fail(tmp_path, bands):
    result, text = generate(tmp_path, bands, CASES / "mixer_sweep" / "tt")
    assert result.returncode != 0
    assert text == ""


def point(corner, gain, error):
    return {"corner": corner, "band": 0, "failure": "",
            "figures": {"chain_gain_db": gain, "gain_error_db": error}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    points = [point("tt", 19.0, 0.3), point("ss_cold", 17.5, -0.1), point("ff_hot", 18.0, -0.45)][::order]
    assert mixer_table.worst(points, "chain_gain_db", lambda value: -value)["corner"] == "ss_cold"
    assert mixer_table.worst(points, "gain_error_db", abs)["corner"] == "ff_hot"


def test_worst_skips_points_without_figures():
    points = [{"corner": "tt", "band": 0, "failure": "not run", "figures": None}, point("ff_cold", 16.0, 0.1)]
    assert mixer_table.worst(points, "chain_gain_db", lambda value: -value)["corner"] == "ff_cold"
    assert mixer_table.worst(points[:1], "chain_gain_db", lambda value: -value) is None
