#!/usr/bin/env bash
# Comparator threshold after each pair of decisions, searched with a bench current into bus_sum
set -euo pipefail
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
ngspice=${THRESHOLD_NGSPICE:-ngspice}

python3 benches/threshold_search.py > "$work/threshold_search.sp"

status=0
TIMEFORMAT="ngspice used %U s of CPU in %R s"
{ time "$ngspice" -b "$work/threshold_search.sp" > "$work/threshold_search.log" 2>&1 || status=$?; } \
    2> "$work/threshold_cpu.txt"
cat "$work/threshold_cpu.txt"
if [ "$status" -ne 0 ]; then
    echo "ngspice exited with $status, see $work/threshold_search.log"
    exit 1
fi
if grep -q -i -E '^error|timestep too small|analysis not completed|simulation\(s\) aborted' \
        "$work/threshold_search.log"; then
    echo "ngspice reported an error, see $work/threshold_search.log"
    exit 1
fi

grep -E '^(step |check: |bus_sum parked|history )' "$work/threshold_search.log" || true
grep -E '^threshold_[01]{2}_na = ' "$work/threshold_search.log" || true

# ngspice can exit 0 after a failed analysis, so only the closing marker counts as a finished search.
if ! grep -q '^threshold search complete$' "$work/threshold_search.log" || \
        [ "$(grep -c -E '^[01]{2},' "$work/thresholds.csv" 2> /dev/null || true)" -ne 4 ]; then
    echo "the threshold search did not bracket every history, see $work/threshold_search.log"
    exit 1
fi
