import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGETS = {0: 1070e6, 1: 830e6, 2: 710e6, 3: 640e6}
BOLTZMANN = 1.380649e-23


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"plots, {name}", *lines, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder.parent / "spice")})
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)|simulation\(s\) aborted", done.stdout + done.stderr):
        sys.exit(f"plots: ngspice failed in {name}, see {log}")


def table(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing")
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[0] < 2:
        sys.exit(f"plots: {path} holds no data")
    return rows


def header(run):
    return [f'.include "{run / "header.spice"}"', f'.include "{run / "cells.spice"}"']


def chain(band):
    # the fixture sets band 1, and the last .param of a name holds
    return [f'.include "{ROOT}/spice/rx.sp"', f'.include "{ROOT}/benches/include/rx_fixture.sp"', f".param band={band}",
            f'.include "{ROOT}/benches/include/rx_idle.sp"', "vtone tone 0 0"]


def sweep(band):
    return f"ac lin 161 {0.8 * TARGETS[band]} {1.2 * TARGETS[band]}"


def code_curves(work, band):
    lines = header(work) + chain(band) + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                                          "let supply = @vsupply[dc]", 'set supply = "$&supply"']
    for code in range(8):
        lines += [f"alter vcode0 dc = {code % 2}*$supply", f"alter vcode1 dc = {code // 2 % 2}*$supply",
                  f"alter vcode2 dc = {code // 4}*$supply", sweep(band),
                  "let source_gain_db = db(2*mag(v(rf_out)))", f"wrdata band{band}_code{code}.txt source_gain_db"]
    simulate(work, f"codes_band{band}", lines + [".endc"])
    return [table(work / f"band{band}_code{code}.txt") for code in range(8)]


def trimmed_curves(work, band):
    lines = header(work) + chain(band) + [f'.include "{ROOT}/benches/include/code_search.sp"', ".control",
                                          "set wr_singlescale", "set wr_vecnames", sweep(band),
                                          "let pad_gain_db = db(v(rf_out)/v(rf_in))", "let s11_db = db(2*v(rf_in) - 1)",
                                          f"wrdata band{band}_pad.txt pad_gain_db s11_db",
                                          "destroy all", f"noise v(rf_out) vsource lin 161 {0.8 * TARGETS[band]} {1.2 * TARGETS[band]}",
                                          "setplot noise1",
                                          f"let nf_db = 20*log10(inoise_spectrum) - 10*log10(4*{BOLTZMANN}*290*50)",
                                          f"wrdata band{band}_nf.txt nf_db", ".endc"]
    simulate(work, f"trimmed_band{band}", lines)
    log = (work / f"trimmed_band{band}.log").read_text()
    code = re.findall(r"(?m)^searched_code = (\d)", log)
    if not code:
        sys.exit(f"plots: no searched code in trimmed_band{band}.log")
    return int(code[-1]), table(work / f"band{band}_pad.txt"), table(work / f"band{band}_nf.txt")


