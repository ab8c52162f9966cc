"""Known-answer records for model/measure.py, run as the model bench runs it."""
import bisect
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "model", "measure.py")
FIGURE = re.compile(r"(\w+) = (-?[0-9]+(?:\.[0-9]+)?)")
ANY_FIGURE = re.compile(r"^\s*\w+\s*[=:]\s*[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?\s*$", re.M)

LSB = 2.0
CODES = 256
CENTRE = 256.0

# sine of the sndr row
SAMPLES = 2048
CYCLES = 241
LEVEL_DBFS = -0.2
AMPLITUDE = 256.0 * 10 ** (LEVEL_DBFS / 20)
PHASE = 0.3

# Ramp from -40 nA to 550 nA in 0.081 nA steps, so that about 24.7 samples fall in each code and
# a code's count is rounded up or down by its position, as in a real record.
RAMP_START = -40.0
RAMP_STOP = 550.0
RAMP_STEP = 0.081
HITS = LSB / RAMP_STEP
GRAIN = 1 / HITS


class Broken(Exception):
    pass


def ideal_code(current):
    return min(max(math.floor(current / LSB), 0), CODES - 1)


def edge_code(current, edges):
    """Code of a quantiser whose lower code edges, codes 1 to 255, are in edges."""
    return bisect.bisect_right(edges, current)


def ideal_edges():
    return [LSB * k for k in range(1, CODES)]


def sine(amplitude=AMPLITUDE, spur=0.0, cycles=CYCLES):
    """Codes of the coherent sine, with a third harmonic of amplitude spur (nA)."""
    codes = []
    for n in range(SAMPLES):
        theta = 2 * math.pi * cycles * n / SAMPLES + PHASE
        current = CENTRE + amplitude * math.sin(theta) + spur * math.sin(3 * theta)
        codes.append(ideal_code(current))
    return codes


def ramp(edges=None, start=RAMP_START, stop=RAMP_STOP, step=RAMP_STEP):
    count = int((stop - start) / step) + 1
    currents = [start + n * step for n in range(count)]
    if edges is None:
        return [ideal_code(current) for current in currents]
    return [edge_code(current, edges) for current in currents]


def error_power(amplitude):
    """Mean-square quantisation error in LSB² of a sine centred on 256 nA, over a fine phase grid.

    The textbook figure takes the error as uniform over one LSB, so q²/12. For a sine the error
    power ripples with amplitude by a few percent about that value, so we integrate it here.
    """
    steps = 1 << 16
    total = 0.0
    for n in range(steps):
        x = (CENTRE + amplitude * math.sin(2 * math.pi * (n + 0.5) / steps)) / LSB
        error = x - math.floor(x) - 0.5
        total += error * error
    return total / steps


