import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model_fit
import ngspice_deck

FOLDER = Path(os.environ["SIGNOFF_DIR"])
BAND_TARGET_HZ = (1070e6, 830e6, 710e6, 640e6)
SOURCE_OHMS = 50
SWEEP = (0.8, 1.2)
INPUT_POINTS = 17
AMPLIFIER_POINTS = 5
LOWER_RATIO = 0.9
LINES = (["band_line1", "band_line2", "band_line3"] + [f"fine_base{index}" for index in range(1, 8)]
         + [f"fine_band{band}_{index}" for band in (1, 2, 3) for index in range(1, 8)])
MODEL_SOURCES = ["model_parameters.sv", "input_loop.sv", "amplifier.sv", "detector.sv", "sample_hold.sv",
                 "comparator.sv", "rx_model.sv", "model_driver.sv"]

root = Path.cwd()


def fail(message):
    sys.exit(f"model bench: {message}")


def condition(name):
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        fail(f"SIGNOFF_{name} is not set, so the row's {name.lower()} is unknown")
    try:
        return float(text)
    except ValueError:
        fail(f"SIGNOFF_{name} is not a number: {text}")


def simulate(name, lines):
    header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return ngspice_deck.simulate(FOLDER, "model", name, header + lines)


def icarus(name, sources, arguments):
    image = FOLDER / f"{name}.vvp"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], capture_output=True,
                               text=True)
        (FOLDER / f"{name}.compile.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0:
            fail(f"iverilog failed on {name}, see {name}.compile.log")
        done = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=FOLDER, capture_output=True, text=True)
    except FileNotFoundError as error:
        fail(f"{error.filename} is not installed")
    (FOLDER / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"vvp failed on {name}, see {name}.log")
    return done.stdout


def line_levels(band):
    text = icarus("line_table", [root / "rtl/bank_decode.sv", root / "rtl/model/line_table.sv"], [f"+band={band}"])
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "lines":
            # each group is printed from its highest line down
            bits = "".join("".join(reversed(group)) for group in fields[2:])
            if len(fields) != 7 or len(bits) != len(LINES) or set(bits) - {"0", "1"}:
                fail(f"unreadable decoder line: {line}")
            rows[int(fields[1])] = [int(bit) for bit in bits]
    if sorted(rows) != list(range(8)):
        fail("the decoder table lacks a code")
    return {name: [rows[code][index] for code in range(8)] for index, name in enumerate(LINES)}


