#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, timed at the slow and fast corners
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
flow_make=(make -C "$flow_home" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work/orfs" NUM_CORES=2)

mkdir -p "$work"
rm -rf "$work/orfs"

# stock flow
status=0
TIMEFORMAT="flow took %R s of wall time and %U s user, %S s system CPU"
{ time "${flow_make[@]}" finish > "$work/flow.log" 2>&1 || status=$?; } 2> "$work/flow_time.txt"
cat "$work/flow_time.txt"
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log"
    echo "the flow stopped with status $status, see $work/flow.log"
    exit 1
fi

logs=$work/orfs/logs/sky130hd/nanoamp_seq/base
reports=$work/orfs/reports/sky130hd/nanoamp_seq/base
results=$work/orfs/results/sky130hd/nanoamp_seq/base
for file in "$logs/5_2_route.json" "$reports/6_finish.rpt" "$results/6_final.odb" "$results/6_final.spef"; do
    if [ ! -s "$file" ]; then
        echo "the flow left no $file"
        exit 1
    fi
done

slow_lib=$("${flow_make[@]}" print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_lib=$("${flow_make[@]}" print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
for lib in "$slow_lib" "$fast_lib"; do
    if [ ! -s "$lib" ]; then
        echo "no Liberty at '$lib'"
        exit 1
    fi
done

failed=0
number='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'

# router violations of the final route
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json" 2> /dev/null || true)
if printf '%s\n' "$violations" | grep -q -x -E '[0-9]+'; then
    echo "route_violations = $violations"
else
    echo "no violation count in $logs/5_2_route.json"
    failed=1
fi

# slow and fast timing with a 5% derate
# The flow extracts one typical RC, which both corners read.
cat > "$work/timing.tcl" << EOF
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_db $results/6_final.odb
read_sdc $root/flow/nanoamp_seq.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef
check_setup -verbose

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
set_cmd_units -time ns
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF
if ! openroad -no_init -no_splash -threads 2 -exit "$work/timing.tcl" > "$work/timing.log" 2>&1; then
    tail -n 20 "$work/timing.log"
    echo "openroad stopped while timing, see $work/timing.log"
    exit 1
fi

# a warning (check_setup's too) means paths that the slacks do not cover
checks="max:setup_slack_ns min:hold_slack_ns"
if grep -q -E '^\[(ERROR|WARNING)|^(Error|Warning):' "$work/timing.log"; then
    grep -E '^\[(ERROR|WARNING)|^(Error|Warning):' "$work/timing.log"
    echo "openroad warned while timing, see $work/timing.log"
    checks=""
    failed=1
fi
for check in $checks; do
    name=${check#*:}
    values=$(sed -n -E "s/^worst slack ${check%%:*} ($number)\$/\1/p" "$work/timing.log")
    if [ "$(printf '%s' "$values" | grep -c .)" -eq 1 ]; then
        echo "$name = $values"
    else
        echo "no single worst ${check%%:*} slack in $work/timing.log"
        failed=1
    fi
done

# typical power
# OpenSTA's default activity: clk at 400 kHz, every other input 0.1 transitions a clock period
# with a duty of 0.5, carried through the logic and registers.
echo "power at tt_025C_1v80 assumes OpenSTA's default activity (clk at 400 kHz, other inputs 0.1 transitions a clock)"
power_w=$(awk '/report_power$/ { section = 1 } section && /^Corner: typ$/ { found = 1 }
    found && $1 == "Total" { print $5; exit }' "$reports/6_finish.rpt")
if printf '%s\n' "$power_w" | grep -q -x -E -e "$number"; then
    awk -v watts="$power_w" 'BEGIN { printf "sequencer_power_uw = %.3g\n", watts * 1e6 }'
else
    echo "no typical power in $reports/6_finish.rpt"
    failed=1
fi

exit $failed
