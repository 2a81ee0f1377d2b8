import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "benches" / "package_table.py"

CONFIG = """\
[[spec]]
name = "hr3"
figure = "rf.hr3_db"
min = 25

[[spec]]
name = "k_factor"
figure = "stability.k_min"
min = 1
"""

SWEEPS = {"vss_rf": ["0n", "0p05n", "0p1n"], "vdd": ["0n", "0p5n"], "vss": ["0p5n", "2n"]}
FIGURES = {"searched_code": 3.0, "gain_db": 17.5, "s11_db": -12.0, "k_min": 1.5, "hr3_source_db": 40.0,
           "delta_max": 0.6}
PAD_HR3 = {"0n": 38.0, "0p05n": 27.5, "0p1n": 22.7, "0p5n": 23.0, "2n": 21.0}


def command_log(last="vss_rf_max_nh = 0.05", drop=None):
    lines = ["model_vss_rf_nh = 0.1", "model_vdd_nh = 0.5", "model_vss_nh = 0.5"]
    for pin, values in SWEEPS.items():
        for value in values:
            for band in range(4):
                for figure, number in {**FIGURES, "hr3_pad_db": PAD_HR3[value]}.items():
                    lines.append(f"{figure}_{pin}_{value}_band{band} = {number}")
    lines = [line for line in lines if not line.startswith(f"{drop} =")]
    lines += ["vss_rf first misses at 0.1 nH, at band 0, band 1, band 2, band 3", last]
    return "\n".join(lines) + "\n"


def run(folder, text):
    (folder / "package.toml").write_text(CONFIG)
    log = folder / "tt" / "spec" / "package" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return subprocess.run([sys.executable, str(TOOL), "--config", "package.toml", "--output", "package.rst",
                           "--command", "signoff sim", "--date", "2000-01-01", "--commit", "abc1234",
                           "--minutes", "15", "tt"], cwd=folder, capture_output=True, text=True)


def test_page(tmp_path):
    done = run(tmp_path, command_log())
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "package.rst").read_text()
    assert "   * - ``tt``\n     - 0.05\n     - 0.1 nH, band 0, band 1, band 2, band 3" in text
    assert "return of 0.1 nH misses at ``tt``" in text
    assert "at commit abc1234" in text


def test_missing_figure(tmp_path):
    done = run(tmp_path, command_log(drop="k_min_vdd_0p5n_band2"))
    assert done.returncode == 1
    assert "no k_min for vdd at 0.5 nH, band 2" in done.stderr
    assert not (tmp_path / "package.rst").exists()


def test_unfinished_run(tmp_path):
    done = run(tmp_path, command_log(last=""))
    assert done.returncode == 1
    assert "neither vss_rf_max_nh" in done.stderr
    assert not (tmp_path / "package.rst").exists()
