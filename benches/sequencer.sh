#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus, built and run in the bench's own folder
set -euo pipefail

root=$(pwd)
folder=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$folder"
cd "$folder"
sources=("$root/rtl/segment_sequencer.sv" "$root/rtl/period_counter.sv" "$root/rtl/sequencer.sv")

iverilog -g2012 -Wall -o sequencer_tb.vvp "${sources[@]}" "$root/benches/sequencer_tb.sv"
iverilog -g2012 -Wall -o sequencer_reset_tb.vvp "${sources[@]}" "$root/benches/sequencer_reset_tb.sv"

# Both must end with their figure line. A testbench that stops early (a fatal error, no checks)
# leaves none, and the bench then fails.
vvp -n sequencer_tb.vvp > sequencer_tb.log
vvp -n sequencer_reset_tb.vvp > sequencer_reset_tb.log
cat sequencer_tb.log sequencer_reset_tb.log >&2

grep -E '^(checks|failures) = [0-9]+$' sequencer_tb.log
grep -qE '^failures = [0-9]+$' sequencer_tb.log
grep -E '^unknown_outputs = [0-9]+$' sequencer_reset_tb.log
