import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "benches" / "sweep_table.py"

LIMITS = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "rf.gain_db"
min = 10
about = "pad gain"
"""

CONFIG = """\
include = "limits.toml"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"

[[corner]]
name = "ss_bcs_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "wcs"

[[spec]]
name = "mc_gain"
figure = "rf.gain_db"
min = 10
unit = "dB"
samples = 4
about = "pad gain, sampled"

[[spec]]
name = "mc_s11"
figure = "rf.s11_db"
max = -8
unit = "dB"
samples = 4
about = "s11, sampled"

[[spec]]
name = "mc_peak"
figure = "tune.peak_code0"
unit = "Hz"
stretch = true
samples = 4
about = "gain peak of code 0"

[[spec]]
name = "mc_margin"
figure = "resolve.cmp_margin_mv"
unit = "mV"
stretch = true
samples = 4
about = "comparator margin"
"""

HEADER = "row,where,value,unit,netlist\n"


def setup(folder, values=None, log=None):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "sweep.toml").write_text(CONFIG)
    if values is not None:
        (folder / "values.csv").write_text(values)
    if log is not None:
        (folder / "sim.log").write_text(log)


def samples(row, values, unit="dB", band=0):
    return "".join(f"{row},tt band={band}.0 sample {number},{value},{unit},schematic\n" for number, value in enumerate(values, 1))


def common(sweep):
    return [sys.executable, str(TOOL), "--config", "sweep.toml", "--output", "page.rst", "--command", f"make {sweep}",
            "--date", "2026-01-02", "--commit", "0000000", "--minutes", "3", sweep]


def run_mismatch(folder):
    command = common("mismatch") + ["--values", "values.csv", "--log", "sim.log"]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def run_crossings(folder, *logs):
    return subprocess.run(common("crossings") + list(logs), cwd=folder, capture_output=True, text=True)


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
        elif line.strip() == "-" and rows:
            rows[-1].append("")
    return rows


def row_of(text, first, second=None):
    for row in table_rows(text):
        if row[0] == first and (second is None or row[1] == second):
            return row
    raise AssertionError(f"no table row {first} {second or ''}")


def page(folder, result):
    assert result.returncode == 0, result.stderr
    return (folder / "page.rst").read_text()


def fails(folder, result, message):
    assert result.returncode == 1
    assert result.stderr.startswith("sweep_table: ")
    assert message in result.stderr
    assert not (folder / "page.rst").exists()


LOG = """\
row gain, met on the schematic: 21.0558 dB (at least 10) at tt band=1.0
row mc_gain, met on the schematic: 20 dB (at least 10) at tt band=0.0 sample 1; 4 values from 20 to 25
row mc_s11, missed on the schematic: -7.5 dB (at most -8) at tt band=0.0 sample 3; 4 values from -12 to -7.5, 1 outside
row mc_peak, measured on the schematic: 8.39e+08 Hz (no limit) at tt band=0.0 sample 1; 4 values from 8.3e+08 to 8.4e+08
Not a sign-off.
"""


# mismatch
def test_mean_sigma_and_worst_of_a_known_set(tmp_path):
    setup(tmp_path, HEADER + samples("mc_gain", [20, 21, 22, 25]), LOG)
    text = page(tmp_path, run_mismatch(tmp_path))
    assert row_of(text, "pad gain, sampled") == ["pad gain, sampled", "0", "dB", "4", "22", "2.16", "20"]
    assert "with 4 fixed-seed mismatch samples" in text
    assert "2026-01-02 at commit 0000000" in text


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize(
    "row, values, unit, worst",
    [
        ("mc_gain", [11, 12, 13, 12.5], "dB", "11"),
        ("mc_s11", [-12, -10, -11, -11.5], "dB", "-10"),
        ("mc_peak", [94e6, 101e6, 102e6, 101e6], "Hz", "94"),
        ("mc_peak", [98e6, 99e6, 106e6, 99e6], "Hz", "106"),
        ("mc_margin", [5, 3, 4, 6], "mV", "3"),
    ],
)
def test_worst_in_both_orders(tmp_path, order, row, values, unit, worst):
    setup(tmp_path, HEADER + samples(row, values[::order], unit), LOG)
    text = page(tmp_path, run_mismatch(tmp_path))
    assert table_rows(text)[1][6] == worst


def test_peaks_are_shown_in_mhz(tmp_path):
    setup(tmp_path, HEADER + samples("mc_peak", [838.09e6, 838.11e6, 838.10e6, 838.10e6], "Hz"), LOG)
    text = page(tmp_path, run_mismatch(tmp_path))
    assert row_of(text, "gain peak of code 0")[2:6] == ["MHz", "4", "838.1", "0.008165"]


def test_bands_keep_apart(tmp_path):
    values = HEADER + samples("mc_gain", [20, 20, 20, 20], band=0) + samples("mc_gain", [10, 12, 14, 16], band=3)
    setup(tmp_path, values, LOG)
    text = page(tmp_path, run_mismatch(tmp_path))
    assert row_of(text, "pad gain, sampled", "0")[4:] == ["20", "0", "20"]
    assert row_of(text, "pad gain, sampled", "3")[4:] == ["13", "2.582", "10"]


def test_verdicts_name_the_miss_and_leave_out_rows_without_limit(tmp_path):
    setup(tmp_path, HEADER + samples("mc_gain", [20, 21, 22, 25]), LOG)
    text = page(tmp_path, run_mismatch(tmp_path))
    assert row_of(text, "``mc_s11``") == ["``mc_s11``", "-7.5 dB", "band 0, sample 3", "at most -8", "missed on the schematic"]
    assert row_of(text, "``gain``")[2] == "band 1"
    assert "``mc_peak``" not in text


def test_missing_values_fail(tmp_path):
    setup(tmp_path, None, LOG)
    fails(tmp_path, run_mismatch(tmp_path), "values.csv")


def test_garbled_value_fails(tmp_path):
    setup(tmp_path, HEADER + samples("mc_gain", [20, 21, "2o", 25]), LOG)
    fails(tmp_path, run_mismatch(tmp_path), "not a number")


def test_wrong_header_fails(tmp_path):
    setup(tmp_path, "row,value\nmc_gain,20\n", LOG)
    fails(tmp_path, run_mismatch(tmp_path), "not a values table")


def test_values_without_samples_fail(tmp_path):
    setup(tmp_path, HEADER + "gain,tt band=1.0,21.0,dB,schematic\n", LOG)
    fails(tmp_path, run_mismatch(tmp_path), "no mismatch samples")


def test_row_unknown_to_the_configuration_fails(tmp_path):
    setup(tmp_path, HEADER + samples("mc_nokit", [1, 2, 3, 4]), LOG)
    fails(tmp_path, run_mismatch(tmp_path), "mc_nokit")


def test_sample_without_value_is_counted_out(tmp_path):
    setup(tmp_path, HEADER + samples("mc_gain", [20, 21, 22, 25]) + samples("mc_s11", [-12, -11, -10]), LOG)
    text = page(tmp_path, run_mismatch(tmp_path))
    assert "with 4 fixed-seed mismatch samples" in text
    assert row_of(text, "s11, sampled")[3:] == ["3", "-11", "1", "-10"]


def test_log_without_verdicts_fails(tmp_path):
    setup(tmp_path, HEADER + samples("mc_gain", [20, 21, 22, 25]), "SIGNOFF ERROR: the configuration can't be read\n")
    fails(tmp_path, run_mismatch(tmp_path), "no row lines")


def test_missing_log_fails(tmp_path):
    setup(tmp_path, HEADER + samples("mc_gain", [20, 21, 22, 25]))
    fails(tmp_path, run_mismatch(tmp_path), "sim.log")


def test_garbled_configuration_fails(tmp_path):
    setup(tmp_path, HEADER + samples("mc_gain", [20, 21, 22, 25]), LOG)
    (tmp_path / "limits.toml").write_text("[[corner]\nname = tt\n")
    fails(tmp_path, run_mismatch(tmp_path), "not read as TOML")


# crossings
HOT = """\
rf ff_hot_low band=0.0: gain_db=18.2
row gain, met on the schematic: 18.0 dB (at least 10) at ff_hot_low band=3.0
row crossing_resolve, missed on the schematic: 2 (at most 0) at ff_hot_low
row crossing_logic_code, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Error: time reversal (1.9e-06->1.8e-06) in Icarus Shim VPI!, Error: time reversal; see build/run.log
"""

COLD = """\
row gain, met on the schematic: 21.5 dB (at least 10) at ss_bcs_cold band=0.0
row op_headroom, met on the schematic: 150 mV (at least 0) at ss_bcs_cold
"""


def crossing_logs(folder):
    setup(folder)
    (folder / "ff_hot_low.log").write_text(HOT)
    (folder / "ss_bcs_cold.log").write_text(COLD)


def test_crossings_table_and_misses(tmp_path):
    crossing_logs(tmp_path)
    text = page(tmp_path, run_crossings(tmp_path, "ff_hot_low.log", "ss_bcs_cold.log"))
    assert row_of(text, "``ff_hot_low``", "ff") == ["``ff_hot_low``", "ff", "1.08 V", "105 C", "bcs"]
    assert row_of(text, "``ss_bcs_cold``", "ss")[4] == "bcs resistors, wcs capacitors"
    assert row_of(text, "Row") == ["Row", "Limit", "``ff_hot_low``", "``ss_bcs_cold``"]
    assert row_of(text, "``gain``") == ["``gain``", "at least 10 dB", "18 (band 3)", "21.5 (band 0)"]
    assert row_of(text, "``crossing_resolve``") == ["``crossing_resolve``", "at most 0", "2, missed", "not run"]
    assert row_of(text, "``crossing_logic_code``")[2] == "not measured"
    assert row_of(text, "``op_headroom``") == ["``op_headroom``", "at least 0 mV", "not run", "150"]
    assert "- At ``ff_hot_low``, ``crossing_resolve`` is 2, against at most 0." in text
    assert "- At ``ff_hot_low``, ``crossing_logic_code`` was not measured (time reversal (1.9e-06->1.8e-06) in Icarus Shim VPI!)." in text
    assert "At ``ss_bcs_cold``" not in text


def test_crossing_miss_names_band_and_limit(tmp_path):
    crossing_logs(tmp_path)
    (tmp_path / "ss_bcs_cold.log").write_text("row fine_span, missed on the schematic: 12.19 % (at least 14) at ss_bcs_cold band=0; 4 values from 12.19 to 13.1, 4 outside\n")
    text = page(tmp_path, run_crossings(tmp_path, "ss_bcs_cold.log"))
    assert row_of(text, "``fine_span``") == ["``fine_span``", "at least 14 %", "12.19 (band 0), missed"]
    assert "- At ``ss_bcs_cold``, ``fine_span`` is 12.19 % (band 0), against at least 14 %." in text


def test_crossings_that_all_hold(tmp_path):
    crossing_logs(tmp_path)
    text = page(tmp_path, run_crossings(tmp_path, "ss_bcs_cold.log"))
    assert "Every row holds at every crossing." in text


def test_crossing_of_an_unknown_corner_fails(tmp_path):
    crossing_logs(tmp_path)
    (tmp_path / "nokit_hot.log").write_text(COLD)
    fails(tmp_path, run_crossings(tmp_path, "nokit_hot.log"), "nokit_hot")


def test_missing_crossing_log_fails(tmp_path):
    crossing_logs(tmp_path)
    fails(tmp_path, run_crossings(tmp_path, "ff_hot_low.log", "ff_wcs_hot.log"), "ff_wcs_hot.log")


def test_crossing_run_at_another_corner_fails(tmp_path):
    crossing_logs(tmp_path)
    (tmp_path / "ff_hot_low.log").write_text(COLD)
    fails(tmp_path, run_crossings(tmp_path, "ff_hot_low.log"), "not at ff_hot_low")


def test_garbled_row_line_fails(tmp_path):
    crossing_logs(tmp_path)
    (tmp_path / "ff_hot_low.log").write_text("row gain, met on the schematic: 18.0 dB at least 10\n")
    fails(tmp_path, run_crossings(tmp_path, "ff_hot_low.log"), "not understood")
