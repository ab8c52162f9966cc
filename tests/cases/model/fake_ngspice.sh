#!/usr/bin/env bash
# Stands in for ngspice: prints a stored log for the deck it is given, and for the block deck
# writes the stored tables unless told not to, or with one threshold left out
deck=$(basename "$2")
cases=$(dirname "$0")
case "$deck" in
    noise_sample.sp | noise_transfer.sp)
        cat "$cases/${deck%.sp}.log"
        exit 0
        ;;
esac
cat "$FAKE_LOG"
if [ -z "${FAKE_NO_TABLES:-}" ]; then
    cp "$cases/tables/model_cells.csv" "$cases/tables/model_reference.csv" "$SIGNOFF_DIR/"
    if [ -n "${FAKE_THREE_THRESHOLDS:-}" ]; then
        head -n 4 "$cases/tables/model_comparator.csv" > "$SIGNOFF_DIR/model_comparator.csv"
    else
        cp "$cases/tables/model_comparator.csv" "$SIGNOFF_DIR/"
    fi
fi
exit "${FAKE_STATUS:-0}"
