import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import ngspice_deck

FOLDER = Path(os.environ["SIGNOFF_DIR"])
BANDS = [0, 1, 2, 3]
# nanohenry, finer on vss_rf where pad hr3 crosses its limit
SWEEPS = {
    "vss_rf": [0, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.5, 1],
    "vdd": [0, 0.2, 0.5, 1, 2],
    "vss": [0, 0.2, 0.5, 1, 2],
}
POINT_FIGURES = ["searched_code", "gain_db", "s11_db", "hr3_pad_db", "hr3_source_db"]
STABILITY_FIGURES = ["k_min", "delta_max"]
JOBS = 2

root = Path.cwd()


def package_model():
    text = (root / "benches/stability.sp").read_text()
    found = re.search(r"(?m)^\.param lbond=([\d.]+)n lbond_rf=([\d.]+)n\s*$", text)
    if not found:
        sys.exit("package bench: benches/stability.sp no longer states its package as .param lbond=...n lbond_rf=...n")
    return {"vdd": float(found[1]), "vss": float(found[1]), "vss_rf": float(found[2])}


def limit(rows, name):
    for row in rows:
        if row["name"] == name and "min" in row:
            return row["min"]
    sys.exit(f"package bench: no lower limit for row {name} in signoff/phoqlna.limits.toml")


def label(nanohenry):
    return f"{nanohenry:g}".replace(".", "p") + "n"


def simulate(band, point):
    folder = FOLDER / f"band{band}_{'_'.join(f'{pin}_{label(value)}' for pin, value in point)}"
    folder.mkdir(exist_ok=True)
    inductors = " ".join(f"l{pin}={value}n" for pin, value in point)
    log = ngspice_deck.simulate(folder, "package", "point", [
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f".param band={band}",
        f".param {inductors}",
        f'.include "{root}/spice/rx.sp"',
        f'.include "{root}/benches/package_board.sp"',
        # klu solver, a sixth faster on the whole chain
        ".option klu",
        f'.include "{root}/benches/include/code_search.sp"',
        f'.include "{root}/benches/package.sp"',
    ])
    figures = {name: ngspice_deck.value(log, name, "package") for name in POINT_FIGURES}

    files = [str(folder / f"fine{code}.s2p") for code in range(8)]
    done = subprocess.run([sys.executable, str(root / "tools/kdelta.py"), "--points", "301", *files],
                          capture_output=True, text=True)
    (folder / "kdelta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"package bench: kdelta failed in {folder}: {done.stderr.strip()}")
    figures.update({name: ngspice_deck.value(done.stdout, name, "package") for name in STABILITY_FIGURES})
    return figures


model = package_model()
rows = tomllib.loads((root / "signoff/phoqlna.limits.toml").read_text()).get("spec", [])
hr3_limit = limit(rows, "hr3")
k_limit = limit(rows, "k_factor")

# every pin in turn, the others at the stability bench's package
points = {}
for pin, values in SWEEPS.items():
    for value in values:
        point = tuple(sorted({**model, pin: value}.items()))
        points.setdefault(point, []).append((pin, value))

results = {}
with ThreadPoolExecutor(JOBS) as pool:
    runs = {pool.submit(simulate, band, point): (band, point) for point in points for band in BANDS}
    done, pending = wait(runs, return_when=FIRST_EXCEPTION)
    for run in pending:
        run.cancel()
    for run in done:
        results[runs[run]] = run.result()

for pin, value in model.items():
    print(f"model_{pin}_nh = {value!r}")

for point, sweeps in points.items():
    for pin, value in sweeps:
        name = f"{pin}_{label(value)}"
        for band in BANDS:
            for figure, number in results[band, point].items():
                print(f"{figure}_{name}_band{band} = {number!r}")
        print(f"k_min_{name} = {min(results[band, point]['k_min'] for band in BANDS)!r}")

# the greatest vss_rf that holds, together with every smaller value of the sweep
greatest = None
for value in SWEEPS["vss_rf"]:
    point = tuple(sorted({**model, "vss_rf": value}.items()))
    misses = [f"band {band}" for band in BANDS
              if results[band, point]["hr3_pad_db"] < hr3_limit or not results[band, point]["k_min"] > k_limit]
    if misses:
        print(f"vss_rf first misses at {value:g} nH, at {', '.join(misses)}")
        break
    greatest = value
if greatest is None:
    print("vss_rf: no value of the sweep holds pad hr3 and k at every band")
else:
    print(f"vss_rf_max_nh = {greatest!r}")
