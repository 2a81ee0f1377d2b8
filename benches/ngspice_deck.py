import re
import subprocess
import sys
from pathlib import Path


def simulate(folder: Path, bench: str, name: str, lines: list[str]) -> str:
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"{bench} bench, {name}", *lines, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)|Timestep too small|simulation\(s\) aborted", done.stdout):
        sys.exit(f"{bench} bench: ngspice failed in {name}, see {log}")
    return done.stdout


def value(text: str, name: str, bench: str) -> float:
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        sys.exit(f"{bench} bench: no {name} in the log")
    return float(found[-1])
