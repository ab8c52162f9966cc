#!/usr/bin/env bash
# Block runs for the real-number model at one corner and mismatch draw
set -euo pipefail
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
ngspice=${MODEL_NGSPICE:-ngspice}

python3 benches/model_deck.py > "$work/model_deck.sp"

status=0
TIMEFORMAT="ngspice used %U s of CPU"
{ time "$ngspice" -b "$work/model_deck.sp" > "$work/model.log" 2>&1 || status=$?; } 2> "$work/model_cpu.txt"
cat "$work/model_cpu.txt"
if [ "$status" -ne 0 ]; then
    echo "ngspice exited with $status, see $work/model.log"
    exit 1
fi
if grep -q -i -E '^error|timestep too small|analysis not completed|simulation\(s\) aborted' "$work/model.log"; then
    echo "ngspice reported an error, see $work/model.log"
    exit 1
fi

# A figure goes out when the log holds exactly one number for it, so that a run whose comparator
# fails still shows its cells and reference. The bench passes only with every figure and table,
# and with the marker that ends a complete run, because ngspice can exit 0 after a failed analysis.
number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
failed=0
for name in held_error_worst_na threshold_worst_na reference_na; do
    line=$(grep -E "^$name = " "$work/model.log" || true)
    count=$(grep -c -E "^$name = " "$work/model.log" || true)
    if [ "$count" -eq 1 ] && printf '%s\n' "$line" | grep -q -x -E "$name = $number"; then
        printf '%s\n' "$line"
    else
        echo "no single number for $name in $work/model.log"
        failed=1
    fi
done
if ! grep -q '^model measures complete$' "$work/model.log"; then
    grep '^check: ' "$work/model.log" || true
    echo "the model measures did not all run, see $work/model.log"
    failed=1
fi
for table in model_cells.csv model_comparator.csv model_reference.csv; do
    if [ ! -s "$work/$table" ]; then
        echo "$table was not written"
        failed=1
    fi
done
exit $failed
