#!/usr/bin/env bash
# Search testbench and reset test in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/sar_tb}}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Compile and run one bench, then print its figure
# The bench's own lines stay in its log. Failure lines are repeated as progress,
# and a figure missing or printed twice stops the script.
run_bench() {
    local top=$1 bench=$2 figure=$3
    local log="$out/$top.log"

    echo "sar_tb: compiling $bench"
    if ! iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" \
            "$root/rtl/amp_cal.sv" "$root/$bench" >"$out/$top.compile.log" 2>&1; then
        cat "$out/$top.compile.log" >&2
        echo "sar_tb: compiling $bench failed" >&2
        exit 1
    fi

    echo "sar_tb: running $top"
    if ! (cd "$out" && vvp -n "$out/$top.vvp") >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "sar_tb: $top failed in vvp, see $log" >&2
        exit 1
    fi

    grep -E '^(FAIL|UNKNOWN) ' "$log" | sed 's/^/sar_tb: /' || true

    local lines
    lines=$(grep -cE "^$figure = [0-9]+\$" "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "sar_tb: $top printed $figure $lines times, expected once, see $log" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+\$" "$log"
}

run_bench sar_tb benches/sar_tb.sv failures
run_bench sar_reset benches/sar_reset.sv unknown_outputs
