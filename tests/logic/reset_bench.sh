#!/usr/bin/env bash
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic/tests}
mkdir -p "$out"

iverilog -g2012 -o "$out/reset.vvp" rtl/trim_search.sv tests/logic/tb_trim_reset.sv
vvp -n "$out/reset.vvp" > "$out/reset.log"

# a test that stops early has judged nothing
summary=$(grep -E '^END [0-9]+ passed, [0-9]+ failed$' "$out/reset.log") || {
    echo "reset test did not finish, see $out/reset.log" >&2
    exit 1
}
grep '^FAIL' "$out/reset.log" || true
failed=$(echo "$summary" | awk '{print $4}')
echo "unknown_outputs = $failed"
