import os
import sys
from pathlib import Path

import ngspice_deck

RESET_CODE = 4
PERIOD = 1 / 830e6
FOLDER = Path(os.environ["SIGNOFF_DIR"])


def simulate(name, lines):
    return ngspice_deck.simulate(FOLDER, "trim", name, lines)


def value(text, name):
    return ngspice_deck.value(text, name, "trim")


root = Path.cwd()

# ngspice lowers the case of a sim_args path, so the model is linked into the run folder
search_model = FOLDER / "trim_search.vvp"
search_model.unlink(missing_ok=True)
search_model.symlink_to(root / "build/logic/trim_search.vvp")
logic = (root / "spice/trim_logic.sp").read_text()
if "$ROOT/build/logic/trim_search.vvp" not in logic:
    sys.exit("trim bench: spice/trim_logic.sp no longer names $ROOT/build/logic/trim_search.vvp")
(FOLDER / "trim_logic.sp").write_text(logic.replace("$ROOT/build/logic/trim_search.vvp", "./trim_search.vvp"))
macro = [line for line in (root / "spice/phoqlna.sp").read_text().split("\n") if not line.startswith(".include")]

header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']

# search at nominal conditions, as a part is trimmed once in production
tran = simulate("tran", header + [
    ".temp 27", ".param vdd=1.2",
    # three times faster than the project's reltol of 1e-4, and the decisions read here are 10 mV apart
    ".option reltol=1e-3",
    # klu solver, a fifth faster on the whole macro
    ".option klu",
    f'.include "{root}/spice/rx.sp"',
    '.include "trim_logic.sp"',
    *macro,
    f'.include "{root}/benches/trim_tran.sp"',
    f'.model trim_tester_model d_cosim simulation="{root}/build/logic/trim_tester.so" delay=10p irreversible=2',
    ".control", "set num_threads=1", "set xtrtol=7",
    # only what is read, in place of 1.2 GB of every node
    "save v(stored) v(fine0) v(fine1) v(fine2) v(rf_out) v(rf_in) v(done) v(xmacro.fine_code0)"
    " v(xmacro.fine_code1) v(xmacro.fine_code2) v(xmacro.xrx.hold_a) v(xmacro.xrx.hold_b) v(xmacro.cmp_clk)"
    " v(xmacro.cmp_out)",
    # trapezoidal steps of a tenth of a period pull the loop 3% low, a 24th 0.6% (a third of a fine step)
    # the code is stored near 1.95 us and read over the next 100 ns
    f"tran {PERIOD / 24} 2.1u 0 {PERIOD / 24}",
    "meas tran stored_at when v(stored)=0.6 rise=1",
    "let window_start = stored_at + 50n",
    "let window_stop = window_start + 40*830e6^-1",
    "meas tran bit0 avg v(fine0) from=$&window_start to=$&window_stop",
    "meas tran bit1 avg v(fine1) from=$&window_start to=$&window_stop",
    "meas tran bit2 avg v(fine2) from=$&window_start to=$&window_stop",
    "let stored_code = (bit0 gt 0.6) + 2*(bit1 gt 0.6) + 4*(bit2 gt 0.6)",
    'echo "stored_code = $&stored_code"',
    "meas tran out_rms rms v(rf_out) from=$&window_start to=$&window_stop",
    "meas tran out_mean avg v(rf_out) from=$&window_start to=$&window_stop",
    "meas tran in_rms rms v(rf_in) from=$&window_start to=$&window_stop",
    "meas tran in_mean avg v(rf_in) from=$&window_start to=$&window_stop",
    "let rx_gain_db = 10*log10((out_rms^2 - out_mean^2)/(in_rms^2 - in_mean^2))",
    'echo "rx_gain_db = $&rx_gain_db"',
    "set wr_singlescale", "set wr_vecnames",
    "wrdata trim_wave.txt v(xmacro.fine_code0) v(xmacro.fine_code1) v(xmacro.fine_code2) v(xmacro.xrx.hold_a)"
    " v(xmacro.xrx.hold_b) v(xmacro.cmp_clk) v(xmacro.cmp_out) v(done) v(stored)",
    ".endc",
])
code = int(value(tran, "stored_code"))
rx_gain = value(tran, "rx_gain_db")

# centre at the corner with the stored code held
ac = simulate("ac", header + [
    f'.include "{root}/spice/rx.sp"',
    ".control", f"set reset_code = {RESET_CODE}", f"set trimmed_code = {code}", ".endc",
    f'.include "{root}/benches/include/rx_fixture.sp"',
    ".param band=1",
    f'.include "{root}/benches/trim_ac.sp"',
])
print(f"trimmed_code = {code}")
print(f"searched_code = {int(value(ac, 'searched_code'))}")
print(f"rx_gain_db = {rx_gain}")
print(f"centre_error_before_pct = {value(ac, f'centre_code{RESET_CODE}')}")
print(f"centre_error_pct = {value(ac, f'centre_code{code}')}")
