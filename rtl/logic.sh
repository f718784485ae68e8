#!/bin/sh
# =============================================================================
# logic.sh - column sequencer benches in Icarus
# =============================================================================

set -eu

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# one figure from one run, which must be printed exactly once
figure() {
    count=$(grep -c "^$2 = [0-9][0-9]*\$" "$1" || true)
    if [ "$count" != 1 ]; then
        echo "error: $1 printed '$2' $count times" >&2
        exit 1
    fi
    sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1"
}

# bench name, log name, parameters
run() {
    iverilog -g2012 -Wall -o "$out/$2.vvp" $3 rtl/colseq.sv "rtl/$1.sv"
    vvp -n "$out/$2.vvp" > "$out/$2.log" 2>&1 || {
        cat "$out/$2.log" >&2
        echo "error: $2 did not finish" >&2
        exit 1
    }
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# The short run uses unequal frame counts, so a swapped parameter shows.
run colseq_tb       sequence       ""
run colseq_tb       sequence_short "-Pcolseq_tb.SLOTS=9 -Pcolseq_tb.SETTLE_FRAMES=3 -Pcolseq_tb.REQUEST_FRAMES=2 -Pcolseq_tb.SHORT_LEAD=2"
run colseq_reset_tb reset          ""

grep -h "^FAIL\|^UNKNOWN" "$out"/*.log | head -40 >&2 || true

failures=$(( $(figure "$out/sequence.log" failures) + $(figure "$out/sequence_short.log" failures) ))
unknown=$(figure "$out/reset.log" unknown_outputs)

echo "failures = $failures"
echo "unknown_outputs = $unknown"

# CPU time of the tools this script started, written to a file first
# because times in a pipeline reports only its own subshell
times > "$out/times.txt"
awk 'function seconds(t) { sub(/s$/, "", t); split(t, part, "m"); return part[1] * 60 + part[2] }
     NR == 2 { printf "cpu_s = %.3f\n", seconds($1) + seconds($2) }' "$out/times.txt"
