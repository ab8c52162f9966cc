#!/usr/bin/env bash
# Model codes for a transfer deck's inputs at the same corner, from the model bench's block runs,
# beside the transistor codes; prints transfer_model_diff_lsb
set -uo pipefail
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$run/model
mkdir -p "$work"

# A post that exits non-zero voids the deck's own codes, so a model that cannot run leaves
# transfer_model_diff_lsb unprinted and says why.
stop() {
    echo "transfer_model_diff_lsb not measured: $1"
    exit 0
}

# transistor codes
# The deck prints a line for every input even when a valid pulse or a bit is missing, and only
# transfer_error_lsb tells that all of them were read.
number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
results=$(grep -E "^input $number nA code [0-9]+ ideal -?[0-9]+ error -?[0-9]+\$" "$run/run.log" || true)
count=$(printf '%s\n' "$results" | grep -c .)
inputs=$(grep -i -E '^\.param .*\binput[0-9]+ *=' "$run/run.sp" | grep -o -i -E '\binput[0-9]+ *=' | sort -u | wc -l)
if ! grep -q -E "^transfer_error_lsb = $number\$" "$run/run.log"; then
    stop "the deck printed no transfer_error_lsb, so a valid pulse or a code bit was not read"
fi
if [ "$inputs" -eq 0 ] || [ "$count" -ne "$inputs" ]; then
    stop "the deck printed $count codes for $inputs inputs"
fi
printf '%s\n' "$results" | awk '{print $2}' > "$work/levels.txt"

# A deck bench's run gets its header inline, ahead of the cells, so the block runs take theirs
# from there.
header=${SIGNOFF_HEADER:-}
if [ -z "$header" ] || [ ! -s "$header" ]; then
    header=$work/header.spice
    awk '/^\.include cells\.spice$/ {found = 1; exit} {print} END {exit !found}' \
        "$run/run.sp" > "$header" || stop "no header found in $run/run.sp"
fi

rm -f "$work/levels_codes.txt"
if ! SIGNOFF_DIR=$work SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$run/cells.spice \
        benches/model.sh "$work/levels.txt" > "$work/model.out" 2>&1; then
    stop "the model's block runs or the model failed ($(tail -n 1 "$work/model.out")), see $work/model.out"
fi

# model against transistors, input by input
if [ "$(grep -c -x -E '[0-9]+' "$work/levels_codes.txt" 2> /dev/null)" != "$count" ]; then
    stop "the model's codes in $work/levels_codes.txt do not pair with the deck's $count inputs"
fi
printf '%s\n' "$results" | awk '{print $2, $5, $7}' | paste -d ' ' - "$work/levels_codes.txt" \
    > "$work/agreement.txt"
awk '
    {
        difference = $4 - $2
        if (difference < 0) difference = -difference
        if (difference > worst) worst = difference
        printf "model input %s nA code %d, transistors %d, ideal %d\n", $1, $4, $2, $3
    }
    END { printf "transfer_model_diff_lsb = %d\n", worst }' "$work/agreement.txt"
