#!/bin/sh
# =============================================================================
# run.sh - column sequencer through the stock OpenROAD flow
# =============================================================================

set -eu

root=$(pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/colseq/base
reports=$work/reports/ihp-sg13g2/colseq/base
cores=${NUM_CORES:-2}
started=$(date +%s)

fail() {
    echo "error: $*" >&2
    exit 1
}

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
# Every run starts empty, so a changed RTL or SDC always counts.
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" route > "$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
}
[ -f "$results/5_route.odb" ] || fail "no routed database"
[ -f "$reports/5_route_drc.rpt" ] || fail "no routing DRC report"

# ---------------------------------------------------------------------------
# Timing and checks, one corner at a time
# ---------------------------------------------------------------------------
for corner in slow fast; do
    COLSEQ_RESULTS=$results COLSEQ_CORNER=$corner COLSEQ_WORK=$work \
    COLSEQ_SDC=$root/flow/constraint.sdc PLATFORM_DIR=$platform \
    RCX_RULES=$platform/rcx_patterns.rules \
    SLOW_LIB_FILES=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    FAST_LIB_FILES=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
        openroad -no_init -no_splash -exit "$root/flow/report.tcl" \
        > "$work/report_$corner.log" 2>&1 || {
        tail -20 "$work/report_$corner.log" >&2
        fail "the $corner report stopped"
    }
done

# one number under one name in one log
value() {
    found=$(grep -E "^$2 = -?[0-9]+(\.[0-9]+)?\$" "$1" | sed 's/.* = //')
    [ "$(echo "$found" | grep -c .)" = 1 ] || fail "$1 has no single '$2'"
    echo "$found"
}

setup=
hold=
violations=0
for corner in slow fast; do
    log=$work/report_$corner.log
    slack=$(value "$log" setup_slack_ns)
    echo "$corner setup_slack $slack"
    setup=$(echo "$slack ${setup:-$slack}" | awk '{print ($1 < $2) ? $1 : $2}')
    slack=$(value "$log" hold_slack_ns)
    echo "$corner hold_slack $slack"
    hold=$(echo "$slack ${hold:-$slack}" | awk '{print ($1 < $2) ? $1 : $2}')
    for name in constraint_warnings slew_violations capacitance_violations fanout_violations; do
        count=$(value "$log" $name)
        echo "$corner $name $count"
        violations=$((violations + count))
    done
done

# antennas are geometry, the same at both corners
antenna=$(value "$work/report_slow.log" antenna_violations)
value "$work/report_fast.log" antenna_violations > /dev/null
echo "antenna_violations $antenna"
violations=$((violations + antenna))

# the report lists one marker a violation, each opened by its type
routing=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
echo "routing_violations $routing"
violations=$((violations + routing))

echo "flow_time_s = $(( $(date +%s) - started ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"

# CPU time of the tools this script started, written to a file first
# because times in a pipeline reports only its own subshell
times > "$work/times.txt"
awk 'function seconds(t) { sub(/s$/, "", t); split(t, part, "m"); return part[1] * 60 + part[2] }
     NR == 2 { printf "cpu_s = %.3f\n", seconds($1) + seconds($2) }' "$work/times.txt"
