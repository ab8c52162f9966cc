#!/usr/bin/env bash
# Sequencer in Icarus: the reset test, which prints reset_unknowns, and the self-checking bench
# around the ideal real-number model, which prints failures
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

iverilog -g2012 -o "$work/reset_tb.vvp" "$root/rtl/nanoamp_seq.sv" "$root/tests/reset_tb.sv" 2> "$work/iverilog.log" || {
    cat "$work/iverilog.log"
    exit 1
}
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log"
cat "$work/reset_tb.log"

# The bench's timescale, its first file, covers the sequencer and the model.
iverilog -g2012 -o "$work/logic_bench.vvp" "$root/benches/logic_bench.sv" "$root/rtl/nanoamp_seq.sv" \
    "$root/model/nanoamp_analog.sv" 2> "$work/logic_iverilog.log" || {
    cat "$work/logic_iverilog.log"
    exit 1
}
vvp -n "$work/logic_bench.vvp" +ideal > "$work/logic_bench.log"
cat "$work/logic_bench.log"

# a run that ended before its count is a failed run
grep -q '^reset_unknowns = [0-9]*$' "$work/reset_tb.log"
grep -q '^failures = [0-9]*$' "$work/logic_bench.log"
