"""Known-answer runs of the model bench's measures on ideal waveforms in ngspice."""
import csv
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_deck  # noqa: E402

WORK = os.path.join(ROOT, "build", "tests", "model_measure")
CLOCK = model_deck.CLOCK
START = model_deck.START
VDD = 1.8
HISTORIES = ["00", "01", "10", "11"]

# Clocks a phase as the sequencer runs them, typed in here and not taken from the deck, so that
# the deck's phase ends are checked too. A cell sampling for three clocks has not settled by the
# end of the first two, which the waveforms below show as an offset in those clocks.
LENGTHS = {"input": (3, 3, 1, 1), "residue": (1, 1, 1, 1)}
UNSETTLED = 7.0


def applied():
    """The sequence with each history cycle's pins moved as the run would, by unequal amounts."""
    sequence = []
    for k, (kind, a, b, decision, role) in enumerate(model_deck.SEQUENCE):
        if role == "history":
            a, b = a + 0.37 * k, b - 0.21 * k
        sequence.append((kind, a, b, decision, role))
    return sequence


SEQUENCE = applied()
ROWS = model_deck.nominal(SEQUENCE)
TESTS = [k for k, row in enumerate(ROWS) if row["test"]]


def layout(rows):
    """Clocks of each (cycle, phase), counting the wake clock as 0."""
    clocks = {}
    n = 1
    for k, row in enumerate(rows):
        for phase in (1, 2, 3, 4):
            count = LENGTHS[row["kind"]][phase - 1]
            clocks[(k, phase)] = list(range(n, n + count))
            n += count
    return clocks, n


def steps(values):
    """PWL through one value a clock (index 0 is the wake clock), 2 ns edges."""
    points = [(0.0, values[0])]
    for n in range(1, len(values)):
        t = START + (n - 1) * CLOCK
        points += [(t, values[n - 1]), (t + 2e-9, values[n])]
    return points


def text(points, unit=""):
    return " ".join(f"{t:.9g} {v:.9g}{unit}" for t, v in points)


def build(errors, tests, references, undecided=None, wrong=None, short=False):
    """Deck lines. errors: (cell, cycle) -> nA; tests: (net nA, decision) for each test in run order."""
    rows = ROWS
    count = len(rows)
    clocks, total = layout(rows)
    current = {name: [0.0] * total for name in ("a", "b", "c", "ref", "clamp")}

    def put(name, k, phase, value, early=None):
        for n in clocks[(k, phase)]:
            current[name][n] = value
        if early is not None:
            for n in clocks[(k, phase)][:-1]:
                current[name][n] = early

    nets = {}
    decisions = {}
    for k, row in enumerate(rows):
        if row["test"]:
            nets[k], decisions[k] = tests[TESTS.index(k)]
        else:
            nets[k], decisions[k] = row["net"], int(row["net"] > 0)
        if k == wrong:
            decisions[k] = 1 - decisions[k]
        put("a", k, 1, row["a"], row["a"] + UNSETTLED)
        put("a", k, 2, row["a"] + 50.0)
        put("a", k, 3, (512 + nets[k]) / 2)
        put("a", k, 4, row["a"] + errors.get(("A", k), 0.0))
        put("b", k, 2, row["b"], row["b"] - UNSETTLED)
        put("b", k, 3, (512 + nets[k]) / 2)
        put("b", k, 4, row["b"] + errors.get(("B", k), 0.0))
        put("c", k, 4, -row["c"])
        if k + 1 < count:
            put("c", k + 1, 1, -row["c"] + errors.get(("C_to_a", k), 0.0))
            put("c", k + 1, 2, -row["c"] + errors.get(("C_to_b", k), 0.0))
        put("ref", k, 3, 512.0)
        put("ref", k, 4, references.get(k, 0.0))
        if not row["test"]:
            put("clamp", k, 3, 300.0 if row["net"] > 0 else -300.0)

    # cmp kicks high as the reset opens, then settles to its decision by the end of P3
    cmp = [(0.0, 0.0)]
    for k in range(count):
        t2 = START + (clocks[(k, 3)][0] - 1) * CLOCK
        t3 = t2 + CLOCK
        release = t2 + 15e-9
        cmp += [(release, 0.0), (release + 2e-9, VDD), (release + 30e-9, VDD), (release + 32e-9, 0.0)]
        if k == undecided:
            cmp += [(t2 + 500e-9, 0.0), (t2 + 502e-9, VDD / 2), (t3, VDD / 2), (t3 + 2e-9, 0.0)]
        elif decisions[k]:
            cmp += [(t2 + 900e-9, 0.0), (t2 + 902e-9, VDD), (t3, VDD), (t3 + 2e-9, 0.0)]

    stop = START + (total - 1) * CLOCK
    if short:
        stop = START + (clocks[(TESTS[-1], 3)][0] - 0.5) * CLOCK
    lines = ["measures on ideal waveforms", "Vdd vdd 0 1.8"]
    for name in ("a", "b", "c", "ref", "clamp"):
        lines.append(f"VM_{name.upper()} node_{name} 0 0")
        lines.append(f"I_{name.upper()} 0 node_{name} pwl({text(steps(current[name]), 'n')})")
    lines.append(f"V_CMP cmp 0 pwl({text(cmp)})")
    lines.append(f".tran 10n {stop:.9g}")
    return lines


