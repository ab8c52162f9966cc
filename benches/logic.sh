#!/usr/bin/env bash
# Sequencer reset test in Icarus; prints reset_unknowns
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

# a run that ended before its count is a failed run
grep -q '^reset_unknowns = [0-9]*$' "$work/reset_tb.log"
