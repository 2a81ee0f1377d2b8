import os
import re
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import ngspice_deck

FOLDER = Path(os.environ["SIGNOFF_DIR"])
BANDS = [0, 1, 2, 3]
# nanohenry, finer on the returns around their reference
SWEEPS = {
    "rf_in": [0.25, 0.5, 0.75, 1],
    "lg": [0.5, 1, 1.5, 2],
    "vdd": [0.5, 1, 1.5, 2],
    "vss": [0.25, 0.5, 1, 1.5, 2],
    "vss_rf": [0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.75, 1],
    "vss_in": [0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.75, 1],
}
POINT_FIGURES = ["searched_code", "gain_db", "s11_db", "hr3_db"]
STABILITY_FIGURES = ["k_min", "delta_max"]
# points of sp dec 100 10e6 20e9
SWEEP_POINTS = 331

root = Path.cwd()


def jobs():
    text = os.environ.get("PACKAGE_JOBS", "2")
    if not text.isdigit() or int(text) < 1:
        sys.exit(f"package bench: PACKAGE_JOBS must be a whole number of at least 1, not '{text}'")
    return int(text)


def reference_package():
    path = root / "benches/include/package.sp"
    text = path.read_text()
    if not re.search(r"(?m)^\.param bond_rf_in=", text):
        sys.exit(f"package bench: {path} no longer states its bond wires as .param bond_rf_in=... bond_lg=... in nanohenry")
    params = {}
    for line in re.findall(r"(?m)^\.param (bond_.*)$", text):
        params.update(re.findall(r"(\w+)=(\S+)", line))

    def resolve(name):
        value = params.get(name, "")
        inner = re.fullmatch(r"\{(\w+)\}", value)
        if inner:
            value = params.get(inner[1], "")
        try:
            return float(value)
        except ValueError:
            sys.exit(f"package bench: {path} gives no number of nanohenry for {name}")

    return {pin: resolve(f"bond_{pin}") for pin in [*SWEEPS, "logic"]}


def label(nanohenry):
    return f"{nanohenry:g}".replace(".", "p") + "n"


def simulate(band, point):
    name = "_".join(f"{pin}_{label(value)}" for pin, value in point) or "reference"
    folder = FOLDER / f"band{band}_{name}"
    folder.mkdir(exist_ok=True)
    log = ngspice_deck.simulate(folder, "package", "point", [
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{root}/spice/rx.sp"',
        f'.include "{root}/benches/include/board.sp"',
        f'.include "{root}/benches/include/package.sp"',
        f'.include "{root}/benches/include/rx_idle.sp"',
        f".param band={band}",
        *[f".param bond_{pin}={value}" for pin, value in point],
        "vtone tone 0 0",
        "",
        "* both ports open for the code search, which drives rf_in from the board's own source",
        "vport1 rf_in 0 dc 0 ac 0 portnum 1 z0 1e12",
        "vport2 rf_out vss_pad dc 0 ac 0 portnum 2 z0 1e12",
        ".csparam rbase=50",
        "",
        "* klu solver, a sixth faster on the whole chain",
        ".option klu",
        f'.include "{root}/benches/include/code_search.sp"',
        f'.include "{root}/benches/include/pad_figures.sp"',
        "",
        f'.include "{root}/benches/include/fine_sparams.sp"',
    ])
    figures = {name: ngspice_deck.value(log, name, "package") for name in POINT_FIGURES}

    files = [str(folder / f"fine{code}.s2p") for code in range(8)]
    done = subprocess.run([sys.executable, str(root / "tools/kdelta.py"), "--points", str(SWEEP_POINTS), *files],
                          capture_output=True, text=True)
    (folder / "kdelta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"package bench: kdelta failed in {folder}: {done.stderr.strip()}")
    figures.update({name: ngspice_deck.value(done.stdout, name, "package") for name in STABILITY_FIGURES})
    return figures


reference = reference_package()
workers = jobs()

# every pin in turn, the others at the reference package
sweeps = {pin: sorted({*values, reference[pin]}) for pin, values in SWEEPS.items()}
points = {}
for pin, values in sweeps.items():
    for value in values:
        point = () if value == reference[pin] else ((pin, value),)
        points.setdefault(point, []).append((pin, value))

results = {}
with ThreadPoolExecutor(workers) as pool:
    runs = {pool.submit(simulate, band, point): (band, point) for point in points for band in BANDS}
    done, pending = wait(runs, return_when=FIRST_EXCEPTION)
    for run in pending:
        run.cancel()
    for run in done:
        results[runs[run]] = run.result()

for pin, value in reference.items():
    print(f"reference_{pin}_nh = {value!r}")

for point, members in points.items():
    for pin, value in members:
        for band in BANDS:
            for figure, number in results[band, point].items():
                print(f"{figure}_{pin}_{label(value)}_band{band} = {number!r}")

# last, so that a cut log shows as unfinished
print(f"package_runs = {len(results)}")
