import argparse
import math
import os
import sys
from pathlib import Path

import mixer_figures
import ngspice_deck

FOLDER = Path(os.environ["SIGNOFF_DIR"])
BAND_LO_HZ = (1070e6, 830e6, 710e6, 640e6)
OFFSET_HZ = 5e6
# emf of the tone runs, about 21 mV at rf_out
SMALL_EMF = 0.03
SWING_TOP_MV = 450
KICK_STOP = "40n"
# available power of the whole chain's tone, well below the input compression point
CHAIN_TONE_DBM = -40
DROP_DB = 1.0

root = Path.cwd()


def fail(message):
    sys.exit(f"mixer bench: {message}")


def band():
    text = os.environ.get("SIGNOFF_BAND")
    if text is None:
        fail("SIGNOFF_BAND is not set, so the row's band is unknown")
    try:
        number = float(text)
    except ValueError:
        fail(f"SIGNOFF_BAND is not a number: {text}")
    if number not in (0, 1, 2, 3):
        fail(f"no band {text}")
    return int(number)


def simulate(name, lines):
    header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return ngspice_deck.simulate(FOLDER, "mixer", name, header + lines)


def values(text, names):
    return {name: ngspice_deck.value(text, name, "mixer") for name in names}


def harmonic_of(hz):
    return round(hz / OFFSET_HZ)


def decibel(output, source=1.0):
    try:
        return mixer_figures.gain_db(output, source)
    except mixer_figures.MissingFigure as error:
        fail(str(error))


def pad_gain(output, emf, chain, follower, harmonic):
    try:
        return mixer_figures.pad_gain_db(output, emf, chain[f"chain_stage_{harmonic}"],
                                         follower[f"follower_stage_{harmonic}"])
    except mixer_figures.MissingFigure as error:
        fail(str(error))


def chain_ac(band):
    text = simulate("chain_ac", [f'.include "{root}/benches/mixer_ac.sp"', f".param band={band}"])
    figures = values(text, ["searched_code"] + [f"chain_{kind}_{harmonic}" for harmonic in (1, 3)
                                                for kind in ("stage_re", "stage_im", "pad_gain")]
                     + ["chain_reverse_1", "chain_reverse_4"])
    for harmonic in (1, 3):
        figures[f"chain_stage_{harmonic}"] = complex(figures[f"chain_stage_re_{harmonic}"],
                                                     figures[f"chain_stage_im_{harmonic}"])
    return figures


def follower_ac(band):
    text = simulate("follower_ac", [
        ".control", f"set lo_hz = {BAND_LO_HZ[band]:.6g}", ".endc",
        f'.include "{root}/benches/mixer_follower.sp"',
    ])
    figures = values(text, [f"follower_{kind}_{harmonic}" for harmonic in (1, 3)
                            for kind in ("stage_re", "stage_im", "rf_out")]
                     + ["follower_rout_ohm", "tau_ns"])
    for harmonic in (1, 3):
        figures[f"follower_stage_{harmonic}"] = complex(figures[f"follower_stage_re_{harmonic}"],
                                                        figures[f"follower_stage_im_{harmonic}"])
    return figures


def tone(band, harmonic, emf, name):
    """Baseband and rf_out amplitudes of one tone 5 MHz above a harmonic of f_lo."""
    tone_hz = harmonic * BAND_LO_HZ[band] + OFFSET_HZ
    text = simulate(name, [
        f".param f_lo={BAND_LO_HZ[band]:.6g} tone_hz={tone_hz:.6g} emf_amplitude={emf:.6g}",
        ".control", f"set rf_harmonics = {harmonic_of(tone_hz) + 1}", ".endc",
        f'.include "{root}/benches/mixer_tone.sp"',
    ])
    try:
        i_out = mixer_figures.phasor(text, "i_out")
        q_out = mixer_figures.phasor(text, "q_out")
        rf_out = mixer_figures.phasor(text, "v(rf_out)", harmonic_of(tone_hz))
        rejection = mixer_figures.image_rejection_db(i_out, q_out)
    except mixer_figures.MissingFigure as error:
        fail(f"{name}: {error}")
    return {"emf": emf, "i": abs(i_out), "q": abs(q_out), "rf_out": abs(rf_out), "image_rejection_db": rejection}


def composed_gain(band):
    chain = chain_ac(band)
    follower = follower_ac(band)
    wanted = tone(band, 1, SMALL_EMF, "tone_lo")
    gain = pad_gain(wanted["i"], wanted["emf"], chain, follower, 1)
    return chain, follower, wanted, gain


def show(name, value):
    print(f"{name} = {value:.6g}")


