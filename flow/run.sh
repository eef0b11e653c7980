#!/bin/sh
# comtaf_logic through the ORFS flow on sky130hd, then timed one corner at a time
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
sta=$run/sta
rm -rf "$work" "$sta"
mkdir -p "$work" "$sta"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > "$run/flow.log" 2>&1; then
    tail -40 "$run/flow.log" >&2
    fail "the flow failed, see $run/flow.log"
fi

results=$work/results/sky130hd/comtaf_logic/base
logs=$work/logs/sky130hd/comtaf_logic/base
[ -f "$results/6_final.odb" ] || fail "no 6_final.odb in $results"

# The detailed router's count after its last iteration
violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9][0-9]*\).*/\1/p' \
    "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"

# Timing, extraction and power, one Liberty loaded at a time
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
for entry in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min typical:tt_025C_1v80:nom; do
    corner=${entry%%:*}
    rest=${entry#*:}
    if ! CORNER=$corner STA_DIR=$sta FINAL_ODB=$results/6_final.odb SDC=$root/flow/comtaf_logic.sdc \
            CORNER_LIB=$lib/sky130_fd_sc_hd__${rest%%:*}.lib RCX_RULES=$rules.${rest#*:}.calibre \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
            > "$sta/$corner.log" 2>&1; then
        tail -20 "$sta/$corner.log" >&2
        fail "timing at $corner failed, see $sta/$corner.log"
    fi
    [ -f "$sta/$corner.figures" ] || fail "timing at $corner wrote no figures"
done

# Figures: every one must be present and numeric
cat "$sta/slow.figures" "$sta/fast.figures" "$sta/typical.figures" > "$sta/figures"
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns \
        setup_slack_typical_ns hold_slack_typical_ns power_uw cell_count cell_area_um2; do
    grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$sta/figures" || fail "no figure $name in $sta/figures"
done

echo "route_violations = $violations"
awk '
    / = / { value[$1] = $3 }
    END {
        setup = value["setup_slack_slow_ns"] < value["setup_slack_fast_ns"] ? "setup_slack_slow_ns" : "setup_slack_fast_ns"
        hold = value["hold_slack_slow_ns"] < value["hold_slack_fast_ns"] ? "hold_slack_slow_ns" : "hold_slack_fast_ns"
        print "setup_slack_ns = " value[setup]
        print "hold_slack_ns = " value[hold]
    }' "$sta/figures"
cat "$sta/figures"
