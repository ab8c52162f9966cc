#!/usr/bin/env bash
# Block runs for the real-number model at one corner and mismatch draw, then the model itself on
# the sine and the ramp, or without noise on the levels of the file given as the argument
set -euo pipefail
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
levels=${1:-}
ngspice=${MODEL_NGSPICE:-ngspice}
root=$(pwd)

# the model bench from make model-sim
# A binary built from other sources would run another model, so the sources' checksums must match.
model_sim=${MODEL_SIM:-$root/build/model/model_bench}
sums=$(dirname "$model_sim")/sources.sha256
if [ ! -x "$model_sim" ] || [ ! -s "$sums" ]; then
    echo "$model_sim is missing, run make model-sim"
    exit 1
fi
if ! sha256sum --status -c "$sums" 2> /dev/null; then
    echo "$model_sim was built from other sources than the working tree's, run make model-sim"
    exit 1
fi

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
grep -E '^(test cycle|threshold after) ' "$work/model.log" || true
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
if [ "$failed" -ne 0 ]; then
    echo "the real-number model needs every block figure, so it was not run"
    exit 1
fi

# .noise estimates of one cell on the same models and draw
# KLU breaks .noise, so these decks solve with Sparse.
for deck in noise_sample noise_transfer; do
    {
        echo "$deck: .noise estimate for the real-number model"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        grep -q -i '^\.subckt si_cell ' "$SIGNOFF_NETLIST" || echo ".include $root/cells/si_cell.spice"
        echo ".option sparse"
        sed -e 1d -e '/^\.include cells\/si_cell\.spice$/d' "benches/$deck.sp"
    } > "$work/$deck.sp"
    if ! "$ngspice" -b "$work/$deck.sp" > "$work/$deck.log" 2>&1 || \
            grep -q -i -E '^error|analysis not completed|simulation\(s\) aborted' "$work/$deck.log"; then
        echo "the .noise run $deck failed, see $work/$deck.log"
        exit 1
    fi
done

python3 model/parameters.py "$work/model_cells.csv" "$work/model_comparator.csv" \
    "$work/model_reference.csv" "$work/noise_sample.log" "$work/noise_transfer.log" \
    > "$work/model_parameters.txt"
awk '/_noise /{printf "%s %s nA rms, ", $1, $2} END{print "from .noise, an estimate"}' "$work/model_parameters.txt"

# the model around the sequencer's RTL
# run_model RECORD ARGUMENTS...
run_model() {
    local record=$1
    shift
    "$model_sim" +record=$record +codes="$work/${record}_codes.txt" \
        +parameters="$work/model_parameters.txt" "$@" > "$work/${record}_model.log" 2>&1 || {
        tail -n 5 "$work/${record}_model.log"
        exit 1
    }
    if grep -q -E '%(Fatal|Error)' "$work/${record}_model.log"; then
        tail -n 5 "$work/${record}_model.log"
        exit 1
    fi
}

if [ -n "$levels" ]; then
    run_model levels +levels="$levels" +noiseless
    exit 0
fi

seed=${SIGNOFF_SEED:-1}
run_model sine +seed=$((seed * 2))
run_model ramp +seed=$((seed * 2 + 1))
echo "The SNDR rests on the cells' noise from .noise, an estimate, since ngspice has no periodic noise analysis"
python3 model/measure.py sine "$work/sine_codes.txt"
python3 model/measure.py ramp "$work/ramp_codes.txt"
