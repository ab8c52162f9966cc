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
PARKED = 0.76
SLOPE = 2.5e-3 / 1e-9
TRIP = 2.0e-3
TEST_NET = 10.0

# Clocks a phase as the sequencer runs them, typed in here and not taken from the deck, so that
# the deck's phase ends are checked too. A cell sampling for three clocks has not settled by the
# end of the first two, which the waveforms below show as an offset in those clocks.
LENGTHS = {"input": (3, 3, 1, 1), "residue": (1, 1, 1, 1)}
UNSETTLED = 7.0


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


def build(errors, offsets, references, undecided=None, inverted=False, early=False):
    """Deck and expected figures. errors: (cell, cycle) -> nA; offsets: bus offset per test in nA."""
    rows = model_deck.nominal(model_deck.SEQUENCE)
    count = len(rows)
    clocks, total = layout(rows)
    current = {name: [0.0] * total for name in ("a", "b", "c", "ref", "clamp")}

    def put(name, k, phase, value, early=None):
        for n in clocks[(k, phase)]:
            current[name][n] = value
        if early is not None:
            for n in clocks[(k, phase)][:-1]:
                current[name][n] = early

    tests = [k for k, r in enumerate(rows) if r["test"]]
    nets = {}
    for k, row in enumerate(rows):
        net = row["test"] * TEST_NET if row["test"] else row["net"]
        nets[k] = net
        put("a", k, 1, row["a"], row["a"] + UNSETTLED)
        put("a", k, 2, row["a"] + 50.0)
        put("a", k, 3, (512 + net) / 2)
        put("a", k, 4, row["a"] + errors.get(("A", k), 0.0))
        put("b", k, 2, row["b"], row["b"] - UNSETTLED)
        put("b", k, 3, (512 + net) / 2)
        put("b", k, 4, row["b"] + errors.get(("B", k), 0.0))
        put("c", k, 4, -row["c"])
        if k + 1 < count:
            put("c", k + 1, 1, -row["c"] + errors.get(("C_to_a", k), 0.0))
            put("c", k + 1, 2, -row["c"] + errors.get(("C_to_b", k), 0.0))
        put("ref", k, 3, 512.0)
        put("ref", k, 4, references.get(k, 0.0))
        if not row["test"]:
            put("clamp", k, 3, 300.0 if row["net"] > 0 else -300.0)

    # bus, reset and decision in every P3
    bus = [(0.0, PARKED)]
    cmp = [(0.0, 0.0)]
    reset = [(0.0, VDD)]
    for k, row in enumerate(rows):
        t2 = START + (clocks[(k, 3)][0] - 1) * CLOCK
        t3 = t2 + CLOCK
        release = t2 + 15e-9
        reset += [(release, VDD), (release + 2e-9, 0.0), (t3, 0.0), (t3 + 2e-9, VDD)]
        if row["test"]:
            swing = SLOPE * (nets[k] - offsets[tests.index(k)]) * 1e-9
        else:
            swing = 0.1 if row["net"] > 0 else -0.1
        ramp = 2.4e-6
        bus += [(t2 + 20e-9, PARKED), (t2 + 20e-9 + ramp, PARKED + swing), (t3 + 20e-9, PARKED + swing),
                (t3 + 40e-9, PARKED)]

        # the reset kick, then the decision
        cmp += [(release, 0.0), (release + 2e-9, VDD), (release + 20e-9, VDD), (release + 22e-9, 0.0)]
        high = swing > TRIP
        if inverted and row["test"]:
            high = not high
        if undecided == k:
            cmp += [(t2 + 500e-9, 0.0), (t2 + 502e-9, VDD / 2), (t3, VDD / 2), (t3 + 2e-9, 0.0)]
        elif high:
            # the edge is centred on the moment the bus passes the trip
            rise = t2 + 20e-9 + ramp * TRIP / swing - 1e-9
            if inverted or early or not row["test"]:
                rise = release + 25e-9
            cmp += [(rise, 0.0), (rise + 2e-9, VDD), (t3, VDD), (t3 + 2e-9, 0.0)]

    stop = START + (total - 1) * CLOCK
    lines = ["measures on ideal waveforms", "Vdd vdd 0 1.8"]
    for name in ("a", "b", "c", "ref", "clamp"):
        lines.append(f"VM_{name.upper()} node_{name} 0 0")
        lines.append(f"I_{name.upper()} 0 node_{name} pwl({text(steps(current[name]), 'n')})")
    lines.append(f"V_BUS cmp_node 0 pwl({text(bus)})")
    lines.append(f"V_CMP cmp 0 pwl({text(cmp)})")
    lines.append(f"V_RESET cmp_reset_on 0 pwl({text(reset)})")
    lines.append(f".tran 10n {stop:.9g}")
    return lines, rows, tests


