#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

# figures with no limit whose low side is the bad one; other unbounded figures report their spread
LOW_IS_WORST = {"resolve.cmp_margin_mv", "resolve.det_step_mv"}

ROW_LINE = re.compile(r"^row (?P<name>[^ ,]+), (?P<verdict>[^:]+): (?P<rest>.*)$")
MEASURED = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)(?:; (?P<extra>.*))?$")
SAMPLE = re.compile(r"^(?P<condition>.*) sample (?P<number>\d+)$")

MISMATCH_TEXT = """\
Mismatch sweep
==============

The mismatch sweep runs the detector and comparator at the levels of the whole chain (``resolve``), the fine tuning (``tune``) and the receive chain (``rf``) at the typical corner (tt, 1.2 V, 27 C) with {samples} fixed-seed mismatch samples, on schematic transistors. Every ``tune`` and ``rf`` sample runs at each band, and ``rf`` searches its fine code again in each sample. The comparator margin is the input on the side of the right decision, which does not subtract the comparator's offset, so it equals the detector step wherever every decision is right. A sample that gave no value is left out of its row's count and named under the verdicts. Sigma is the sample standard deviation. The worst sample is the least of a figure with a lower limit, a margin or a step, the greatest of a figure with an upper limit, and for a gain peak the sample farthest from the mean.

``make mc`` runs ``{command}``. The run of {date} at commit {commit} took {minutes} minutes. The tables are generated from the run's output by benches/sweep_table.py.

.. list-table::
   :header-rows: 1

   * - Figure
     - Band
     - Unit
     - Samples
     - Mean
     - Sigma
     - Worst
{spread}

Verdicts
--------

signoff judges every sample of a row that has a limit of the specification. A row whose worst case names no sample is the run without mismatch.

{verdicts}
"""

CROSSINGS_TEXT = """\
Corner crossings
================

Each block's shortest bench runs once at the crossings of the specification's ranges: slow and cold, fast and hot at the low supply, and passives against transistors at both ends of the temperature range. The benches and their rows are those of the sign-off, with the corners below in place of the locked ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
{corners}

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - receive chain
     - ``rf``, ``op`` (headroom)
   * - tuning
     - ``tune``
   * - detector and comparator
     - ``resolve``, once without mismatch (``crossing_resolve``)
   * - bias and start-up
     - ``op``, ``power``
   * - logic through the analog buffers
     - ``logic_smoke``

``make crossings`` runs ``{command}`` once for each corner. The run of {date} at commit {commit} took {minutes} minutes. The receive power limit holds at the typical corner alone, so its crossing figures are for reference. The tables are generated from the run's output by benches/sweep_table.py.

Results
-------

Each cell holds the worst figure over the bands, with its band, as signoff prints it.

{results}

{misses}
"""


class TableError(Exception):
    pass


# include paths are taken from the project's root, as signoff takes them
def read_config(path, seen=None):
    seen = seen or set()
    path = Path(path)
    if path.resolve() in seen:
        raise TableError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not read as TOML ({error})")
    corners = list(data.get("corner", []))
    rows = {row["name"]: row for row in data.get("spec", [])}
    include = data.get("include")
    if include:
        included_corners, included_rows = read_config(include, seen)
        corners = included_corners + corners
        rows = {**included_rows, **rows}
    return corners, rows


def read_values(path):
    try:
        with open(path, newline="") as file:
            lines = list(csv.DictReader(file))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")
    if not lines or set(lines[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path}: not a values table (row, where, value, unit, netlist)")
    samples = {}
    for line_number, line in enumerate(lines, 2):
        match = SAMPLE.match(line["where"] or "")
        if not match:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}:{line_number}: not a number in '{line['value']}'")
        if not math.isfinite(value):
            raise TableError(f"{path}:{line_number}: value not finite")
        key = (line["row"], match["condition"])
        samples.setdefault(key, {"unit": line["unit"], "values": []})["values"].append(value)
    if not samples:
        raise TableError(f"{path}: no mismatch samples")
    return samples


