import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_tone_levels_of_the_project():
    levels = logic.tone_levels((ROOT / logic.TONE).read_text())
    assert len(levels) == 4
    assert all(-40 < level < 0 for level in levels)


def test_tone_levels_need_every_band():
    with pytest.raises(logic.BenchError, match="tone_band3"):
        logic.tone_levels(".param tone_band0=-28.5 tone_band1=-25.5 tone_band2=-25\n")


def test_tone_levels_read_param_lines_only():
    text = "* tone_band0=-1 in a comment\n.param tone_band0=-28.5 tone_band1=-25.5 tone_band2=-25 tone_band3=-24\n"
    assert logic.tone_levels(text) == [-28.5, -25.5, -25.0, -24.0]


def test_parameter_lines_drop_the_note():
    text = "# made by a run\ntarget_hz 830000000\n\nloop_k_0 0.87\n"
    assert logic.parameter_lines(text) == "target_hz 830000000\nloop_k_0 0.87\n"


def test_parameter_lines_refuse_a_garbled_line():
    with pytest.raises(logic.BenchError, match="line 2"):
        logic.parameter_lines("target_hz 830000000\nloop_k_0 zero\n")


def test_verdict_counts():
    assert logic.verdict("PASS a\nFAIL b x\nPASS c\nEND 2 passed, 1 failed\n") == (3, 1)


@pytest.mark.parametrize("log", [
    "PASS a\nPASS b\n",
    "PASS a\nEND 2 passed, 0 failed\n",
    "PASS a\nFAIL b\nEND 2 passed, 0 failed\n",
    "END 0 passed, 0 failed\n",
    "PASS a\nEND 1 passed, 0 failed\nEND 1 passed, 0 failed\n",
])
def test_verdict_refuses(log):
    with pytest.raises(logic.BenchError):
        logic.verdict(log)


def bench(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def failures(done):
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return int(found[0])


# the tracking capacitor winning on a lower level must fail the peak cases
def test_bench_catches_an_inverted_comparison(tmp_path):
    source = (ROOT / logic.SEARCH).read_text()
    assert source.count("(cmp_out ^ best_on_a)") == 1
    wrong = tmp_path / "trim_search.sv"
    wrong.write_text(source.replace("(cmp_out ^ best_on_a)", "~(cmp_out ^ best_on_a)"))
    assert failures(bench(tmp_path, "--search", str(wrong))) > 0


def test_bench_fails_on_a_compile_error(tmp_path):
    broken = tmp_path / "trim_search.sv"
    broken.write_text((ROOT / logic.SEARCH).read_text().replace("endmodule", ""))
    done = bench(tmp_path, "--search", str(broken))
    assert done.returncode != 0
    assert "failures" not in done.stdout
