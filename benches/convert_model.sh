#!/usr/bin/env bash
# Model codes for convert's inputs at the same corner, from the model bench's block runs, against
# the transistor codes that convert printed; prints model_diff_lsb
set -uo pipefail
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$run/model
mkdir -p "$work"

# A post that exits non-zero voids the deck's own figures, the codes among them, so a model that
# cannot run leaves model_diff_lsb unprinted, and model_agreement unmeasured, instead.
stop() {
    echo "model_diff_lsb not measured: $1"
    exit 0
}

results=$(grep -E '^input [0-9.]+ nA code [01]{8} \([0-9]+\) ideal [0-9]+$' "$run/run.log" || true)
if [ "$(printf '%s\n' "$results" | grep -c .)" -ne 4 ]; then
    stop "convert printed $(printf '%s\n' "$results" | grep -c .) codes, not four"
fi
printf '%s\n' "$results" | awk '{print $2}' > "$work/levels.txt"

# A deck bench's run gets its header inline, ahead of the cells, so the block runs take theirs
# from there when no header file was written.
header=${SIGNOFF_HEADER:-}
if [ -z "$header" ] || [ ! -s "$header" ]; then
    header=$work/header.spice
    awk '/^\.include cells\.spice$/ {found = 1; exit} {print} END {exit !found}' \
        "$run/run.sp" > "$header" || stop "no header found in $run/run.sp"
fi

if ! SIGNOFF_DIR=$work SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$run/cells.spice \
        benches/model.sh "$work/levels.txt" > "$work/model.out" 2>&1; then
    tail -n 5 "$work/model.out"
    stop "the model's block runs or the model failed, see $work/model.out"
fi

# model against transistors, input by input
printf '%s\n' "$results" | sed -E 's/^input ([0-9.]+) nA code [01]{8} \(([0-9]+)\) ideal [0-9]+$/\1 \2/' \
    | paste -d ' ' - "$work/levels_codes.txt" > "$work/agreement.txt"
awk '
    NF != 3 { bad = 1 }
    {
        difference = $3 - $2
        if (difference < 0) difference = -difference
        if (difference > worst) worst = difference
        printf "model input %s nA code %d, transistors %d\n", $1, $3, $2
        rows++
    }
    END {
        if (bad || rows != 4) {
            print "model_diff_lsb not measured: the model codes do not pair with the transistor codes"
            exit 0
        }
        printf "model_diff_lsb = %d\n", worst
    }' "$work/agreement.txt"