def read_rows(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")
    rows = []
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if not match:
            continue
        row = {"name": match["name"], "verdict": match["verdict"], "value": "", "unit": "", "limit": "", "where": ""}
        measured = MEASURED.match(match["rest"])
        if measured:
            row.update({key: measured[key] or "" for key in ("value", "unit", "limit", "where")})
        elif match["verdict"] == "not measured":
            reason = re.search(r"ngspice: (?:Error: )?(.*?)(?:, Error: |; see |$)", match["rest"])
            row["reason"] = reason[1] if reason else match["rest"].split(";")[0]
        else:
            raise TableError(f"{path}: row line not understood: {line}")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no row lines, so the run gave no verdict")
    return rows


def worst(values, row):
    if "min" in row or row.get("figure") in LOW_IS_WORST:
        return min(values)
    if "max" in row:
        return max(values)
    mean = sum(values) / len(values)
    return max(values, key=lambda value: abs(value - mean))


def statistics(values):
    if len(values) < 2:
        raise TableError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def number(value):
    return f"{value:.4g}"


def list_rows(cells):
    lines = []
    for row in cells:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def place(where):
    words = where.split(" ", 1)
    if len(words) < 2:
        return ""
    return re.sub(r"band=(\d+)(?:\.0)?", r"band \1", words[1]).replace(" sample", ", sample")


def band_of(condition):
    match = re.search(r"band=(\d+)(?:\.0)?\b", condition)
    return match[1] if match else ""


def verdict_table(rows):
    header = ["Row", "Worst", "Where", "Limit", "Verdict"]
    cells = []
    for row in rows:
        if row["limit"] == "no limit":
            continue
        value = f"{row['value']} {row['unit']}".strip() if row["value"] else "none"
        verdict = row["verdict"] if "reason" not in row else f"not measured ({row['reason']})"
        cells.append([f"``{row['name']}``", value, place(row["where"]), row["limit"], verdict])
    head = ".. list-table::\n   :header-rows: 1\n\n"
    return head + list_rows([header] + cells)


def mismatch(args):
    _, config_rows = read_config(args.config)
    samples = read_values(args.values)
    rows = read_rows(args.log)

    cells = []
    counts = set()
    for (name, condition), entry in samples.items():
        if name not in config_rows:
            raise TableError(f"{args.values}: row {name} is not in {args.config}")
        row = config_rows[name]
        values, unit = entry["values"], entry["unit"]
        counts.add(len(values))
        scale = 1e-6 if unit == "Hz" else 1
        shown = [value * scale for value in values]
        mean, sigma = statistics(shown)
        label = row.get("about", name)
        cells.append([label, band_of(condition), "MHz" if unit == "Hz" else unit, len(values), number(mean), number(sigma), number(worst(shown, row))])

    text = MISMATCH_TEXT.format(
        samples=max(counts),
        command=args.command,
        date=args.date,
        commit=args.commit,
        minutes=args.minutes,
        spread=list_rows(cells),
        verdicts=verdict_table(rows),
    )
    return text


def crossings(args):
    corners, _ = read_config(args.config)
    known = {corner["name"]: corner for corner in corners}
    results = []
    used = []
    for log in args.logs:
        corner = Path(log).stem
        if corner not in known:
            raise TableError(f"{log}: corner {corner} is not in {args.config}")
        used.append(known[corner])
        for row in read_rows(log):
            if row["where"] and not row["where"].startswith(corner):
                raise TableError(f"{log}: row {row['name']} ran at {row['where']}, not at {corner}")
            results.append({**row, "corner": corner})

    corner_cells = []
    for corner in used:
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        passives = res if res == cap else f"{res} resistors, {cap} capacitors"
        corner_cells.append([f"``{corner['name']}``", corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])

    names, limits, cells, misses = [], {}, {}, []
    for row in results:
        if row["name"] not in names:
            names.append(row["name"])
        if row["verdict"] == "not measured":
            cells[row["name"], row["corner"]] = "not measured"
            misses.append(f"- At ``{row['corner']}``, ``{row['name']}`` was not measured ({row['reason']}).")
            continue
        limits[row["name"]] = f"{row['limit']} {row['unit']}".strip()
        try:
            value = number(float(row["value"]))
        except ValueError:
            raise TableError(f"row {row['name']} at {row['corner']}: not a number in '{row['value']}'")
        where = place(row["where"])
        text = f"{value} ({where})" if where else value
        if row["verdict"].startswith("missed"):
            text += ", missed"
            at = f" ({where})" if where else ""
            misses.append(f"- At ``{row['corner']}``, ``{row['name']}`` is {value} {row['unit']}".rstrip() + f"{at}, against {limits[row['name']]}.")
        cells[row["name"], row["corner"]] = text

    header = ["Row", "Limit"] + [f"``{corner['name']}``" for corner in used]
    table = [[f"``{name}``", limits.get(name, "")] + [cells.get((name, corner["name"]), "not run") for corner in used] for name in names]
    results_table = ".. list-table::\n   :header-rows: 1\n\n" + list_rows([header] + table)
    if misses:
        summary = "Rows missed or not measured:\n\n" + "\n".join(misses)
    else:
        summary = "Every row holds at every crossing."

    return CROSSINGS_TEXT.format(
        corners=list_rows(corner_cells),
        command=args.command,
        date=args.date,
        commit=args.commit,
        minutes=args.minutes,
        results=results_table,
        misses=summary,
    )


def main():
    parser = argparse.ArgumentParser(description="generates the reference-manual tables of the mismatch and crossing sweeps from signoff's output")
    parser.add_argument("--config", required=True, help="the sweep's configuration")
    parser.add_argument("--output", required=True, help="reStructuredText page to write")
    parser.add_argument("--command", required=True, help="command of the run, as the page names it")
    parser.add_argument("--date", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--minutes", required=True, type=int)
    sweeps = parser.add_subparsers(dest="sweep", required=True)
    sweep = sweeps.add_parser("mismatch")
    sweep.add_argument("--values", required=True, help="values.csv of the run")
    sweep.add_argument("--log", required=True, help="printed output of signoff sim")
    sweep = sweeps.add_parser("crossings")
    sweep.add_argument("logs", nargs="+", help="printed output of signoff sim, one file a corner, named after it")
    args = parser.parse_args()

    try:
        text = mismatch(args) if args.sweep == "mismatch" else crossings(args)
    except TableError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