def figures(band):
    chain, follower, wanted, gain = composed_gain(band)
    third = tone(band, 3, SMALL_EMF, "tone_3lo")
    gain_third = pad_gain(third["i"], third["emf"], chain, follower, 3)
    pad_into_mixer = pad_gain(wanted["rf_out"], wanted["emf"], chain, follower, 1)
    pad_into_load = decibel(chain["chain_pad_gain_1"])

    show("searched_code", chain["searched_code"])
    show("rf_out_mv", 1e3 * wanted["rf_out"])
    show("i_out_mv", 1e3 * wanted["i"])
    show("q_out_mv", 1e3 * wanted["q"])
    if math.isfinite(wanted["image_rejection_db"]):
        show("image_rejection_db", wanted["image_rejection_db"])
    show("rf_out_to_i_db", decibel(wanted["i"], wanted["rf_out"]))
    show("rf_out_to_i_3lo_db", decibel(third["i"], third["rf_out"]))
    show("gain_db", gain)
    show("gain_3lo_db", gain_third)
    show("hr3_db", gain - gain_third)
    show("pad_gain_db", pad_into_load)
    show("pad_gain_mixer_db", pad_into_mixer)
    show("load_db", pad_into_load - pad_into_mixer)
    show("follower_rout_ohm", follower["follower_rout_ohm"])
    show("tau_ns", follower["tau_ns"])


def swing(band):
    small = tone(band, 1, SMALL_EMF, "swing_small")
    rf_per_emf = small["rf_out"] / small["emf"]

    def level(target):
        return tone(band, 1, 1e-3 * target / rf_per_emf, f"swing_{target}mv")

    # where the top level has compressed, a middle one runs where a fall growing with the square of
    # the swing would reach the drop; a fall that grows faster puts the point above it, so the
    # interpolation between them stays on the low side
    top = level(SWING_TOP_MV)
    runs = [small, top]
    fall = decibel(small["i"], small["emf"]) - decibel(top["i"], top["emf"])
    if fall >= DROP_DB:
        runs.insert(1, level(round(1e3 * top["rf_out"] * math.sqrt(DROP_DB / fall))))
    levels = [1e3 * run["rf_out"] for run in runs]
    gains = [decibel(run["i"], run["emf"]) for run in runs]
    for amplitude, gain in zip(levels, gains):
        print(f"rf_out {amplitude:.1f} mV: gain from the emf {gain:.3f} dB")
    try:
        point, reached = mixer_figures.compression(levels, gains, DROP_DB)
    except mixer_figures.MissingFigure as error:
        fail(str(error))
    if not reached:
        print(f"the gain falls {gains[0] - gains[-1]:.3f} dB up to {levels[-1]:.1f} mV at rf_out, "
              f"less than {DROP_DB:g} dB, so swing_mv is a lower bound")
    show("swing_gain_fall_db", gains[0] - gains[-1])
    show("swing_mv", point)


def leakage(band):
    chain = chain_ac(band)
    lo_hz = BAND_LO_HZ[band]
    text = simulate("kick", [
        f".param f_lo={lo_hz:.6g} tone_hz={lo_hz + OFFSET_HZ:.6g} emf_amplitude=0",
        ".control", f"set lo_hz = {lo_hz:.6g}", f"set kick_stop = {KICK_STOP}", ".endc",
        f'.include "{root}/benches/mixer_kick.sp"',
    ])
    try:
        kick = {harmonic: abs(mixer_figures.phasor(text, "v(rf_out)", harmonic)) for harmonic in (1, 4)}
    except mixer_figures.MissingFigure as error:
        fail(f"kick: {error}")
    show("searched_code", chain["searched_code"])
    show("kick_lo_mv", 1e3 * kick[1])
    show("kick_4lo_mv", 1e3 * kick[4])
    show("reverse_lo_db", decibel(chain["chain_reverse_1"]))
    show("reverse_4lo_db", decibel(chain["chain_reverse_4"]))
    try:
        show("lo_leakage_dbm", mixer_figures.power_dbm(kick[1] * chain["chain_reverse_1"]))
        show("lo_leakage_4lo_dbm", mixer_figures.power_dbm(kick[4] * chain["chain_reverse_4"]))
    except mixer_figures.MissingFigure as error:
        fail(str(error))


def agreement(band):
    chain, _, wanted, composed = composed_gain(band)
    lo_hz = BAND_LO_HZ[band]
    harmonic = harmonic_of(lo_hz + OFFSET_HZ)
    text = simulate("receiver", [
        ".control", f"set rf_harmonics = {harmonic + 1}", ".endc",
        f'.include "{root}/benches/mixer_chain.sp"', f".param band={band} tone_dbm={CHAIN_TONE_DBM}",
    ])
    try:
        i_out = mixer_figures.phasor(text, "i_out")
        pad = mixer_figures.phasor(text, "v(rf_in)", harmonic)
        rf_out = mixer_figures.phasor(text, "v(rf_out)", harmonic)
    except mixer_figures.MissingFigure as error:
        fail(f"receiver: {error}")
    whole = decibel(abs(i_out), abs(pad))
    show("chain_tone_dbm", CHAIN_TONE_DBM)
    show("composed_code", chain["searched_code"])
    show("chain_code", ngspice_deck.value(text, "searched_code", "mixer"))
    show("chain_rf_out_mv", 1e3 * abs(rf_out))
    show("chain_pad_gain_mixer_db", decibel(abs(rf_out), abs(pad)))
    show("composed_gain_db", composed)
    show("chain_gain_db", whole)
    show("gain_error_db", whole - composed)


def main():
    parser = argparse.ArgumentParser(description="receiver figures behind the passive mixer")
    parser.add_argument("mode", choices=["figures", "swing", "leakage", "agreement"])
    mode = parser.parse_args().mode
    {"figures": figures, "swing": swing, "leakage": leakage, "agreement": agreement}[mode](band())


if __name__ == "__main__":
    main()
