import math
import re
from pathlib import Path

import numpy as np


class FitError(ValueError):
    pass


def figure(text: str, name: str) -> float:
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise FitError(f"no {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise FitError(f"{name} is not a number: {found[-1]}") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is {found[-1]}")
    return value


# wrdata file written with wr_singlescale and wr_vecnames
def read_columns(path: Path, names: list[str], least_rows: int = 3) -> dict[str, np.ndarray]:
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    expected = ["frequency", *names]
    if not lines or lines[0] != expected:
        raise FitError(f"{Path(path).name}: header is not {' '.join(expected)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected):
            raise FitError(f"{Path(path).name}: line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{Path(path).name}: line {number} is not numeric") from None
    if len(rows) < least_rows:
        raise FitError(f"{Path(path).name}: {len(rows)} rows, at least {least_rows} needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{Path(path).name}: a value is not finite")
    return {name: table[:, column] for column, name in enumerate(expected)}


def _check_points(frequency, magnitude, least):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.shape != magnitude.shape or frequency.size < least:
        raise FitError(f"at least {least} points of frequency and magnitude are needed")
    if np.any(frequency <= 0) or np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise FitError("frequencies and magnitudes must be positive and finite")
    return frequency, magnitude


# loop elements from the pad and gate voltages for an emf of 1 behind the source resistance
# the tap, pad to gate, is k / (1 - w^2 l cg + j w r cg), and the pad's admittance is
# gp + j w cp + j w cg / (1 - w^2 l cg + j w r cg), so both fits are linear
def input_loop(frequency, pad, gate, source_ohms: float, tolerance: float = 0.02) -> dict[str, float]:
    frequency = np.asarray(frequency, dtype=float)
    pad = np.asarray(pad, dtype=complex)
    gate = np.asarray(gate, dtype=complex)
    if not (frequency.shape == pad.shape == gate.shape) or frequency.size < 4:
        raise FitError("at least 4 points of frequency, pad and gate are needed")
    if np.any(frequency <= 0) or np.any(pad == 0) or np.any(gate == 0):
        raise FitError("frequencies must be positive and responses nonzero")
    omega = 2 * math.pi * frequency
    # frequencies in units of their mean, so that least squares sees columns of like size
    scale = float(np.mean(omega))
    w = omega / scale

    # tap: real part 1/k - w^2 l cg/k, imaginary part w r cg/k
    inverse_tap = pad / gate
    weight = 1 / np.abs(inverse_tap)
    real_basis = np.column_stack([np.ones_like(w), -(w**2)]) * weight[:, None]
    (inverse_k, lc_over_k), *_ = np.linalg.lstsq(real_basis, inverse_tap.real * weight, rcond=None)
    rc_over_k = float(np.sum(w * inverse_tap.imag * weight**2) / np.sum((w * weight) ** 2))
    if inverse_k <= 0 or lc_over_k <= 0:
        raise FitError("the pad to gate response is no second-order low-pass")
    k = 1 / inverse_k
    lc = lc_over_k * k / scale**2
    rc = rc_over_k * k / scale
    loop = 1 - omega**2 * lc + 1j * omega * rc

    # pad admittance: gp + j w cp + cg j w / loop
    admittance = (1 - pad) / (source_ohms * pad)
    branch = 1j * w / loop
    weight = 1 / np.abs(admittance)
    basis = np.vstack([
        np.column_stack([np.ones_like(w), np.zeros_like(w), branch.real]),
        np.column_stack([np.zeros_like(w), w, branch.imag]),
    ]) * np.concatenate([weight, weight])[:, None]
    target = np.concatenate([admittance.real, admittance.imag]) * np.concatenate([weight, weight])
    (gp, cp, cg), *_ = np.linalg.lstsq(basis, target, rcond=None)
    cp /= scale
    cg /= scale
    if cg <= 0:
        raise FitError("the loop fit gives no gate-side capacitance")
    elements = {"k": k, "l": lc / cg, "r": rc / cg, "cg": cg, "cp": cp, "gp": gp}

    model = loop_response(elements, frequency, source_ohms)[1]
    residual = float(np.sqrt(np.mean((np.abs(model) / np.abs(gate) - 1) ** 2)))
    if residual > tolerance:
        raise FitError(f"the tapped series loop misses the gate response by {100 * residual:.1f}% rms")
    return elements


def loop_response(elements: dict[str, float], frequency, source_ohms: float) -> tuple[np.ndarray, np.ndarray]:
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    loop = 1 - omega**2 * elements["l"] * elements["cg"] + 1j * omega * elements["r"] * elements["cg"]
    admittance = elements["gp"] + 1j * omega * elements["cp"] + 1j * omega * elements["cg"] / loop
    pad = 1 / (1 + source_ohms * admittance)
    return pad, pad * elements["k"] / loop


# |a| = gain (f/reference)^exponent
def power_law(frequency, magnitude, reference: float, tolerance: float = 0.02) -> tuple[float, float]:
    frequency, magnitude = _check_points(frequency, magnitude, 2)
    x = np.log(frequency / reference)
    basis = np.column_stack([np.ones_like(x), x])
    (log_gain, exponent), *_ = np.linalg.lstsq(basis, np.log(magnitude), rcond=None)
    residual = float(np.sqrt(np.mean((basis @ [log_gain, exponent] - np.log(magnitude)) ** 2)))
    if residual > tolerance:
        raise FitError(f"a power law misses the gain by {100 * residual:.1f}% rms")
    return math.exp(log_gain), float(exponent)


# held = rest - slope level^2, from the levels held at level and at ratio times level
def square_law(level: float, held: float, lower_held: float, ratio: float) -> tuple[float, float]:
    if not 0 < ratio < 1 or level <= 0:
        raise FitError("the square law needs a positive level and a ratio between 0 and 1")
    slope = (lower_held - held) / (level**2 * (1 - ratio**2))
    if slope <= 0:
        raise FitError("the held level does not fall as the tone grows")
    return held + slope * level**2, slope


def droop_rate(first: float, last: float, span: float) -> float:
    if span <= 0:
        raise FitError("the hold span must be positive")
    return (last - first) / span


def comparator_steps(text: str) -> list[tuple[float, float]]:
    steps = []
    for line in text.splitlines():
        if line.split()[:1] != ["comparator_step"]:
            continue
        match = re.fullmatch(r"comparator_step\s+(\S+)\s+(\S+)\s*", line)
        try:
            steps.append((float(match[1]), float(match[2])))
        except (TypeError, ValueError):
            raise FitError(f"unreadable comparator step: {line}") from None
    return steps


# differential input, plus minus minus, at which the decision turns from low to high
def comparator_offset(steps: list[tuple[float, float]], supply: float, count: int) -> float:
    if len(steps) != count:
        raise FitError(f"{len(steps)} comparator steps, {count} expected")
    steps = sorted(steps)
    decisions = [output > supply / 2 for _, output in steps]
    flips = [index for index in range(1, len(steps)) if decisions[index] != decisions[index - 1]]
    if len(flips) != 1 or decisions[0]:
        raise FitError("the comparator does not turn from low to high exactly once over its staircase")
    below, above = steps[flips[0] - 1][0], steps[flips[0]][0]
    return (below + above) / 2


# the first of the largest values
def best(values) -> int:
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise FitError("no finite values to choose from")
    return max(range(len(values)), key=lambda index: (values[index], -index))
