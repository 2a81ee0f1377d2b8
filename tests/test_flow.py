import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROUTE = {"detailedroute__route__drc_errors": 1, "detailedroute__antenna__violating__nets": 0}
FINAL = {"finish__design__instance__count__stdcell": 232, "finish__design__core__area": 7224.94}

DRC = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
  <item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)|(0,1;1,1)</value></values></item>
  <item><category>'V1.a'</category><values><value>box: (0,0;1,1)</value></values></item>
 </items>
</report-database>
"""


def path_report(*slacks):
    paths = []
    for slack in slacks:
        state = "MET" if slack >= 0 else "VIOLATED"
        paths.append(f"Startpoint: a\nEndpoint: b\nCorner: slow\n\n  20.0000   data required time\n"
                     f"-----------\n  {slack:10.4f}   slack ({state})\n")
    return "\n\n".join(paths)


def work_folder(tmp_path):
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(ROUTE))
    (logs / "6_report.json").write_text(json.dumps(FINAL))
    (reports / "6_drc.lyrdb").write_text(DRC)
    (reports / "6_setup_slow.rpt").write_text(path_report(15.6042, -0.0312))
    (reports / "6_hold_slow.rpt").write_text(path_report(0.3782, 0.1950))
    (reports / "6_setup_fast.rpt").write_text(path_report(11.4894))
    (reports / "6_hold_fast.rpt").write_text(path_report(0.1999, 0.1171))
    return reports


def test_known_reports(tmp_path):
    work_folder(tmp_path)
    result = flow.figures(tmp_path)
    assert result["violations"] == 3
    assert result["setup_slack_slow_ns"] == pytest.approx(-0.0312)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.1950)
    assert result["setup_slack_fast_ns"] == pytest.approx(11.4894)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1171)
    assert result["cells"] == 232


@pytest.mark.parametrize("name", ["6_hold_fast.rpt", "6_drc.lyrdb"])
def test_missing_report(tmp_path, name):
    (work_folder(tmp_path) / name).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("name, text", [
    ("6_setup_slow.rpt", "No paths found.\n"),
    ("6_hold_fast.rpt", "Startpoint: a\nslack (MET)\n"),
    ("6_drc.lyrdb", "<report-database><items><item>"),
    ("6_drc.lyrdb", "<report-database></report-database>"),
])
def test_garbled_report(tmp_path, name, text):
    (work_folder(tmp_path) / name).write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


def test_missing_metric(tmp_path):
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    work_folder(tmp_path)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.figures(tmp_path)


def test_failed_flow(tmp_path, monkeypatch, capsys):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text("exit 2\n")
    (tmp_path / "run").mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert "exit code 2" in str(stop.value.code)
    assert capsys.readouterr().out == ""