def figures(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing")
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError:
        sys.exit(f"plots: a garbled figure in {path}")


# the mixer bench's own tone decks, run again to keep the baseband waveform of the last 200 ns
def baseband(work, folder, name):
    deck = folder / f"{name}.sp"
    if not deck.is_file():
        sys.exit(f"plots: {deck} is missing; run the mixer bench at tt first")
    lines = [line for line in deck.read_text().split("\n")[1:] if line and line != ".end"
             and not line.endswith('/benches/mixer_tone.sp"')]
    simulate(work, f"{name}_wave", lines + [
        f'.include "{ROOT}/benches/include/mixer_stage.sp"', ".option reltol=1e-3 klu chgtol=1e-13",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save v(bb_ip) v(bb_in)", "tran 25p 250n 0 25p", "let i_out = v(bb_ip) - v(bb_in)",
        f"wrdata {name}_wave.txt i_out", ".endc"])
    rows = table(work / f"{name}_wave.txt")
    time = np.linspace(50e-9, 250e-9, 4096, endpoint=False)
    wave = np.interp(time, rows[:, 0], rows[:, 1])
    spectrum = 2 * np.abs(np.fft.rfft(wave)) / len(wave)
    return np.fft.rfftfreq(len(wave), time[1] - time[0]), spectrum


def save(figure, path, run):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "generated by scripts/plots.py", "Source": str(run)})
    plt.close(figure)
    print(f"plots: wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True, help="sign-off run folder with spec/trim/tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()
    trim = args.run.resolve() / "spec" / "trim" / "tt"
    for name in ("header.spice", "cells.spice", "trim_wave.txt"):
        if not (trim / name).is_file():
            sys.exit(f"plots: {trim / name} is missing; run the trim bench at tt first")
    # the trim bench's header and cells at tt, so the curves come from that run's netlist
    work = args.run.resolve() / "plots"
    work.mkdir(exist_ok=True)
    (work / "header.spice").write_text((trim / "header.spice").read_text())
    (work / "cells.spice").write_text((trim / "cells.spice").read_text())
    args.out.mkdir(parents=True, exist_ok=True)

    # source-frame gain at the eight codes
    figure, axes = plt.subplots(2, 2, figsize=(8, 6))
    for band, axis in zip(TARGETS, axes.flat):
        for code, rows in enumerate(code_curves(work, band)):
            axis.plot(rows[:, 0] / 1e6, rows[:, 1], label=f"code {code}", linewidth=1)
        axis.axvline(TARGETS[band] / 1e6, color="black", linestyle=":", linewidth=1)
        axis.set_title(f"band {band}, {TARGETS[band] / 1e6:.0f} MHz")
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylabel("gain from the source (dB)")
        axis.grid(True, alpha=0.3)
    axes.flat[0].legend(fontsize=7, ncol=2)
    save(figure, args.out / "fine_codes.png", args.run)

    # pad gain, s11 and nf at the searched code
    figure, axes = plt.subplots(3, 1, figsize=(7, 8), sharex=False)
    for band in TARGETS:
        code, pad, noise = trimmed_curves(work, band)
        label = f"band {band}, code {code}"
        axes[0].plot(pad[:, 0] / 1e6, pad[:, 1], label=label, linewidth=1)
        axes[1].plot(pad[:, 0] / 1e6, pad[:, 2], label=label, linewidth=1)
        axes[2].plot(noise[:, 0] / 1e6, noise[:, 1], label=label, linewidth=1)
    for axis, name in zip(axes, ("pad gain (dB)", "S11 (dB)", "NF (dB)")):
        axis.set_ylabel(name)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, alpha=0.3)
    axes[1].axhline(-8, color="black", linestyle=":", linewidth=1)
    axes[2].set_ylim(0, 10)
    axes[0].legend(fontsize=7)
    save(figure, args.out / "trimmed.png", args.run)

    # trim transient
    wave = table(trim / "trim_wave.txt")
    time = wave[:, 0] * 1e6
    code = (wave[:, 1] > 0.6) + 2 * (wave[:, 2] > 0.6) + 4 * (wave[:, 3] > 0.6)
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time, code, linewidth=1)
    axes[0].set_ylabel("fine code")
    axes[1].plot(time, wave[:, 4], label="hold_a", linewidth=1)
    axes[1].plot(time, wave[:, 5], label="hold_b", linewidth=1)
    axes[1].set_ylabel("held level (V)")
    axes[1].legend(fontsize=7)
    axes[2].plot(time, wave[:, 6], label="cmp_clk", linewidth=1)
    axes[2].plot(time, wave[:, 7], label="cmp_out", linewidth=1)
    axes[2].plot(time, wave[:, 9], label="stored", linewidth=1)
    axes[2].set_ylabel("logic (V)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    save(figure, args.out / "trim_transient.png", args.run)

    # baseband spectrum of the differential I output for each tone, scaled to a volt at the rf_in pad
    found = sorted((args.run.resolve() / "spec" / "mixer").glob("tt_band_1*"))
    if not found:
        sys.exit(f"plots: no run of the mixer bench at tt band 1 under {args.run}")
    printed = figures(found[0] / "command.log")
    figure, axis = plt.subplots(figsize=(7, 4))
    for name, gain, label in (("tone_lo", "gain_db", "tone at f_LO + 5 MHz"),
                              ("tone_3lo", "gain_3lo_db", "tone at 3 f_LO + 5 MHz")):
        if gain not in printed:
            sys.exit(f"plots: no {gain} in {found[0] / 'command.log'}")
        frequency, spectrum = baseband(work, found[0], name)
        line = np.argmin(np.abs(frequency - 5e6))
        level = 20 * np.log10(np.maximum(spectrum, 1e-12)) - 20 * np.log10(spectrum[line]) + printed[gain]
        keep = frequency <= 100e6
        axis.plot(frequency[keep] / 1e6, level[keep], marker="o", markersize=3, linewidth=1, label=label)
    axis.set_xlabel("baseband frequency (MHz)")
    axis.set_ylabel("I output per volt at the rf_in pad (dB)")
    axis.set_title("receiver at 830 MHz, tt, code searched")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, args.out / "baseband_spectrum.png", args.run)


if __name__ == "__main__":
    main()
