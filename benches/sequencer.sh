#!/usr/bin/env bash
# Sequencer testbench at three clock duty cycles and reset test in Icarus, built and run in the bench's own folder
set -euo pipefail

root=$(pwd)
folder=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$folder"
cd "$folder"
sources=("$root/rtl/segment_sequencer.sv" "$root/rtl/period_counter.sv" "$root/rtl/sequencer.sv")

iverilog -g2012 -Wall -o sequencer_tb.vvp "${sources[@]}" "$root/benches/sequencer_tb.sv"
iverilog -g2012 -Wall -o sequencer_reset_tb.vvp "${sources[@]}" "$root/benches/sequencer_reset_tb.sv"

# clock high for 50, 45 and 55 ns of its 100 ns
for high in 50 45 55; do
    vvp -n sequencer_tb.vvp +clock_high=$high > sequencer_tb_$high.log
done
vvp -n sequencer_reset_tb.vvp > sequencer_reset_tb.log

# The logs go to stderr without their figure lines, so that each figure is printed once, below.
grep -hvE '^(checks|failures|unknown_outputs) = ' sequencer_tb_*.log sequencer_reset_tb.log >&2 || true

# Every log must end with its figure lines. A testbench that stops early (a fatal error, no checks)
# leaves none, and the bench then fails.
checks=0
failures=0
for high in 50 45 55; do
    log=sequencer_tb_$high.log
    count=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log")
    failed=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
    if [[ ! $count =~ ^[0-9]+$ || ! $failed =~ ^[0-9]+$ ]]; then
        echo "no checks and failures in $log" >&2
        exit 1
    fi
    echo "clock high for $high ns: $count checks, $failed failures" >&2
    checks=$((checks + count))
    failures=$((failures + failed))
done

echo "checks = $checks"
echo "failures = $failures"
grep -E '^unknown_outputs = [0-9]+$' sequencer_reset_tb.log