def measure(folder, command, lines, *options):
    """Exit status, figures, stdout and stderr of one run on a record written from lines."""
    path = os.path.join(folder, f"{command}.txt")
    if lines is not None:
        with open(path, "w", newline="") as handle:
            handle.write(lines if isinstance(lines, str) else "".join(f"{code}\n" for code in lines))
    elif os.path.exists(path):
        os.remove(path)
    done = subprocess.run([sys.executable, SCRIPT, command, path, *options], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def figures(folder, command, lines, *options):
    status, out, err = measure(folder, command, lines, *options)
    if status != 0:
        raise Broken(f"exit {status}: {err.strip()}")
    found = {}
    for line in out.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            raise Broken(f"unparsed line {line!r}")
        name, text = match.groups()
        found[name] = float(text) if "." in text else int(text)
    return found


def need(found, name, low, high, misses):
    if name not in found:
        misses.append(f"{name} not printed")
    elif not low <= found[name] <= high:
        misses.append(f"{name} = {found[name]} outside {low:.4f} to {high:.4f}")


def shown(found, *names):
    return ", ".join(f"{name} = {found[name]}" for name in names if name in found)


# sine cases

def textbook():
    return 6.02 * 8 + 1.76 + LEVEL_DBFS


def predicted(amplitude, noise):
    """SNDR of a sine of amplitude nA over a noise power in LSB²."""
    return 10 * math.log10((amplitude / LSB) ** 2 / 2 / noise)


def case_sine_ideal(folder):
    found = figures(folder, "sine", sine())
    ripple = 10 * math.log10(12 * error_power(AMPLITUDE))
    expected = textbook() - ripple

    # 0.05 dB covers the record's own 2048 phases and the rounded textbook constants
    misses = []
    need(found, "sndr_db", expected - 0.05, expected + 0.05, misses)
    need(found, "signal_dbfs", LEVEL_DBFS - 0.02, LEVEL_DBFS + 0.02, misses)
    note = f"textbook {textbook():.2f} dB less {ripple:.3f} dB of error-power ripple"
    return misses, f"{shown(found, 'sndr_db', 'signal_dbfs')} ({note})"


def case_sine_spur(folder):
    # A third harmonic 30 dB down, in phase so that the peaks fall and nothing clips. The
    # quantisation noise adds about 1 % to the spur's power.
    spur = AMPLITUDE * 10 ** (-30 / 20)
    found = figures(folder, "sine", sine(spur=spur))
    ratio = 20 * math.log10(AMPLITUDE / spur)
    expected = predicted(AMPLITUDE, (spur / LSB) ** 2 / 2 + 1 / 12)
    misses = []
    need(found, "sndr_db", expected - 0.1, expected + 0.1, misses)
    note = f"signal to spur {ratio:.2f} dB, {expected:.2f} dB with quantisation"
    return misses, f"{shown(found, 'sndr_db')} ({note})"


def case_sine_half(folder):
    # The error power of the two sines differs by its ripple, so the fall is not exactly 6.02 dB.
    full = figures(folder, "sine", sine())
    half = figures(folder, "sine", sine(amplitude=AMPLITUDE / 2))
    drop = 10 * math.log10(4) + 10 * math.log10(error_power(AMPLITUDE / 2) / error_power(AMPLITUDE))
    misses = []
    if "sndr_db" not in full or "sndr_db" not in half:
        return ["sndr_db not printed"], ""
    fall = full["sndr_db"] - half["sndr_db"]
    if abs(fall - drop) > 0.05:
        misses.append(f"SNDR fell by {fall:.4f} dB, expected {drop:.4f} dB")
    need(half, "signal_dbfs", LEVEL_DBFS - 6.02 - 0.02, LEVEL_DBFS - 6.02 + 0.02, misses)
    return misses, f"{shown(half, 'sndr_db', 'signal_dbfs')}, {fall:.4f} dB below the full sine"


# ramp cases

def case_ramp_ideal(folder):
    found = figures(folder, "ramp", ramp())
    misses = []
    need(found, "dnl_lsb", 0, 1.1 * GRAIN, misses)
    need(found, "inl_lsb", 0, 2 * GRAIN, misses)
    need(found, "missing_codes", 0, 0, misses)
    return misses, shown(found, "dnl_lsb", "inl_lsb", "missing_codes")


def case_ramp_missing(folder):
    # code 100's upper edge moved down onto its lower edge, so code 101 is two LSB wide
    edges = ideal_edges()
    edges[100] = edges[99]
    found = figures(folder, "ramp", ramp(edges))
    misses = []
    need(found, "missing_codes", 1, 1, misses)
    need(found, "dnl_lsb", 1 - 1.1 * GRAIN, 1 + 1.1 * GRAIN, misses)
    need(found, "dnl_min_lsb", -1, -1, misses)
    need(found, "dnl_max_lsb", 1 - 1.1 * GRAIN, 1 + 1.1 * GRAIN, misses)
    need(found, "inl_lsb", 1 - 2 * GRAIN, 1 + 2 * GRAIN, misses)
    return misses, shown(found, "missing_codes", "dnl_lsb", "dnl_min_lsb", "dnl_max_lsb", "inl_lsb")


def shifted(code, first, second):
    """Edges with code's upper edge moved by first LSB and the next edge by second LSB."""
    edges = ideal_edges()
    edges[code] += first * LSB
    edges[code + 1] += second * LSB
    return edges


def case_ramp_wide_narrow(folder):
    # code 60 at 1.6 LSB, codes 61 and 62 at 0.7 LSB
    found = figures(folder, "ramp", ramp(shifted(60, 0.6, 0.3)))
    misses = []
    need(found, "dnl_lsb", 0.6 - 1.1 * GRAIN, 0.6 + 1.1 * GRAIN, misses)
    need(found, "dnl_max_lsb", 0.6 - 1.1 * GRAIN, 0.6 + 1.1 * GRAIN, misses)
    need(found, "dnl_min_lsb", -0.3 - 1.1 * GRAIN, -0.3 + 1.1 * GRAIN, misses)
    return misses, shown(found, "dnl_lsb", "dnl_min_lsb", "dnl_max_lsb")


def case_ramp_narrow_wide(folder):
    # code 180 at 0.4 LSB, codes 181 and 182 at 1.3 LSB
    found = figures(folder, "ramp", ramp(shifted(180, -0.6, -0.3)))
    misses = []
    need(found, "dnl_lsb", 0.6 - 1.1 * GRAIN, 0.6 + 1.1 * GRAIN, misses)
    need(found, "dnl_min_lsb", -0.6 - 1.1 * GRAIN, -0.6 + 1.1 * GRAIN, misses)
    need(found, "dnl_max_lsb", 0.3 - 1.1 * GRAIN, 0.3 + 1.1 * GRAIN, misses)
    return misses, shown(found, "dnl_lsb", "dnl_min_lsb", "dnl_max_lsb")


def case_ramp_bow(folder):
    # Edge k moved late by 4 B u (1 - u) LSB with u = (k - 1) / 254, so the bow is zero at the
    # first and last edges and exactly B at the upper edge of code 127.
    bow = 2.0
    edges = []
    for k in range(1, CODES):
        u = (k - 1) / 254
        edges.append(LSB * (k + 4 * bow * u * (1 - u)))
    found = figures(folder, "ramp", ramp(edges))
    misses = []
    need(found, "inl_lsb", bow - 2 * GRAIN, bow + 2 * GRAIN, misses)
    need(found, "inl_max_lsb", bow - 2 * GRAIN, bow + 2 * GRAIN, misses)
    need(found, "missing_codes", 0, 0, misses)
    return misses, shown(found, "inl_lsb", "inl_min_lsb", "inl_max_lsb", "dnl_lsb")


def case_ramp_compressed(folder):
    # Code 1 at half an LSB, its lower edge moved into the open end code. A narrow code must read
    # as a negative DNL and pull the INL down, which the reported magnitudes alone would not show.
    edges = ideal_edges()
    edges[0] += 0.5 * LSB
    found = figures(folder, "ramp", ramp(edges))
    misses = []
    need(found, "dnl_min_lsb", -0.5 - 1.1 * GRAIN, -0.5 + 1.1 * GRAIN, misses)
    need(found, "dnl_max_lsb", 0, 1.1 * GRAIN, misses)
    need(found, "inl_min_lsb", -0.5 - 2 * GRAIN, -0.5 + 2 * GRAIN, misses)
    need(found, "inl_max_lsb", 0, 2 * GRAIN, misses)
    need(found, "dnl_lsb", 0.5 - 1.1 * GRAIN, 0.5 + 1.1 * GRAIN, misses)
    return misses, shown(found, "dnl_min_lsb", "dnl_max_lsb", "inl_min_lsb", "inl_max_lsb")


# records that must be refused

def replaced(codes, text, line=500):
    lines = [f"{code}\n" for code in codes]
    lines[line - 1] = text
    return "".join(lines)


def refusals():
    ideal_ramp = ramp()
    ideal_sine = sine()
    return [
        ("missing file", "ramp", None, ()),
        ("empty file", "ramp", "", ()),
        ("text line", "ramp", replaced(ideal_ramp, "code\n"), ()),
        ("decimal point", "ramp", replaced(ideal_ramp, "62.0\n"), ()),
        ("blank line", "ramp", replaced(ideal_ramp, "\n"), ()),
        ("plus sign", "ramp", replaced(ideal_ramp, "+62\n"), ()),
        ("trailing text", "ramp", replaced(ideal_ramp, "62 x\n"), ()),
        ("two codes on a line", "sine", replaced(ideal_sine, "62 63\n"), ()),
        ("code 256", "ramp", replaced(ideal_ramp, "256\n"), ()),
        ("code -1", "ramp", replaced(ideal_ramp, "-1\n"), ()),
        ("code 256 in a sine", "sine", replaced(ideal_sine, "256\n"), ()),
        ("sine of 2047 samples", "sine", ideal_sine[:-1], ()),
        ("sine of 2049 samples", "sine", ideal_sine + [128], ()),
        ("cycles sharing a factor with samples", "sine", sine(cycles=240), ("--cycles", "240")),
        ("cycles above samples / 2", "sine", ideal_sine, ("--cycles", "1025")),
        ("ramp never reaching 255", "ramp", ramp(stop=400.0), ()),
        ("ramp never reaching 0", "ramp", ramp(start=100.0), ()),
        ("ramp of 3 hits a code", "ramp", ramp(step=LSB / 3), ()),
    ]


def main():
    passed = failed = 0

    def report(name, misses, detail):
        nonlocal passed, failed
        if misses:
            failed += 1
            print(f"FAIL {name}: {'; '.join(misses)}" + (f" ({detail})" if detail else ""))
        else:
            passed += 1
            print(f"pass {name}: {detail}")

    checks = [case_sine_ideal, case_sine_spur, case_sine_half, case_ramp_ideal, case_ramp_missing,
              case_ramp_wide_narrow, case_ramp_narrow_wide, case_ramp_bow, case_ramp_compressed]
    with tempfile.TemporaryDirectory() as folder:
        for check in checks:
            name = check.__name__[len("case_"):]
            try:
                misses, detail = check(folder)
            except Broken as error:
                misses, detail = [str(error)], ""
            report(name, misses, detail)

        for name, command, lines, options in refusals():
            status, out, err = measure(folder, command, lines, *options)
            misses = []
            if status == 0:
                misses.append("exit status 0")
            if not err.strip():
                misses.append("nothing on stderr")
            if "Traceback" in err:
                misses.append("crashed")
            if ANY_FIGURE.search(out) or ANY_FIGURE.search(err):
                misses.append("a figure was printed")
            report(f"refuses {name}", misses, err.strip().splitlines()[-1] if err.strip() else "")

    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
