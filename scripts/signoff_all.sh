#!/usr/bin/env bash
set -u

# every configuration at once. The first one, the models run whose trim transients set the length of
# CI, keeps the normal priority, and the drawn blocks' own runs take the cores that it leaves idle.
jobs=$1
shift
mkdir -p build
priority=0
for config in "$@"; do
    name=$(basename "$config" .toml)
    (nice -n "$priority" signoff run "$config" -j "$jobs" > "build/$name.signoff.log" 2>&1
     echo $? > "build/$name.signoff.status") &
    priority=10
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
