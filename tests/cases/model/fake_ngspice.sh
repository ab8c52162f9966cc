#!/usr/bin/env bash
# Stands in for ngspice: prints a stored log, writes the tables unless told not to
cat "$FAKE_LOG"
if [ -z "${FAKE_NO_TABLES:-}" ]; then
    echo "cell,source,previous_p3,hold_us,nominal_na,sampled_na,held_na,error_na" > "$SIGNOFF_DIR/model_cells.csv"
    echo "previous_decisions,threshold_na,test_net_na,test_swing_mv,decision" > "$SIGNOFF_DIR/model_comparator.csv"
    echo "reference_na,514.8" > "$SIGNOFF_DIR/model_reference.csv"
fi
exit "${FAKE_STATUS:-0}"
