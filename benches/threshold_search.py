"""Writes the threshold search deck: the model bench's circuit with a bench current into bus_sum."""
import os
import sys

from model_deck import circuit, input_source, nominal, phase_ends, states

HISTORIES = ["00", "01", "10", "11"]

# A and B each, so that a history cycle puts -256 or +256 nA on bus_sum and C holds 256 nA
HARD = {0: 128.0, 1: 384.0}

# bisection limits, in runs and in nA of net bus current
STEPS = 16
WIDTH = 0.25
FIRST_REACH = 1.6


def sequence():
    """A lead cycle, then for each history two hard decisions and a residue test near zero."""
    cycles = [("input", HARD[0], HARD[0], 0, "lead")]
    for history in HISTORIES:
        for decision in (int(history[0]), int(history[1])):
            cycles.append(("input", HARD[decision], HARD[decision], decision, "history"))
        cycles.append(("residue", 0, 0, 1, "test"))
    return cycles


def injection(rows, ends):
    """Bench current into bus_sum, on while the bus is parked before each test's P3."""
    points = [(0.0, "0")]
    tests = [k for k, row in enumerate(rows) if row["role"] == "test"]
    for history, k in zip(HISTORIES, tests):
        level = f"{{inject_{history}*1e-9}}"
        start = ends[k - 1][3] + 100e-9
        points += [(start, "0"), (start + 10e-9, level)]
        if k + 1 < len(rows):
            stop = ends[k][3] + 100e-9
            points += [(stop, level), (stop + 10e-9, "0")]
    return " ".join(f"{t:.9g} {level}" for t, level in points)


def control(rows, ends, table, root):
    tests = [k for k, row in enumerate(rows) if row["role"] == "test"]
    expected = " ".join("1" if row["net"] > 0 else "0" for row in rows)
    lines = [".control", f"let steps_limit = {STEPS}", f"let width_limit = {WIDTH}",
             f"let first_reach = {FIRST_REACH}", f"let stop_time = {ends[-1][3]:.9g}",
             f'setcs tabledir = "{table}"']
    lines.append("compose p3_end values " + " ".join(f"{cycle[2]:.9g}" for cycle in ends))
    lines.append(f"compose expected values {expected}")
    lines.append("compose test_cycle values " + " ".join(str(k) for k in tests))
    with open(os.path.join(root, "benches", "threshold_search.sp")) as handle:
        lines.append(handle.read().rstrip())
    return lines


def deck(header, netlist, root, table):
    cycles = sequence()
    rows = nominal(cycles)
    ends = phase_ends(cycles)
    levels = states(cycles)
    for row in rows:
        if row["role"] == "test":
            assert abs(row["net"]) < 1.0
        else:
            assert abs(row["net"]) >= 200.0

    lines = circuit("threshold_search: comparator threshold after each pair of decisions, by a bench current into bus_sum",
                    header, netlist, root, levels)
    lines.append(f"IIN_A iin_a 0 pwl({input_source(rows, ends, 'a')})")
    lines.append(f"IIN_B iin_b 0 pwl({input_source(rows, ends, 'b')})")

    # The capacitor sits on bus_sum through the meter, so it is kept small against the bus's own
    # load to leave the comparator's integration as the converter sees it.
    lines.append("")
    lines.append("* bench current into bus_sum")
    lines.append(".param " + " ".join(f"inject_{history}=0" for history in HISTORIES) + " return_voltage=0.7")
    lines.append(f"IINJECT 0 inject pwl({injection(rows, ends)})")
    lines.append("RINJECT inject inject_return 100meg")
    lines.append("VINJECT_RETURN inject_return 0 {return_voltage}")
    lines.append("CINJECT inject 0 10f")
    lines.append("VM_INJECT inject bus_sum 0")
    lines.append(".save i(vm_a) i(vm_b) i(vm_ref) i(vm_inject) v(cmp) v(bus_sum) v(vdd)")

    lines.append("")
    lines += control(rows, ends, table, root)
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd(),
                          os.environ["SIGNOFF_DIR"]))
