import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "benches" / "package_table.py"

CONFIG = """\
[[spec]]
name = "package_hr3"
figure = "package_rf.hr3_db"
min = 25

[[spec]]
name = "k_factor"
figure = "stability.k_min"
min = 1
"""

REFERENCE = {"rf_in": "0p5n", "lg": "1n", "vdd": "1n", "vss": "0p5n", "vss_rf": "0p2n", "vss_in": "0p2n"}
SWEEPS = {
    "rf_in": ["0p25n", "0p5n", "1n"],
    "lg": ["1n", "2n"],
    "vdd": ["1n", "2n"],
    "vss": ["0p5n", "2n"],
    "vss_rf": ["0n", "0p2n", "0p3n", "0p5n"],
    "vss_in": ["0n", "0p2n", "0p5n"],
}
FIGURES = {"searched_code": 3.0, "gain_db": 17.5, "s11_db": -12.0, "hr3_db": 38.0, "k_min": 1.5, "delta_max": 0.6}


def command_log(changes=None, drop=None, finished=True):
    changes = changes or {}
    lines = [f"reference_{pin}_nh = {value[:-1].replace('p', '.')}" for pin, value in REFERENCE.items()]
    lines.append("reference_logic_nh = 1.0")
    for pin, values in SWEEPS.items():
        for value in values:
            for band in range(4):
                for figure, number in FIGURES.items():
                    name = f"{figure}_{pin}_{value}_band{band}"
                    if name != drop:
                        lines.append(f"{name} = {changes.get(name, number)}")
    if finished:
        lines.append("package_runs = 52")
    return "\n".join(lines) + "\n"


def run(folder, text):
    (folder / "package.toml").write_text(CONFIG)
    log = folder / "tt" / "spec" / "package" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return subprocess.run([sys.executable, str(TOOL), "--config", "package.toml", "--output", "package.rst",
                           "--command", "signoff sim", "--date", "2000-01-01", "--commit", "abc1234",
                           "--minutes", "15", "tt"], cwd=folder, capture_output=True, text=True)


def rows_of(text, section):
    body = text.split(f"\n{section}\n{'-' * len(section)}\n", 1)[1]
    body = re.split(r"\n-+\n", body, maxsplit=1)[0]
    rows = []
    for line in body.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_greatest_and_first_miss(tmp_path):
    # vss_rf holds to 0.2 nH and misses at 0.3 nH on hr3 (band 1) and k (band 3)
    changes = {
        "hr3_db_vss_rf_0p3n_band1": 24.9,
        "k_min_vss_rf_0p3n_band3": 1.0,
        "hr3_db_vss_rf_0p5n_band0": 20.0,
        "k_min_lg_2n_band2": 0.9,
    }
    done = run(tmp_path, command_log(changes))
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "package.rst").read_text()
    greatest = {row[0]: row[2:] for row in rows_of(text, "Greatest inductance") if row[1] == "``tt``"}
    assert greatest["``vss_rf``"] == ["0.2", "0.3 nH, bands 1, 3"]
    assert greatest["``lg``"] == ["1", "2 nH, band 2"]
    assert greatest["``vss_in``"] == ["0.5", "none"]
    assert "The reference package holds HR3 and K at every band and corner of the run." in text
    assert "at commit abc1234" in text


def test_least_value_misses(tmp_path):
    done = run(tmp_path, command_log({"hr3_db_vss_in_0n_band0": 10.0}))
    assert done.returncode == 0, done.stderr
    greatest = {row[0]: row[2:] for row in rows_of((tmp_path / "package.rst").read_text(), "Greatest inductance")}
    assert greatest["``vss_in``"] == ["none", "0 nH, band 0"]


def test_reference_miss(tmp_path):
    changes = {f"k_min_{pin}_{value}_band2": 0.95 for pin, value in REFERENCE.items()}
    done = run(tmp_path, command_log(changes))
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "package.rst").read_text()
    assert "The reference package misses HR3 or K at ``tt`` (band 2)." in text
    greatest = {row[0]: row[2:] for row in rows_of(text, "Greatest inductance")}
    assert greatest["``rf_in``"] == ["0.25", "0.5 nH, band 2"]
    assert greatest["``vss``"] == ["none", "0.5 nH, band 2"]


def test_reference_differs(tmp_path):
    done = run(tmp_path, command_log({"gain_db_vdd_1n_band0": 17.0}))
    assert done.returncode == 1
    assert "reference point" in done.stderr
    assert not (tmp_path / "package.rst").exists()


# summary column, figure and the worse of two values
WORSTS = [
    (2, "k_min", 1.2, 1.8, "1.2"),
    (3, "s11_db", -9.0, -14.0, "-9"),
    (4, "hr3_db", 30.0, 45.0, "30"),
    (5, "gain_db", 15.0, 19.0, "15"),
]


@pytest.mark.parametrize("column, figure, worse, better, shown", WORSTS)
@pytest.mark.parametrize("worse_band", [0, 3])
def test_summary_worst(tmp_path, column, figure, worse, better, shown, worse_band):
    other = 3 - worse_band
    changes = {f"{figure}_vdd_2n_band{worse_band}": worse, f"{figure}_vdd_2n_band{other}": better}
    done = run(tmp_path, command_log(changes))
    assert done.returncode == 0, done.stderr
    rows = rows_of((tmp_path / "package.rst").read_text(), "Summary")
    row = next(row for row in rows if row[:2] == ["``vdd``", "2"])
    assert row[column] == shown


def test_missing_figure(tmp_path):
    done = run(tmp_path, command_log(drop="k_min_vss_in_0p5n_band2"))
    assert done.returncode == 1
    assert "no k_min for vss_in at 0.5 nH, band 2" in done.stderr
    assert not (tmp_path / "package.rst").exists()


def test_unfinished_run(tmp_path):
    done = run(tmp_path, command_log(finished=False))
    assert done.returncode == 1
    assert "did not finish" in done.stderr
    assert not (tmp_path / "package.rst").exists()
