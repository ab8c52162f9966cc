"""SNDR of a coherent sine record and DNL, INL and missing codes of a ramp record."""
import argparse
import math
import re
import sys

CODES = 256
FULL_SCALE = CODES / 2
MIN_HITS = 4
DECIMAL = re.compile(r"[0-9]+")


class Invalid(Exception):
    pass


def read_codes(path):
    try:
        with open(path, encoding="ascii", newline="") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Invalid(f"cannot read {path}: {error}")
    if not text:
        raise Invalid(f"{path} is empty")

    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    codes = []
    for number, line in enumerate(lines, 1):
        if not DECIMAL.fullmatch(line):
            raise Invalid(f"{path} line {number}: {line!r} is not an unsigned decimal code")
        code = int(line)
        if code >= CODES:
            raise Invalid(f"{path} line {number}: code {code} is outside 0 to {CODES - 1}")
        codes.append(code)
    return codes


def sine(codes, samples, cycles):
    if not 0 < 2 * cycles < samples:
        raise Invalid(f"--cycles {cycles} must lie above 0 and below half of --samples {samples}")
    if math.gcd(samples, cycles) != 1:
        raise Invalid(f"--cycles {cycles} and --samples {samples} share a factor, so the record repeats")
    if len(codes) != samples:
        raise Invalid(f"the record holds {len(codes)} codes, not {samples}")

    mean = math.fsum(codes) / samples
    x = [code - mean for code in codes]
    phase = [2 * math.pi * (cycles * n % samples) / samples for n in range(samples)]

    # AC power, and the power of bin `cycles` with its image at N - cycles
    p_ac = math.fsum(value * value for value in x) / samples
    real = math.fsum(x[n] * math.cos(phase[n]) for n in range(samples))
    imag = -math.fsum(x[n] * math.sin(phase[n]) for n in range(samples))
    p_signal = 2 * (real * real + imag * imag) / samples ** 2
    if p_signal <= 0:
        raise Invalid(f"the record has no power at bin {cycles}")

    # every other bin from 1 to N/2, by Parseval
    p_noise = p_ac - p_signal
    if p_noise <= 0:
        raise Invalid("the record has no noise or distortion power, so its SNDR is unbounded")

    # against a full-scale sine of 256 codes peak to peak
    p_full_scale = FULL_SCALE ** 2 / 2
    return {
        "sndr_db": 10 * math.log10(p_signal / p_noise),
        "signal_dbfs": 10 * math.log10(p_signal / p_full_scale),
    }


def ramp(codes):
    hits = [0] * CODES
    for code in codes:
        hits[code] += 1
    for end in (0, CODES - 1):
        if hits[end] == 0:
            raise Invalid(f"the ramp never reaches code {end}, so it does not span the range")
    inner = range(1, CODES - 1)
    mean = math.fsum(hits[k] for k in inner) / len(inner)
    if mean < MIN_HITS:
        raise Invalid(f"the ramp has {mean:.2f} hits a code, under the {MIN_HITS} needed to judge its widths")

    # width(k) = hits(k) / mean hits, DNL(k) = width(k) - 1
    dnl = {k: hits[k] / mean - 1 for k in inner}

    # End-point INL at each code's upper transition. The line runs through the upper edges of
    # codes 0 and 254, so INL is zero at both ends by construction.
    inl = {}
    total = 0.0
    for k in inner:
        total += dnl[k]
        inl[k] = total

    return {
        "dnl_lsb": max(-min(dnl.values()), max(dnl.values())),
        "inl_lsb": max(-min(inl.values()), max(inl.values())),
        "missing_codes": sum(1 for k in inner if hits[k] == 0),
        "dnl_min_lsb": min(dnl.values()),
        "dnl_max_lsb": max(dnl.values()),
        "inl_min_lsb": min(inl.values()),
        "inl_max_lsb": max(inl.values()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sine_command = commands.add_parser("sine", help="SNDR of a coherent sine, no window")
    sine_command.add_argument("codes")
    sine_command.add_argument("--samples", type=int, default=2048)
    sine_command.add_argument("--cycles", type=int, default=241)
    ramp_command = commands.add_parser("ramp", help="code-density DNL, INL and missing codes")
    ramp_command.add_argument("codes")
    args = parser.parse_args()

    try:
        codes = read_codes(args.codes)
        if args.command == "sine":
            figures = sine(codes, args.samples, args.cycles)
        else:
            figures = ramp(codes)
    except Invalid as error:
        sys.exit(f"measure.py: {error}")

    for name, value in figures.items():
        if isinstance(value, float):
            value = f"{round(value, 4) + 0.0:.4f}"
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
