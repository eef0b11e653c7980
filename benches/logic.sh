#!/bin/sh
# Logic bench figures: the Verilator self-checking bench and the Icarus reset test
set -u
cd "$(dirname "$0")/.."
bench=$(make -s logic-bench 2>&1)
reset=$(make -s logic-reset 2>&1)
failures=$(printf '%s\n' "$bench" | sed -n 's/^logic_bench_failures = \([0-9]*\)$/\1/p')
unknown=$(printf '%s\n' "$reset" | sed -n 's/^logic_reset_unknown_bits = \([0-9]*\)$/\1/p')
if [ -z "$failures" ] || [ -z "$unknown" ]; then
    printf '%s\n%s\n' "$bench" "$reset" | tail -40
    echo "logic: a bench printed no figure" >&2
    exit 1
fi
echo "failures = $failures"
echo "unknown_outputs = $unknown"
