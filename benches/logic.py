import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

PARAMETERS = Path("tests/cases/logic_model_parameters.txt")
TONE = Path("benches/include/trim_tone.sp")
BENCH = Path("tests/logic/tb_logic_model.sv")
SEARCH = Path("rtl/trim_search.sv")
MODEL_SOURCES = ["model_parameters.sv", "input_loop.sv", "amplifier.sv", "detector.sv", "sample_hold.sv",
                 "comparator.sv", "rx_model.sv"]
BANDS = 4


class BenchError(Exception):
    pass


def tone_levels(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            found.update(re.findall(r"\btone_band(\d)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line))
    levels = []
    for band in range(BANDS):
        if str(band) not in found:
            raise BenchError(f"{TONE} has no tone_band{band}")
        try:
            levels.append(float(found[str(band)]))
        except ValueError:
            raise BenchError(f"{TONE}: tone_band{band} is not a number: {found[str(band)]}") from None
    return levels


# the model reads "name value" lines only, so the note of the run that made the file is dropped
def parameter_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            float(fields[1])
        except ValueError:
            raise BenchError(f"{PARAMETERS} line {number} is not a name and a number: {line}") from None
        lines.append(f"{fields[0]} {fields[1]}\n")
    if not lines:
        raise BenchError(f"{PARAMETERS} holds no parameter")
    return "".join(lines)


def verdict(log):
    passed = len(re.findall(r"(?m)^PASS ", log))
    failed = len(re.findall(r"(?m)^FAIL ", log))
    ends = re.findall(r"(?m)^END (\d+) passed, (\d+) failed$", log)
    if len(ends) != 1:
        raise BenchError("the testbench did not finish with one END line")
    if (int(ends[0][0]), int(ends[0][1])) != (passed, failed):
        raise BenchError(f"the END line does not count the {passed} passed and {failed} failed checks")
    if passed + failed == 0:
        raise BenchError("the testbench made no check")
    return passed + failed, failed


def run(folder, search):
    for path in [PARAMETERS, TONE, BENCH, search]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    parameter_file = folder / "logic_model_parameters.txt"
    parameter_file.write_text(parameter_lines(PARAMETERS.read_text()))
    tones = tone_levels(TONE.read_text())

    image = folder / "logic.vvp"
    sources = [search, *[Path("rtl/model") / name for name in MODEL_SOURCES], BENCH]
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], capture_output=True,
                               text=True)
        (folder / "logic.compile.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0:
            raise BenchError("iverilog failed, see logic.compile.log")
        done = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameter_file}",
                               *[f"+tone_band{band}={level}" for band, level in enumerate(tones)]],
                              cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} is not installed") from None
    log = done.stdout + done.stderr
    (folder / "logic.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}, see logic.log")
    checks, failures = verdict(log)
    for line in log.splitlines():
        if line.startswith("FAIL "):
            print(f"* {line}")
    return checks, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--search", type=Path, default=SEARCH, help="trim search RTL to test")
    arguments = parser.parse_args()
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("logic bench: SIGNOFF_DIR is not set")
    try:
        checks, failures = run(Path(os.environ["SIGNOFF_DIR"]).resolve(), arguments.search)
    except (BenchError, OSError) as error:
        sys.exit(f"logic bench: {error}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
