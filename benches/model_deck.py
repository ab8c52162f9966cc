"""Writes the model bench deck: the converter's phase sequence around nanoamp_core."""
import os
import sys

CLOCK = 2.5e-6
EDGE = 2e-9
START = CLOCK
REFERENCE = 512.0

# routing as rtl/nanoamp_seq.sv sets it, in its wake state and for bit 0 ("input") and bits 1
# to 7 ("residue")
WAKE = {"sample_a", "sample_b", "sample_c", "cmp_reset", "dummy_in", "a_park", "b_park", "c_park",
        "sum_park", "x_park", "ref_dump", "clamp_on"}

# drivers of the bench, each with the control it follows
DRIVEN = ["sample_a", "sample_b", "sample_c", "a_in", "b_in", "a_x", "b_x", "c_x", "a_park",
          "b_park", "c_park", "cmp_in", "cmp_reset", "ref_on", "clamp_on"]


def controls(kind, phase, decision):
    """Controls that are high in one phase (1 to 4) of a bit."""
    first = kind == "input"
    on = set()
    if phase != 3:
        on.add("cmp_reset")
    if phase in (2, 3):
        on.add("cmp_in")
    if not (first and phase in (1, 2)):
        on.add("dummy_in")
    if first or phase in (3, 4):
        on.add("x_park")
    if phase != 4:
        on.add("clamp_on")
    if phase == 1:
        on |= {"sample_a", "b_park", "sum_park", "ref_dump"}
        on |= {"a_in", "c_park"} if first else {"a_x", "c_x"}
    elif phase == 2:
        on |= {"sample_b", "a_park", "sum_park", "ref_dump"}
        on |= {"b_in", "c_park"} if first else {"b_x", "c_x"}
    elif phase == 3:
        on |= {"a_sum", "b_sum", "c_park", "ref_on"}
    else:
        on |= {"a_sum", "b_sum", "c_sum", "sample_c"}
        on.add("ref_on" if decision else "ref_dump")
    return on


def length(kind, phase):
    """Clocks in one phase. Bit 0 samples the input for three clocks in P1 and in P2."""
    return 3 if kind == "input" and phase in (1, 2) else 1


def phase_ends(sequence):
    """End time of each phase (1 to 4) of every cycle."""
    ends = []
    clock = 0
    for kind, _, _, _, _ in sequence:
        cycle = []
        for phase in (1, 2, 3, 4):
            clock += length(kind, phase)
            cycle.append(START + clock * CLOCK)
        ends.append(cycle)
    return ends


def nominal(sequence):
    """Currents each cycle should carry: out of A and B, into C, and the net into bus_sum in P3."""
    rows = []
    held_c = 0.0
    for kind, a, b, decision, role in sequence:
        if kind == "residue":
            a = b = held_c
        net = a + b - REFERENCE
        held_c = a + b - (REFERENCE if decision else 0.0)
        rows.append({"kind": kind, "a": a, "b": b, "net": net, "c": held_c,
                     "decision": decision, "role": role})

    # tests are filed under the preset decisions of the two cycles before them, older first, and a
    # history's second test points back at its first
    firsts = {}
    for k, row in enumerate(rows):
        row["test"] = int(row["role"] == "test")
        row["history"] = -1
        row["first"] = -1
        if row["test"]:
            row["history"] = 2 * rows[k - 2]["decision"] + rows[k - 1]["decision"]
            row["first"] = firsts.get(row["history"], -1)
            firsts.setdefault(row["history"], k)
    return rows


def states(sequence):
    """Controls of each clock, the wake clock first."""
    out = [WAKE]
    for kind, _, _, decision, _ in sequence:
        for phase in (1, 2, 3, 4):
            out += [controls(kind, phase, decision)] * length(kind, phase)

    # each shared driver needs the exact complement of its partner in every state
    for state in out:
        assert ("a_sum" in state) == ("b_sum" in state)
        assert ("sum_park" in state) != ("a_sum" in state)
        assert ("c_sum" in state) != ("clamp_on" in state)
        assert ("ref_dump" in state) != ("ref_on" in state)
        assert ("x_park" in state) != ("c_x" in state)

        # each input pin parks on its own dummy exactly when the converter's pin is on its dummy
        assert ("dummy_in" in state) != ("a_in" in state or "b_in" in state)
    return out


def pwl(levels):
    """PWL text for a list of booleans, one a clock, with the dac_bridge's 2 ns edges."""
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            t = START + (n - 1) * CLOCK
            points += [(t, levels[n - 1]), (t + EDGE, levels[n])]
    return " ".join(f"{t:.6g} {'{vdd}' if level else '0'}" for t, level in points)


def input_source(rows, ends, cell):
    """A's or B's bench current, which steps 100 ns after that cell's sampling phase ends."""
    inputs = [(k, r[cell]) for k, r in enumerate(rows) if r["kind"] == "input"]
    value = inputs[0][1] if inputs else 0.0
    phase = 1 if cell == "a" else 2
    points = [(0.0, value)]
    for (k, _), (_, target) in zip(inputs, inputs[1:]):
        t = ends[k][phase - 1] + 100e-9
        if target != value:
            points += [(t, value), (t + 10e-9, target)]
            value = target
    return " ".join(f"{t:.6g} {i:.6g}n" for t, i in points)


