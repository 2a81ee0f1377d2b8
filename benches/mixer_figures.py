#!/usr/bin/env python3
import argparse
import cmath
import math
import re
import sys
from pathlib import Path

HEADER = re.compile(r"(?m)^Fourier analysis for (\S+):\s*$")
COUNT = re.compile(r"^\s*No\. Harmonics: (\d+),")
ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s*$")


class MissingFigure(ValueError):
    pass


def fourier_table(text: str, name: str) -> dict[int, tuple[float, float]]:
    """Harmonic number to (magnitude, phase in degrees), from the last table of that name in an ngspice log."""
    starts = [match.end() for match in HEADER.finditer(text) if match.group(1) == name]
    if not starts:
        raise MissingFigure(f"no Fourier table for {name}")
    rows = [line for line in text[starts[-1]:].split("\n") if line.strip()]
    count = COUNT.match(rows[0]) if rows else None
    if not count or len(rows) < 3 or not (rows[1].startswith("Harmonic") and rows[2].startswith("--------")):
        raise MissingFigure(f"the Fourier table for {name} has no header")
    table = {}
    for line in rows[3:3 + int(count.group(1))]:
        match = ROW.match(line)
        try:
            number, magnitude, phase = int(match.group(1)), float(match.group(3)), float(match.group(4))
        except (AttributeError, ValueError):
            raise MissingFigure(f"garbled row in the Fourier table for {name}: {line.strip()}") from None
        if not (math.isfinite(magnitude) and math.isfinite(phase)) or number != len(table):
            raise MissingFigure(f"garbled row in the Fourier table for {name}: {line.strip()}")
        table[number] = (magnitude, phase)
    if len(table) != int(count.group(1)):
        raise MissingFigure(f"the Fourier table for {name} is cut short")
    if 1 not in table:
        raise MissingFigure(f"the Fourier table for {name} has no fundamental")
    return table


def phasor(text: str, name: str, harmonic: int = 1) -> complex:
    table = fourier_table(text, name)
    if harmonic not in table:
        raise MissingFigure(f"the Fourier table for {name} stops before harmonic {harmonic}")
    magnitude, phase = table[harmonic]
    return cmath.rect(magnitude, math.radians(phase))


# a tone above f_lo with the phases in the order lo0 (i+), lo1 (q+), lo2 (i-), lo3 (q-) puts q a
# quarter turn ahead of i, so i - jq holds the wanted side and i + jq the image
def image_rejection_db(i: complex, q: complex) -> float:
    wanted, image = abs(i - 1j * q), abs(i + 1j * q)
    if wanted == 0:
        raise MissingFigure("no wanted sideband")
    if image == 0:
        return math.inf
    return 20 * math.log10(wanted / image)


def gain_db(output: float, source: float) -> float:
    if not (output > 0 and source > 0 and math.isfinite(output) and math.isfinite(source)):
        raise MissingFigure(f"no gain from {source} to {output}")
    return 20 * math.log10(output / source)


# the stage's output per pad volt in the chain over the same per emf volt of the stage's thevenin
# source in the follower's own bench is the emf that stands for one pad volt
def pad_gain_db(output: float, emf: float, chain_stage: complex, follower_stage: complex) -> float:
    """Gain from the pad of an output amplitude that a tone of amplitude emf behind the stage's load gives."""
    return gain_db(output, emf) + gain_db(abs(chain_stage), abs(follower_stage))


def power_dbm(amplitude: float, ohms: float = 50.0) -> float:
    if amplitude <= 0:
        raise MissingFigure("no power to convert")
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def compression(levels: list[float], gains_db: list[float], drop_db: float = 1.0) -> tuple[float, bool]:
    """Level at which the gain falls drop_db below that at the first level, by linear interpolation.
    Returns (level, True), or (the highest level, False) where it never falls that far."""
    if len(levels) != len(gains_db) or len(levels) < 2:
        raise MissingFigure("a compression sweep needs two levels or more, each with its gain")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MissingFigure("compression levels must rise")
    reference = gains_db[0]
    for k in range(1, len(levels)):
        fall = reference - gains_db[k]
        if fall >= drop_db:
            before = reference - gains_db[k - 1]
            fraction = (drop_db - before) / (fall - before)
            return levels[k - 1] + fraction * (levels[k] - levels[k - 1]), True
    return levels[-1], False


def main() -> int:
    parser = argparse.ArgumentParser(description="figures of the mixer from an ngspice log")
    parser.add_argument("figure", choices=["image-rejection"])
    parser.add_argument("log", type=Path)
    args = parser.parse_args()
    try:
        text = args.log.read_text()
        figure = image_rejection_db(phasor(text, "i_out"), phasor(text, "q_out"))
    except (OSError, MissingFigure) as error:
        print(f"mixer figures: {error}", file=sys.stderr)
        return 1
    print(f"image_rejection_db = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
