import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "trim_digital"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def worst_slack(path):
    text = read(path)
    values = SLACK.findall(text)
    if not values or "No paths found" in text:
        raise FlowError(f"{path} holds no slack")
    return min(float(value) for value in values)


def metric(path, key):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path} has no figure {key}")
    return value


def drc_markers(path):
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a KLayout report: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path} is not a KLayout report")
    return len(items.findall("item"))


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # routing, antennas and the kit's deck on the GDS
    route = logs / "5_2_route.json"
    violations = (metric(route, "detailedroute__route__drc_errors")
                  + metric(route, "detailedroute__antenna__violating__nets")
                  + drc_markers(reports / "6_drc.lyrdb"))
    result = {"violations": int(violations)}

    for corner in CORNERS:
        for check in ("setup", "hold"):
            result[f"{check}_slack_{corner}_ns"] = worst_slack(reports / f"6_{check}_{corner}.rpt")

    final = logs / "6_report.json"
    result["cells"] = int(metric(final, "finish__design__instance__count__stdcell"))
    result["core_area_um2"] = metric(final, "finish__design__core__area")
    return result


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("flow bench: SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    log = work / "flow.log"

    with open(log, "w") as output:
        run = subprocess.run(["bash", "flow/run.sh", str(work)], stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        sys.exit(f"flow bench: the flow stopped with exit code {run.returncode}, see {log}")

    try:
        result = figures(work)
    except FlowError as error:
        sys.exit(f"flow bench: {error}")

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
