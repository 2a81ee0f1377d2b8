#!/usr/bin/env bash
set -euo pipefail

folder=${1:?usage: flow/run.sh WORK_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$folder"
work=$(cd "$folder" && pwd)

# every run starts from synthesis
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# the flow leaves files in its working folder, so it runs in the work folder, not in the installed flow
cd "$work"
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

orfs finish

# the deck's density rules are whole-chip and 800 um window rules, which a block without fill
# cannot meet, so they are switched off here and left to the finished chip; one thread
orfs drc KLAYOUT_CMD="klayout -rd densityRules=false -rd threads=1"

# the stock lvs target fails as installed and is not run
