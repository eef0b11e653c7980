#!/bin/sh
# Logic bench figures: the Verilator self-checking bench and the Icarus reset test
set -u
cd "$(dirname "$0")/.."

bench=$(make -s logic-bench-run 2>&1)
bench_status=$?
reset=$(make -s logic-reset-run 2>&1)
reset_status=$?

failures=$(printf '%s\n' "$bench" | sed -n 's/^logic_bench_failures = \([0-9]*\)$/\1/p')
misses=$(printf '%s\n' "$bench" | sed -n 's/^logic_bench_listed_misses = \([0-9]*\)$/\1/p')
silent=$(printf '%s\n' "$bench" | sed -n 's/^logic_bench_silent_runs = \([0-9]*\)$/\1/p')
unknown=$(printf '%s\n' "$reset" | sed -n 's/^logic_reset_unknown_bits = \([0-9]*\)$/\1/p')

# Figures, then the listed misses
[ -n "$failures" ] && echo "failures = $failures"
[ -n "$unknown" ] && echo "unknown_outputs = $unknown"
[ -n "$misses" ] && echo "listed_misses = $misses"
[ -n "$silent" ] && echo "silent_runs = $silent"
printf '%s\n' "$bench" | grep -E '^UPSETS ' | sed 's/^UPSETS /# /'
printf '%s\n' "$bench" | grep -E '^SWEEP ' | sed 's/^SWEEP /# listed /'
printf '%s\n' "$bench" | grep -E '^MISS ' | sed 's/^MISS /# listed miss /'

problem=""
[ "$bench_status" -ne 0 ] && problem="$problem; make logic-bench-run exited with $bench_status"
[ "$reset_status" -ne 0 ] && problem="$problem; make logic-reset-run exited with $reset_status"
[ -z "$failures" ] && problem="$problem; the bench printed no failure count"
[ -z "$misses" ] && problem="$problem; the bench printed no listed-miss count"
[ -z "$silent" ] && problem="$problem; the bench printed no count of silent runs"
[ -z "$unknown" ] && problem="$problem; the reset test printed no unknown-bit count"
if [ -n "$problem" ]; then
    echo "logic: ${problem#; }" >&2
    printf '%s\n' "$bench" | tail -30 >&2
    printf '%s\n' "$reset" | tail -15 >&2
    exit 1
fi
