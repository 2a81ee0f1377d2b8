#!/usr/bin/env python3
import argparse
import sys

import numpy as np
import skrf


def fail(message):
    print(f"kdelta: {message}", file=sys.stderr)
    sys.exit(1)


def check_data_lines(path):
    # two-port data is one line a frequency, so a cut line shows up as a short one
    try:
        with open(path) as file:
            lines = file.readlines()
    except OSError as error:
        fail(f"{path}: {error.strerror}")

    for number, line in enumerate(lines, 1):
        text = line.split("!")[0].strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 9:
            fail(f"{path}:{number}: {len(fields)} values where a two-port line has 9")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            fail(f"{path}:{number}: not a number in '{text}'")
        if not all(np.isfinite(values)):
            fail(f"{path}:{number}: value not finite in '{text}'")


def read_two_port(path, points):
    if not path.lower().endswith(".s2p"):
        fail(f"{path}: not a two-port file (.s2p)")
    check_data_lines(path)
    try:
        network = skrf.Network(path)
    except Exception as error:
        fail(f"{path}: not read as Touchstone ({error})")
    if len(network.f) == 0:
        fail(f"{path}: no frequency points")
    if points is not None and len(network.f) != points:
        fail(f"{path}: {len(network.f)} frequency points, the sweep asked for {points}")
    return network


def k_and_delta(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s12 * s21))
    return k, delta


def main():
    parser = argparse.ArgumentParser(description="Rollett K and |delta| of two-port Touchstone files, worst over every point")
    parser.add_argument("files", nargs="+", help="Touchstone .s2p files")
    parser.add_argument("--points", type=int, help="frequency points expected in each file")
    args = parser.parse_args()

    k_min = (np.inf, None, None)
    delta_max = (-np.inf, None, None)
    for path in args.files:
        network = read_two_port(path, args.points)
        k, delta = k_and_delta(network.s)

        # a zero S12 S21 leaves K infinite or nan, and fails, because a simulated chain always has some reverse path
        bad = ~np.isfinite(k)
        if np.any(bad):
            fail(f"{path}: K not finite at {network.f[bad][0]:.6g} Hz (S12 S21 = 0)")

        low = np.argmin(k)
        if k[low] < k_min[0]:
            k_min = (k[low], network.f[low], path)
        high = np.argmax(delta)
        if delta[high] > delta_max[0]:
            delta_max = (delta[high], network.f[high], path)

    # full precision, so that a K just under 1 is never printed as 1
    print(f"k_min = {float(k_min[0])!r}")
    print(f"k_min_hz = {float(k_min[1])!r}")
    print(f"delta_max = {float(delta_max[0])!r}")
    print(f"delta_max_hz = {float(delta_max[1])!r}")
    print(f"k_min from {k_min[2]}")
    print(f"delta_max from {delta_max[2]}")


if __name__ == "__main__":
    main()
