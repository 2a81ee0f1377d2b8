import os
from pathlib import Path

import ngspice_deck

FOLDER = Path(os.environ["SIGNOFF_DIR"])
FIGURES = ["rf_high_mv", "rf_low_mv", "wrong_decisions", "cmp_margin_mv", "step_high_mv", "step_low_mv",
           "hold_droop_mv"]

root = Path.cwd()
header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']

levels = ngspice_deck.simulate(FOLDER, "resolve", "levels", header + [f'.include "{root}/benches/resolve_levels.sp"'])
high = ngspice_deck.value(levels, "level_high", "resolve")
low = ngspice_deck.value(levels, "level_low", "resolve")

# the transient starts at the stage's output, because the whole chain takes ten times longer
steps = ngspice_deck.simulate(FOLDER, "resolve", "steps", header + [
    f".param level_high={high} level_low={low}",
    ".control", f"set level_high = {high}", f"set level_low = {low}", ".endc",
    f'.include "{root}/benches/resolve_steps.sp"',
])
print(f"level_high_mv = {1e3 * high}")
print(f"level_low_mv = {1e3 * low}")
figures = {name: ngspice_deck.value(steps, name, "resolve") for name in FIGURES}
for name, figure in figures.items():
    print(f"{name} = {figure}")
print(f"det_step_mv = {min(figures['step_high_mv'], figures['step_low_mv'])}")
