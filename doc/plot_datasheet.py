"""Datasheet curves from model bench runs: DNL and INL at tt, the sine's spectrum at the corner with
the lowest SNDR, and each corner's held error against current.

usage: python3 doc/plot_datasheet.py RUN_FOLDER...
Each RUN_FOLDER is one model bench run without mismatch (spec/model/CORNER of a signoff output),
named by its corner. The PNG files go to doc/.
"""
import cmath
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SAMPLES = 2048
CYCLES = 241
RATE = 400e3 / 36


def codes(path):
    with open(path) as handle:
        return [int(line) for line in handle]


def figure(folder, name):
    """A figure that the run printed once, or None where it printed none."""
    with open(os.path.join(folder, "command.log")) as handle:
        found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
    if len(found) > 1:
        sys.exit(f"{folder}: {len(found)} values of {name}")
    return float(found[0]) if found else None


def linearity(ramp):
    hits = [0] * 256
    for code in ramp:
        hits[code] += 1
    mean = sum(hits[1:255]) / 254
    dnl = [hits[k] / mean - 1 for k in range(1, 255)]
    inl = []
    total = 0.0
    for value in dnl:
        total += value
        inl.append(total)
    return dnl, inl


def spectrum(record):
    """Power of each bin, 1 to N/2, in dB against a full-scale sine."""
    mean = sum(record) / len(record)
    x = [value - mean for value in record]
    n = len(x)
    levels = []
    for k in range(1, n // 2 + 1):
        total = sum(x[t] * cmath.exp(-2j * math.pi * k * t / n) for t in range(n))
        amplitude = 2 * abs(total) / n
        levels.append(20 * math.log10(max(amplitude, 1e-9) / 128.0))
    return levels


def main(folders):
    runs = {os.path.basename(os.path.normpath(folder)): folder for folder in folders}
    if "tt" not in runs:
        sys.exit("no tt run among the folders")

    # DNL and INL at tt
    dnl, inl = linearity(codes(os.path.join(runs["tt"], "ramp_codes.txt")))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.step(range(1, 255), dnl, where="mid", linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.step(range(1, 255), inl, where="mid", linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.set_title("Model at tt, ramp of 32 conversions a code, noise from .noise")
    fig.tight_layout()
    fig.savefig("doc/model_linearity_tt.png", dpi=90)

    # spectrum at the corner with the lowest SNDR, among the runs in which the model ran
    measured = [corner for corner in runs if figure(runs[corner], "sndr_db") is not None]
    if not measured:
        sys.exit("no run printed sndr_db")
    worst = min(measured, key=lambda corner: figure(runs[corner], "sndr_db"))
    levels = spectrum(codes(os.path.join(runs[worst], "sine_codes.txt")))
    frequencies = [k * RATE / SAMPLES / 1e3 for k in range(1, SAMPLES // 2 + 1)]
    fig, axis = plt.subplots(figsize=(6, 3))
    axis.plot(frequencies, levels, linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-110, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model at {worst}, SNDR {figure(runs[worst], 'sndr_db'):.1f} dB, 2048 samples")
    fig.tight_layout()
    fig.savefig("doc/model_spectrum.png", dpi=90)

    # held error against current, each corner
    fig, axis = plt.subplots(figsize=(6, 3.5))
    for corner, folder in sorted(runs.items()):
        with open(os.path.join(folder, "model_cells.csv"), newline="") as handle:
            points = sorted((float(row["sampled_na"]), float(row["error_na"]))
                            for row in csv.DictReader(handle))
        axis.plot([p[0] for p in points], [p[1] for p in points], marker=".", linestyle="none", label=corner)
    axis.set_xlabel("sampled current at the terminal (nA)")
    axis.set_ylabel("held error (nA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Held error of cells A, B and C, extracted core, no mismatch")
    fig.tight_layout()
    fig.savefig("doc/held_error.png", dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1:])