def run(name, errors, tests, references, **faults):
    lines = build(errors, tests, references, **faults)
    folder = os.path.join(WORK, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)

    # the run's own results, as its control leaves them for the measures
    ends = model_deck.phase_ends(SEQUENCE)
    lines += [".control"] + model_deck.vectors(model_deck.nominal(model_deck.SEQUENCE), ends, folder)
    for key in ("a", "b"):
        pins = [row[key] if row["kind"] == "input" else 0.0 for row in ROWS]
        lines.append(f"compose applied_{key} values " + " ".join(f"({v:.9g})" for v in pins))
    aims = [0.25 * (k % 5) - 0.5 if row["test"] else 0.0 for k, row in enumerate(ROWS)]
    lines.append("compose aim values " + " ".join(f"({v:g})" for v in aims))
    lines.append("run")
    with open(os.path.join(ROOT, "benches", "model_measure.sp")) as handle:
        lines.append(handle.read().rstrip())
    lines += [".endc", ".end"]

    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    output = result.stdout.splitlines()
    figures = {}
    for line in output:
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0] in ("held_error_worst_na", "threshold_worst_na", "reference_na"):
            figures[parts[0]] = float(parts[1])
    complete = "model measures complete" in output
    return folder, figures, complete, output


def table(folder, name):
    with open(os.path.join(folder, name)) as handle:
        return list(csv.DictReader(handle))


failures = []


def expect(case, what, got, want, tolerance=1e-3):
    if got is None or abs(got - want) > tolerance:
        failures.append(f"{case}: {what} is {got}, expected {want}")


def references_of(rows):
    return {k: 514.0 + (k % 3) for k, row in enumerate(rows) if row["decision"]}


def good_case(case, errors, tests, worst_error):
    rows = ROWS
    references = references_of(rows)
    folder, figures, complete, output = run(case, errors, tests, references)
    if not complete:
        failures.append(f"{case}: measures did not complete")
        return
    pairs = {history: [] for history in HISTORIES}
    for k, test in zip(TESTS, tests):
        pairs[HISTORIES[rows[k]["history"]]].append(test)
    thresholds = {history: (sum(n for n, _ in pair) / 2, abs(pair[0][0] - pair[1][0]) / 2)
                  for history, pair in pairs.items()}
    expect(case, "held_error_worst_na", figures.get("held_error_worst_na"), worst_error)
    expect(case, "threshold_worst_na", figures.get("threshold_worst_na"),
           max(abs(threshold) for threshold, _ in thresholds.values()))
    expect(case, "reference_na", figures.get("reference_na"), sum(references.values()) / len(references))

    # every error sits in its own row with its sign, out of the terminal
    cells = table(folder, "model_cells.csv")
    picked = {}
    order = {"A": 0, "B": 0, "C": 0}
    for row in cells:
        cell = row["cell"]
        if cell == "C":
            continue
        k = order[cell]
        order[cell] += 1
        picked[(cell, k)] = row

    # hold from the end of each cell's sample to the end of P4, and the pins that the run applied
    for (cell, k), row in picked.items():
        lengths = LENGTHS[rows[k]["kind"]]
        hold = sum(lengths[1 if cell == "A" else 2:]) * CLOCK * 1e6
        expect(case, f"{cell} hold in cycle {k}", float(row["hold_us"]), hold)
        nominal = rows[k]["a"] if cell == "A" else rows[k]["b"]
        expect(case, f"{cell} nominal in cycle {k}", float(row["nominal_na"]), nominal)
        expect(case, f"{cell} sample in cycle {k}", float(row["sampled_na"]), nominal)
        expect(case, f"{cell} error in cycle {k}", float(row["error_na"]), errors.get((cell, k), 0.0))
    c_rows = [row for row in cells if row["cell"] == "C"]
    readers = [k for k in range(len(rows) - 1) if rows[k + 1]["kind"] == "residue"]
    if len(c_rows) != 2 * len(readers):
        failures.append(f"{case}: {len(c_rows)} rows for C, expected {2 * len(readers)}")
        return
    for n, k in enumerate(readers):
        to_a, to_b = c_rows[2 * n], c_rows[2 * n + 1]
        expect(case, f"C sample in cycle {k}", float(to_a["sampled_na"]), -rows[k]["c"])
        expect(case, f"C into A in cycle {k}", float(to_a["error_na"]), errors.get(("C_to_a", k), 0.0))
        expect(case, f"C into B in cycle {k}", float(to_b["error_na"]), errors.get(("C_to_b", k), 0.0))
        expect(case, f"C hold into A in cycle {k}", float(to_a["hold_us"]), CLOCK * 1e6)
        expect(case, f"C hold into B in cycle {k}", float(to_b["hold_us"]), 2 * CLOCK * 1e6)
        want = "high_clamp" if rows[k]["net"] > 0 else "low_clamp"
        if rows[k]["test"]:
            want = "none"
        if to_a["previous_p3"] != want:
            failures.append(f"{case}: C after cycle {k} filed under {to_a['previous_p3']}, expected {want}")

    # each history's threshold, midway between its two tests
    found = table(folder, "model_comparator.csv")
    if sorted(row["previous_decisions"] for row in found) != HISTORIES:
        failures.append(f"{case}: thresholds for {[row['previous_decisions'] for row in found]}")
    for row in found:
        history = row["previous_decisions"]
        threshold, uncertainty = thresholds[history]
        expect(case, f"threshold after {history}", float(row["threshold_na"]), threshold)
        expect(case, f"uncertainty after {history}", float(row["uncertainty_na"]), uncertainty)
        (first_net, first_said), (second_net, second_said) = pairs[history]
        expect(case, f"first net after {history}", float(row["first_net_na"]), first_net)
        expect(case, f"second net after {history}", float(row["second_net_na"]), second_net)
        if (int(row["first_decision"]), int(row["second_decision"])) != (first_said, second_said):
            failures.append(f"{case}: decisions after {history} read {row['first_decision']} and "
                            f"{row['second_decision']}")
    shown = [line for line in output if line.startswith(("test cycle ", "threshold after "))]
    if len(shown) != len(TESTS) + len(HISTORIES):
        failures.append(f"{case}: {len(shown)} test and threshold lines, expected {len(TESTS) + len(HISTORIES)}")


