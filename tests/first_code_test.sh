#!/usr/bin/env bash
# wake and ramp's first-good-code reader on made-up valid and code waveforms
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/tests
failed=0

run_case() {
    ngspice -b "tests/cases/$1.sp" > "build/tests/$1.log" 2>&1
}

# a glitch before t_start, a code 3 LSB off, then 171 at 100 us
run_case first_code_second_pulse
if ! grep -q -x 'wake_us = 80.005' build/tests/first_code_second_pulse.log ||
   ! grep -q -x 'first_code_found = 1' build/tests/first_code_second_pulse.log; then
    echo "first_code_second_pulse: expected wake_us = 80.005 and first_code_found = 1"
    failed=1
fi

# no good code at all
run_case first_code_none
if grep -q '^wake_us' build/tests/first_code_none.log ||
   ! grep -q -x 'first_code_found = 0' build/tests/first_code_none.log; then
    echo "first_code_none: expected no wake_us and first_code_found = 0"
    failed=1
fi

if [ "$failed" -ne 0 ]; then
    exit 1
fi
echo "first code reader: 2 cases passed"
