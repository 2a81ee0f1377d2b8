#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
out=build/logic/tests
mkdir -p "$out"

passed=0
failed=0

pass() {
    echo "PASS $1"
    passed=$((passed + 1))
}

fail() {
    echo "FAIL $1"
    failed=$((failed + 1))
}

# tools
for tool in iverilog vvp yosys; do
    if ! command -v "$tool" > /dev/null; then
        fail "tool $tool is missing"
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    fail "PDK_ROOT does not hold ihp-sg13g2"
    echo "$passed passed, $failed failed"
    exit 1
fi
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
kit_models="$cells/sg13g2_udp.v $cells/sg13g2_stdcell.v"

# synthesis
if yosys -q -l "$out/synth_search.log" -c tests/logic/synth_search.tcl > /dev/null 2>&1 \
    && [ -s build/logic/trim_search_gates.v ]; then
    pass "synth: trim_search maps to sg13g2 cells with no latch"
else
    fail "synth: trim_search (see $out/synth_search.log)"
fi
if yosys -q -l "$out/synth_decode.log" -c scripts/synth_decode.tcl > /dev/null 2>&1 \
    && [ -s build/decode/bank_decode.v ] && [ -s build/decode/bank_decode.spice ]; then
    pass "synth: bank_decode maps to sg13g2 cells"
else
    fail "synth: bank_decode (see $out/synth_decode.log)"
fi

# one bench: name, defines, sources
run_bench() {
    local name=$1 defines=$2
    shift 2
    local log=$out/$name.log
    # shellcheck disable=SC2086
    if ! iverilog -g2012 $defines -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        fail "$name: compile (see $out/$name.compile.log)"
        return
    fi
    vvp -n "$out/$name.vvp" > "$log" 2>&1
    local status=$?
    while read -r verdict rest; do
        if [ "$verdict" = PASS ]; then
            pass "$name: $rest"
        else
            fail "$name: $rest"
        fi
    done < <(grep -E '^(PASS|FAIL) ' "$log")
    if [ $status -ne 0 ] || ! grep -q '^END ' "$log"; then
        fail "$name: bench did not finish (see $log)"
    fi
}

tests=tests/logic
run_bench search_rtl "" rtl/trim_search.sv $tests/comparator_model.sv $tests/tb_trim_search.sv
run_bench reset_rtl "" rtl/trim_search.sv $tests/tb_trim_reset.sv
run_bench decode_rtl "" rtl/bank_decode.sv $tests/tb_bank_decode.sv
run_bench tester_rtl "" benches/trim_tester.sv rtl/trim_search.sv $tests/comparator_model.sv \
    $tests/tb_trim_tester.sv
if [ -s build/logic/trim_search_gates.v ]; then
    # shellcheck disable=SC2086
    run_bench search_gates -DGATES $kit_models build/logic/trim_search_gates.v \
        $tests/comparator_model.sv $tests/tb_trim_search.sv
    # shellcheck disable=SC2086
    run_bench reset_gates -DGATES $kit_models build/logic/trim_search_gates.v $tests/tb_trim_reset.sv
else
    fail "search_gates: no gate netlist"
    fail "reset_gates: no gate netlist"
fi
if [ -s build/decode/bank_decode.v ]; then
    # shellcheck disable=SC2086
    run_bench decode_gates -DGATES $kit_models build/decode/bank_decode.v $tests/tb_bank_decode.sv
else
    fail "decode_gates: no gate netlist"
fi

echo "$passed passed, $failed failed"
[ $failed -eq 0 ] && [ $passed -gt 0 ]