def bad_case(case, tests, reason, cells_kept=True, **faults):
    """A broken compare must leave the threshold out, say why, and keep the cells and the reference."""
    folder, figures, complete, output = run(case, {}, tests, references_of(ROWS), **faults)
    if complete or "threshold_worst_na" in figures:
        failures.append(f"{case}: printed {figures} from a broken input")
    if not any(line.startswith("check: ") and reason in line for line in output):
        failures.append(f"{case}: no check line with '{reason}'")
    if cells_kept and ("held_error_worst_na" not in figures or "reference_na" not in figures):
        failures.append(f"{case}: the cells' or the reference's figure is missing")
    if not cells_kept and figures:
        failures.append(f"{case}: printed {figures} from a run cut short")


# tests in run order: T1 (10), T2 (00), T3 (01), T4 (11), T5 (11), T6 (00), T7 (10), T8 (01)
# The worst threshold and the worst held error come first in one case and last in the other,
# and within a pair the higher net is the first test in some histories and the second in others.
good_case("worst_first", {("A", 2): -0.9, ("B", 4): 0.5, ("C_to_a", 0): 0.3, ("C_to_b", 15): -0.4},
          [(-1.0, 0), (-3.1, 0), (1.4, 1), (-0.6, 0), (1.4, 1), (0.7, 1), (1.5, 1), (-0.2, 0)], 0.9)
good_case("worst_last", {("A", 1): 0.2, ("B", 3): -0.5, ("C_to_a", 18): 0.6, ("C_to_b", 19): 1.3},
          [(0.3, 1), (-0.5, 0), (-1.0, 0), (2.9, 1), (0.9, 0), (1.5, 1), (-1.7, 0), (1.0, 1)], 1.3)

CENTRED = [(-1.0, 0), (-1.0, 0), (-1.0, 0), (-1.0, 0), (1.0, 1), (1.0, 1), (1.0, 1), (1.0, 1)]


def altered(changes):
    tests = list(CENTRED)
    for n, test in changes.items():
        tests[n] = test
    return tests


# broken pairs, a compare left mid-rail, a hard cycle decided wrong, and a run cut short
bad_case("same_decisions", altered({3: (0.5, 1), 4: (2.5, 1)}), "history 11: both tests decided 1")
bad_case("far_apart", altered({1: (-2.6, 0), 5: (1.6, 1)}), "history 00: tests 4.2 nA apart")
bad_case("higher_decided_0", altered({2: (1.0, 0), 7: (-1.0, 1)}), "history 01: the higher net decided 0")
bad_case("undecided", CENTRED, "history 10: a test made no decision", undecided=TESTS[6])
bad_case("hard_wrong", CENTRED, "cycle 6: decided wrong", wrong=6)
bad_case("short_run", CENTRED, "history 01: a test's net current is missing", cells_kept=False, short=True)

for failure in failures:
    print(failure)
print(f"{len(failures)} model measure checks failed")
sys.exit(1 if failures else 0)