def vectors(rows, ends, table):
    """The sequence as control vectors, for the run and for the measures."""
    # setcs keeps the folder's case, which set would lower, so tables reach a folder with capitals
    lines = [f"let cycles = {len(rows)}", f"let reference_nominal = {REFERENCE:g}", f'setcs tabledir = "{table}"']
    for phase in (1, 2, 3, 4):
        values = " ".join(f"{cycle[phase - 1]:.9g}" for cycle in ends)
        lines.append(f"compose p{phase}_end values {values}")

    # pins of the input cycles, as the sequence gives them
    for key in ("a", "b"):
        values = " ".join(f"({r[key] if r['kind'] == 'input' else 0:.6g})" for r in rows)
        lines.append(f"compose pin_{key} values {values}")

    # a history cycle's pins are set for the test that follows it
    steered = [int(r["kind"] == "input" and k + 1 < len(rows) and rows[k + 1]["test"] == 1)
               for k, r in enumerate(rows)]
    columns = {"residue": [int(r["kind"] == "residue") for r in rows],
               "reference_on": [int(r["decision"]) for r in rows],
               "test": [r["test"] for r in rows],
               "history": [r["history"] for r in rows],
               "first": [r["first"] for r in rows],
               "steered": steered}
    for name, values in columns.items():
        lines.append(f"compose {name} values " + " ".join(f"({v})" for v in values))
    return lines


def control(rows, ends, table, root):
    """Control section: the sequence as vectors, the run with its test currents, then the measures."""
    lines = [".control"] + vectors(rows, ends, table)
    for name in ("model_run.sp", "model_measure.sp"):
        with open(os.path.join(root, "benches", name)) as handle:
            lines.append(handle.read().rstrip())
    return lines


def circuit(title, header, netlist, root, levels):
    """Title, models, the model bench's circuit and the phase controls of every clock."""
    lines = [title, f".include {header}", f".include {netlist}"]
    with open(netlist) as handle:
        if ".subckt nanoamp_core " not in handle.read().lower():
            lines.append(f".include {root}/cells/nanoamp_core.spice")
    lines.append(f".include {root}/benches/model.sp")

    lines.append("")
    lines.append("* phase controls")
    for name in DRIVEN:
        lines.append(f"V_{name} {name} 0 pwl({pwl([name in s for s in levels])})")
    lines.append(f"V_sum sum 0 pwl({pwl(['a_sum' in s for s in levels])})")
    return lines


def deck(sequence, header, netlist, root, table):
    rows = nominal(sequence)
    ends = phase_ends(sequence)
    levels = states(sequence)
    lines = circuit("model: cell held errors, comparator thresholds and reference current for the real-number model",
                    header, netlist, root, levels)

    # The run control alters these before each history cycle, so they start at the lead's pins.
    lines.append(f"IIN_A iin_a 0 dc {rows[0]['a']:.6g}n")
    lines.append(f"IIN_B iin_b 0 dc {rows[0]['b']:.6g}n")
    stop = ends[-1][3]
    lines.append(f".tran 50n {stop:.6g}")
    lines.append(".save i(vm_a) i(vm_b) i(vm_c) i(vm_ref) i(vm_clamp) v(cmp) v(cmp_node) v(vdd)")

    lines.append("")
    lines += control(rows, ends, table, root)
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# cycles: kind, A's and B's pins in nA (input cycles), reference on in P4, role
# Every test compares after a history cycle whose pins sum to 256 nA (preset 0) or 768 nA
# (preset 1), so that A and B copy C at a net near 0 in the test. These pins are only the
# starting point, because the run moves each history cycle's pins to put its test on a target.
# The range cycles read C near 384, 0, 512 and 1024 nA and after both clamps.
SEQUENCE = [
    ("input", 1024, -128, 1, "lead"),
    ("residue", 0, 0, 1, "range"),
    ("input", 2, 254, 0, "history"),
    ("residue", 0, 0, 0, "test"),
    ("input", -250, 506, 0, "history"),
    ("residue", 0, 0, 0, "test"),
    ("input", 1024, -256, 1, "history"),
    ("residue", 0, 0, 1, "test"),
    ("input", 262, 506, 1, "history"),
    ("residue", 0, 0, 1, "test"),
    ("input", 768, 0, 1, "history"),
    ("residue", 0, 0, 0, "test"),
    ("input", -512, 768, 0, "history"),
    ("residue", 0, 0, 1, "test"),
    ("input", 128, 128, 0, "history"),
    ("residue", 0, 0, 1, "test"),
    ("residue", 0, 0, 0, "range"),
    ("input", 512, 256, 1, "history"),
    ("residue", 0, 0, 0, "test"),
    ("residue", 0, 0, 0, "range"),
    ("residue", 0, 0, 1, "range"),
]

if __name__ == "__main__":
    root = os.getcwd()
    sys.stdout.write(deck(SEQUENCE, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root,
                          os.environ["SIGNOFF_DIR"]))
