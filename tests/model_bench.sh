#!/usr/bin/env bash
# benches/model.sh against stored ngspice logs
set -uo pipefail
cd "$(dirname "$0")/.."
cases=tests/cases/model
work=build/tests/model
failures=0

# the model bench's binary, which benches/model.sh runs
if ! make --no-print-directory -s model-sim; then
    echo "the model bench could not be built"
    exit 1
fi

# run_case NAME LOG STATUS NO_TABLES EXPECTED_EXIT EXPECTED_BLOCK_FIGURES
# A run that exits 0 must also print each of the model's four figures once.
# It leaves the count of test and threshold lines that the bench showed in shown.
run_case() {
    local name=$1 log=$2 status=$3 no_tables=$4 expected_exit=$5 expected=$6
    rm -rf "$work/$name"
    mkdir -p "$work/$name"
    local output exit_code
    output=$(SIGNOFF_DIR="$work/$name" SIGNOFF_HEADER="$cases/netlist.spice" \
        SIGNOFF_NETLIST="$cases/netlist.spice" MODEL_NGSPICE="$cases/fake_ngspice.sh" \
        FAKE_LOG="$cases/$log" FAKE_STATUS=$status FAKE_NO_TABLES=$no_tables \
        benches/model.sh 2>&1)
    exit_code=$?
    shown=$(printf '%s\n' "$output" | grep -c -E '^(test cycle|threshold after) ' || true)
    local figures model_figures=4 name_
    figures=$(printf '%s\n' "$output" | grep -E '^(held_error_worst_na|threshold_worst_na|reference_na) = ' || true)
    if [ "$expected_exit" -eq 0 ]; then
        for name_ in sndr_db dnl_lsb inl_lsb missing_codes; do
            if [ "$(printf '%s\n' "$output" | grep -c -E "^$name_ = -?[0-9]+(\.[0-9]+)?$")" -eq 1 ]; then
                model_figures=$((model_figures - 1))
            fi
        done
    else
        model_figures=$(printf '%s\n' "$output" | grep -c -E '^(sndr_db|dnl_lsb|inl_lsb|missing_codes) = ' || true)
    fi
    if [ "$exit_code" -ne "$expected_exit" ] || [ "$figures" != "$expected" ] || [ "$model_figures" -ne 0 ]; then
        echo "FAIL $name: exit $exit_code, figures:"
        printf '%s\n' "$figures"
        failures=$((failures + 1))
    else
        echo "pass $name"
    fi
}

held="held_error_worst_na = 0.3587"
threshold="threshold_worst_na = 0.82"
reference="reference_na = 514.803"

# a complete run passes with its three figures
run_case complete complete.log 0 "" 0 "$held
$threshold
$reference"
if [ "$shown" -ne 12 ]; then
    echo "FAIL complete: $shown test and threshold lines shown, expected 12"
    failures=$((failures + 1))
fi
run_case exponent exponent.log 0 "" 0 "$held
threshold_worst_na = 8.2e-1
$reference"

# A run that misses a figure, its marker or a table fails, and still shows every figure that
# came out whole.
run_case unfinished unfinished.log 0 "" 1 "$held
$threshold
$reference"
run_case garbled garbled.log 0 "" 1 "$threshold
$reference"
run_case twice twice.log 0 "" 1 "$held
$reference"
run_case no_reference no_reference.log 0 "" 1 "$held
$threshold"
run_case comparator_failed comparator_failed.log 0 "" 1 "held_error_worst_na = 0.808
reference_na = 514.349"
run_case no_tables complete.log 0 1 1 "$held
$threshold
$reference"

# a comparator table that lacks a pair of decisions stops the model
FAKE_THREE_THRESHOLDS=1 run_case three_thresholds complete.log 0 "" 1 "$held
$threshold
$reference"

# an ngspice error shows nothing
run_case error error.log 0 "" 1 ""
run_case ngspice_failed complete.log 1 "" 1 ""

# a model binary that is missing, or that was built from other sources, stops the bench at once
MODEL_SIM="$work/none/model_bench" run_case no_model complete.log 0 "" 1 ""
rm -rf "$work/stale_build"
mkdir -p "$work/stale_build"
cp build/model/model_bench "$work/stale_build/"
printf '%s  model/nanoamp_analog.sv\n' "$(echo other | sha256sum | cut -d ' ' -f 1)" \
    > "$work/stale_build/sources.sha256"
MODEL_SIM="$work/stale_build/model_bench" run_case stale_model complete.log 0 "" 1 ""

echo "$failures model bench cases failed"
[ "$failures" -eq 0 ]
