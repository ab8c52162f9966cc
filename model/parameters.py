"""Writes the real-number model's parameter file from one corner's block runs.

Reads the model bench's tables (model_cells.csv, model_comparator.csv, model_reference.csv) and the
logs of its two .noise decks, and writes one line per fact for model/nanoamp_analog.sv. Any missing
table, column or figure stops it with an error.
"""
import csv
import math
import re
import sys

NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
HISTORIES = {"00": 0, "01": 1, "10": 2, "11": 3}


def fail(message):
    sys.exit(f"parameters: {message}")


def rows(path, columns):
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if not table:
        fail(f"{path} has no rows")
    for row in table:
        if set(columns) - set(row) or any(row[column] is None for column in columns):
            fail(f"{path} lacks a column of {', '.join(columns)}")
    return table


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: '{text}' is not finite")
    return value


def figure(log, name):
    try:
        with open(log) as handle:
            found = re.findall(rf"^{name} = ({NUMBER})$", handle.read(), re.MULTILINE)
    except OSError as error:
        fail(f"cannot read {log}: {error}")
    if len(found) != 1:
        fail(f"{log} holds {len(found)} values of {name}, not one")
    return number(found[0], log)


def main(cells, comparator, reference, sample_log, transfer_log):
    lines = []

    for row in rows(cells, ["cell", "source", "previous_p3", "hold_us", "nominal_na", "sampled_na",
                            "held_na", "error_na"]):
        if row["cell"] not in ("A", "B", "C"):
            fail(f"{cells}: unknown cell {row['cell']}")
        values = [number(row[key], cells) for key in ("hold_us", "nominal_na", "sampled_na", "held_na", "error_na")]
        previous = row["previous_p3"] or "-"
        lines.append(" ".join([row["cell"], row["source"], previous] + [f"{v:.6g}" for v in values]))

    seen = set()
    for row in rows(comparator, ["previous_decisions", "threshold_na"]):
        history = row["previous_decisions"]
        if history not in HISTORIES or history in seen:
            fail(f"{comparator}: previous decisions '{history}' unknown or repeated")
        seen.add(history)
        lines.append(f"threshold {HISTORIES[history]} {number(row['threshold_na'], comparator):.6g}")
    if len(seen) != 4:
        fail(f"{comparator} has thresholds after {len(seen)} of the four pairs of decisions")

    try:
        with open(reference) as handle:
            found = re.findall(rf"^reference_na,({NUMBER})$", handle.read(), re.MULTILINE)
    except OSError as error:
        fail(f"cannot read {reference}: {error}")
    if len(found) != 1:
        fail(f"{reference} holds {len(found)} reference currents, not one")
    lines.append(f"reference {number(found[0], reference):.6g}")

    # The receiver's own share leaves out the bias lines, which the transfer run gives as the
    # line shared by every cell.
    gm_sample = figure(sample_log, "gm_us")
    hold_noise = figure(sample_log, "hold_noise_uv")
    sample_other = figure(sample_log, "other_uv")
    if sample_other > hold_noise:
        fail(f"{sample_log}: other_uv exceeds hold_noise_uv")
    gm_transfer = figure(transfer_log, "gm_us")
    lines.append(f"sample_noise {math.sqrt(hold_noise**2 - sample_other**2) * gm_sample * 1e-3:.6g}")
    lines.append(f"driver_noise {figure(transfer_log, 'driver_noise_na'):.6g}")
    lines.append(f"line_noise {figure(transfer_log, 'other_uv') * gm_transfer * 1e-3:.6g}")

    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: parameters.py CELLS COMPARATOR REFERENCE NOISE_SAMPLE_LOG NOISE_TRANSFER_LOG")
    main(*sys.argv[1:])