try:
    band_value = condition("BAND")
    supply = condition("VDD")
    band = int(band_value)
    if band != band_value or not 0 <= band <= 3:
        fail(f"band {band_value} is not 0 to 3")
    target = BAND_TARGET_HZ[band]
    start, stop = (ratio * target for ratio in SWEEP)
    parameters = {"target_hz": target, "source_ohms": SOURCE_OHMS}

    # input network at every code, and the amplifier from the gate beside it
    levels = line_levels(band)
    with ThreadPoolExecutor(2) as pool:
        input_run = pool.submit(simulate, "input", [
            f".param band={band} f0={target}",
            ".control", f"set supply = {supply}", f"set points = {INPUT_POINTS}",
            f"set sweep_start = {start}", f"set sweep_stop = {stop}",
            *[f"compose {name}_levels values {' '.join(map(str, values))}" for name, values in levels.items()],
            ".endc",
            f'.include "{root}/benches/model_input.sp"',
        ])
        amplifier_run = pool.submit(simulate, "amplifier", [
            ".control", f"set points = {AMPLIFIER_POINTS}", f"set sweep_start = {start}", f"set sweep_stop = {stop}",
            ".endc",
            f'.include "{root}/benches/model_amplifier.sp"',
        ])
    input_run.result()
    amplifier_run.result()
    loops = []
    for code in range(8):
        table = model_fit.read_columns(FOLDER / f"input_code{code}", ["pad_re", "pad_im", "gate_re", "gate_im"],
                                       INPUT_POINTS)
        loop = model_fit.input_loop(table["frequency"], table["pad_re"] + 1j * table["pad_im"],
                                    table["gate_re"] + 1j * table["gate_im"], SOURCE_OHMS)
        loops.append(loop)
        parameters.update({f"loop_{name}_{code}": value for name, value in loop.items()})

    # amplifier gain and slope
    table = model_fit.read_columns(FOLDER / "amplifier", ["gain"], AMPLIFIER_POINTS)
    amp_gain, amp_exponent = model_fit.power_law(table["frequency"], table["gain"], target)
    parameters.update({"amp_gain": amp_gain, "amp_exponent": amp_exponent})

    # detector at the strongest code's level of the trim tone
    gates = [abs(model_fit.loop_response(loop, [target], SOURCE_OHMS)[1][0]) for loop in loops]
    top_gain = gates[model_fit.best(gates)] * amp_gain
    detector = simulate("detector", [
        f".param band={band} f0={target} top_gain={top_gain} lower_ratio={LOWER_RATIO}",
        ".control", f"set step = {1 / (8 * target)}", ".endc",
        f'.include "{root}/benches/model_detector.sp"',
    ])
    tone_emf = model_fit.figure(detector, "tone_emf")
    top_held = model_fit.figure(detector, "top_held")
    rest, slope = model_fit.square_law(top_gain * tone_emf, top_held, model_fit.figure(detector, "lower_held"),
                                       LOWER_RATIO)
    parameters.update({"tone_emf": tone_emf, "detector_rest": rest, "detector_slope": slope})

    # hold and comparator from the top level, side by side
    with ThreadPoolExecutor(2) as pool:
        hold_run = pool.submit(simulate, "hold", [f".param held_level={top_held}",
                                                  f'.include "{root}/benches/model_hold.sp"'])
        comparator_run = pool.submit(simulate, "comparator", [f".param common_level={top_held}",
                                                              f'.include "{root}/benches/model_comparator.sp"'])
    hold = hold_run.result()
    comparator = comparator_run.result()
    droop = model_fit.droop_rate(model_fit.figure(hold, "held_first"), model_fit.figure(hold, "held_last"),
                                 model_fit.figure(hold, "hold_span"))
    parameters["droop_volts_per_s"] = droop

    offset = model_fit.comparator_offset(model_fit.comparator_steps(comparator), supply,
                                         int(model_fit.figure(comparator, "comparator_steps")))
    parameters["comparator_offset"] = offset

    # the model with the search
    parameter_file = FOLDER / "model_parameters.txt"
    parameter_file.write_text("".join(f"{name} {float(value):.10g}\n" for name, value in parameters.items()))
    model = icarus("model", [root / "rtl/trim_search.sv", *[root / "rtl/model" / name for name in MODEL_SOURCES]],
                   [f"+parameters={parameter_file.name}"])
    code = model_fit.figure(model, "trimmed_code")
    if code != int(code) or not 0 <= code <= 7:
        fail(f"trimmed code {code} is not 0 to 7")
    code = int(code)
    model_gain_db = model_fit.figure(model, "pad_gain_db")

    # whole chain at the trimmed code, which the model never sees
    chain = simulate("chain", [
        f'.include "{root}/benches/model_chain.sp"',
        f".param band={band} code={code}",
    ])
    if not math.isclose(model_fit.figure(chain, "fixture_hz"), target, rel_tol=1e-9):
        fail("the chain's fixture puts the band target elsewhere")
    if not math.isclose(model_fit.figure(chain, "chain_code"), code, abs_tol=1e-6):
        fail("the chain's code drivers do not hold the trimmed code")
    chain_gain_db = model_fit.figure(chain, "chain_gain_db")
except model_fit.FitError as error:
    fail(error)

for index, loop in enumerate(loops):
    print(f"* code {index}: " + ", ".join(f"{name} {value:.4g}" for name, value in loop.items()))
print(f"* amplifier {amp_gain:.4g} at the target, exponent {amp_exponent:.3f}")
print(f"* detector rest {rest:.4f} V, slope {slope:.4g} V/V^2, droop {1e-3 * droop:.4g} mV/us, "
      f"comparator offset {1e3 * offset:.3f} mV")
for line in model.splitlines():
    if line.startswith("code "):
        print(f"* {line}")
print(f"trimmed_code = {code}")
print(f"centre_error_pct = {model_fit.figure(model, 'centre_error_pct')}")
print(f"centre_error_before_pct = {model_fit.figure(model, 'centre_error_before_pct')}")
print(f"model_gain_db = {model_gain_db}")
print(f"chain_gain_db = {chain_gain_db}")
print(f"gain_error_db = {abs(model_gain_db - chain_gain_db):.4f}")