def run(name, errors, offsets, references, **faults):
    lines, rows, tests = build(errors, offsets, references, **faults)
    folder = os.path.join(WORK, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    ends = model_deck.phase_ends(model_deck.SEQUENCE)
    lines += model_deck.control(rows, ends, folder, ROOT) + [".endc", ".end"]
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0] in ("held_error_worst_na", "threshold_worst_na", "reference_na"):
            figures[parts[0]] = float(parts[1])
    complete = "model measures complete" in result.stdout.splitlines()
    return folder, figures, complete, rows, tests


def table(folder, name):
    with open(os.path.join(folder, name)) as handle:
        return list(csv.DictReader(handle))


failures = []


def expect(case, what, got, want, tolerance=1e-3):
    if got is None or abs(got - want) > tolerance:
        failures.append(f"{case}: {what} is {got}, expected {want}")


def good_case(case, errors, offsets, worst_error, worst_threshold, early=False, shift=0.0, uncertainty=0.0):
    references = {k: 514.0 + (k % 3) for k, r in enumerate(model_deck.nominal(model_deck.SEQUENCE))
                  if r["decision"]}
    folder, figures, complete, rows, tests = run(case, errors, offsets, references, early=early)
    if not complete:
        failures.append(f"{case}: measures did not complete")
        return
    expect(case, "held_error_worst_na", figures.get("held_error_worst_na"), worst_error)
    tolerance = 0.05 if early else 1e-3
    expect(case, "threshold_worst_na", figures.get("threshold_worst_na"), worst_threshold, tolerance)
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

    # hold from the end of each cell's sample to the end of P4
    for (cell, k), row in picked.items():
        lengths = LENGTHS[rows[k]["kind"]]
        hold = sum(lengths[1 if cell == "A" else 2:]) * CLOCK * 1e6
        expect(case, f"{cell} hold in cycle {k}", float(row["hold_us"]), hold)
    for (cell, k), error in errors.items():
        if cell in ("A", "B"):
            row = picked[(cell, k)]
            expect(case, f"{cell} error in cycle {k}", float(row["error_na"]), error)
            nominal = rows[k]["a"] if cell == "A" else rows[k]["b"]
            expect(case, f"{cell} sample in cycle {k}", float(row["sampled_na"]), nominal)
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

    # threshold of each history, offset plus the trip over the slope
    for row in table(folder, "model_comparator.csv"):
        history = int(row["previous_decisions"], 2)
        k = next(k for k in tests if rows[k]["history"] == history)
        want = offsets[tests.index(k)] + (shift if early else TRIP / SLOPE * 1e9)
        expect(case, f"threshold after {row['previous_decisions']}", float(row["threshold_na"]), want, tolerance)
        expect(case, f"uncertainty after {row['previous_decisions']}", float(row["uncertainty_na"]),
               uncertainty, tolerance)


def bad_case(case, **faults):
    """A broken compare must leave the threshold out, and the cells and reference in."""
    folder, figures, complete, _, _ = run(case, {}, [0.0, 0.0, 0.0, 0.0], {3: 514.0}, **faults)
    if complete or "threshold_worst_na" in figures:
        failures.append(f"{case}: printed {figures} from a broken input")
    if "held_error_worst_na" not in figures or "reference_na" not in figures:
        failures.append(f"{case}: the cells' or the reference's figure is missing")


# worst held error first, then last; the threshold offsets sum to zero against the test signs so
# that the fitted slope is exact
good_case("worst_first", {("A", 1): -0.9, ("B", 3): 0.5, ("C_to_a", 5): 0.3, ("C_to_b", 5): -0.4},
          [0.3, 0.1, 0.2, 0.0], 0.9, 1.1)
good_case("worst_last", {("A", 1): 0.2, ("B", 3): -0.5, ("C_to_a", 10): 0.6, ("C_to_b", 10): 1.3},
          [-0.5, -1.2, -1.3, -2.0], 1.3, 1.2)

# every test turns inside the reset kick, so the trip is only bracketed: between the swings that
# the closest test on each side has 150 ns after the reset opens (145 ns into a 2.4 us ramp)
share = 145e-9 / 2.4e-6
good_case("bracketed", {("A", 1): -0.9}, [0.3, 0.1, 0.2, 0.0], 0.9, 0.3 - 0.1 * share, early=True,
          shift=-0.1 * share, uncertainty=9.9 * share)

# a compare left mid-rail, and tests whose cmp goes against the bus, must not give figures
bad_case("undecided", undecided=3)
bad_case("inverted", inverted=True)

for failure in failures:
    print(failure)
print(f"{len(failures)} model measure checks failed")
sys.exit(1 if failures else 0)
