#!/usr/bin/env bash
set -u

# every configuration at once, because the drawn core's own run is short and mostly single-threaded
jobs=$1
shift
mkdir -p build
for config in "$@"; do
    name=$(basename "$config" .toml)
    (signoff run "$config" -j "$jobs" > "build/$name.signoff.log" 2>&1; echo $? > "build/$name.signoff.status") &
done
wait

status=0
for config in "$@"; do
    name=$(basename "$config" .toml)
    cat "build/$name.signoff.log"
    code=$(cat "build/$name.signoff.status" 2>/dev/null || echo missing)
    if [ "$code" != 0 ]; then
        echo "signoff run $config ended with status $code"
        status=1
    fi
done
exit $status
