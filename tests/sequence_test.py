"""The model bench's phase controls against the sequencer's own outputs in Icarus."""
import ast
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "nanoamp_seq.sv")
DECK = os.path.join(ROOT, "benches", "model_deck.py")
WORK = os.path.join(ROOT, "build", "tests", "sequence")
PLANTED = [os.path.join(ROOT, "tests", "cases", name)
           for name in ("model_deck_swap.patch", "model_deck_short_input.patch")]

# Clocks of each (bit, phase) in a frame, from the phase table of the architecture. Bit 0's
# sampling phases take three clocks each. The deck's own clocks are compared one by one, so a deck
# whose phases run longer or shorter than these is caught as well.
LAYOUT = {(0, 1): [0, 1, 2], (0, 2): [3, 4, 5], (0, 3): [6], (0, 4): [7]}
for bit in range(1, 8):
    for phase in range(1, 5):
        LAYOUT[(bit, phase)] = [4 * bit + 3 + phase]
FRAME = 36

# decisions of bits 0 to 7 in the two recorded frames, so every bit takes both values
PATTERNS = [[1, 0, 1, 0, 1, 0, 1, 0], [0, 1, 0, 1, 0, 1, 0, 1]]


class Broken(Exception):
    pass


def positions(path):
    """ctl's width and the name of each bit, from the localparams at the top of the RTL."""
    with open(path) as handle:
        text = handle.read()
    width = re.search(r"output\s+logic\s+\[(\d+):0\]\s+ctl\b", text)
    block = re.search(r"// control bit positions\n((?:[ \t]*localparam int \w+ = \d+;\n)+)", text)
    if not width or not block:
        raise Broken("ctl's width or its bit positions not found in the RTL")
    width = int(width.group(1)) + 1
    names = {}
    for name, value in re.findall(r"localparam int (\w+) = (\d+);", block.group(1)):
        names[int(value)] = name.lower()
    if sorted(names) != list(range(width)):
        raise Broken(f"the bit positions do not cover ctl[{width - 1}:0] once each")
    return width, names


def deck_controls(path):
    """The deck's module, and the controls it drives or relates in states()'s asserts."""
    spec = importlib.util.spec_from_file_location("model_deck_under_test", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    with open(path) as handle:
        tree = ast.parse(handle.read())
    asserted = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.FunctionDef) and node.name == "states":
            for check in ast.walk(node):
                if isinstance(check, ast.Assert):
                    asserted |= {c.value for c in ast.walk(check)
                                 if isinstance(c, ast.Constant) and isinstance(c.value, str)}
    if not asserted:
        raise Broken("no asserts found in the deck's states()")
    return module, set(module.DRIVEN) | asserted


def simulate(width):
    """Runs the sequencer through wake and two frames; returns its controls a clock."""
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    schedule = []
    for pattern in PATTERNS:
        frame = [0] * FRAME
        for (bit, phase), clocks in LAYOUT.items():
            for clock in clocks:
                frame[clock] = pattern[bit]
        schedule += frame
    with open(os.path.join(WORK, "cmp.mem"), "w") as handle:
        handle.write("\n".join(str(level) for level in schedule) + "\n")

    compile_command = ["iverilog", "-g2012", "-o", "sequence_tb.vvp", f"-Psequence_tb.WIDTH={width}",
                       f"-Psequence_tb.CLOCKS={len(schedule)}", RTL,
                       os.path.join(ROOT, "tests", "sequence_tb.sv")]
    for command in (compile_command, ["vvp", "-n", "sequence_tb.vvp"]):
        try:
            result = subprocess.run(command, cwd=WORK, capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise Broken(f"{command[0]} did not run: {error}")
        if result.returncode != 0:
            raise Broken(f"{command[0]} exited {result.returncode}: {result.stderr.strip()}")
    lines = result.stdout.splitlines()
    with open(os.path.join(WORK, "sequence_tb.log"), "w") as handle:
        handle.write(result.stdout)

    edges = []
    changes = []
    pattern = re.compile(rf"(\d+) ctl ([01]{{{width}}}) valid ([01])$")
    for line in lines:
        if line in ("done", "timeout") or line.startswith("VCD info") or line.startswith("WARNING"):
            continue
        if line.endswith(" edge") and line[:-5].isdigit():
            edges.append(int(line[:-5]))
            continue
        match = pattern.match(line)
        if not match:
            raise Broken(f"unparsed line in the Icarus log: {line!r}")
        changes.append((int(match.group(1)), int(match.group(2), 2), match.group(3) == "1"))
    if "done" not in lines:
        raise Broken("the testbench did not reach its last frame")

    # controls held through each clock, from its rising edge to the next
    clocks = []
    for start, end in zip(edges, edges[1:]):
        held = [c for c in changes if c[0] <= start]
        inside = [c for c in changes if start < c[0] < end]
        if not held or inside:
            raise Broken(f"ctl changes between the clock edges at {start} and {end}")
        clocks.append(held[-1][1:])
    rises = [n for n in range(1, len(clocks)) if clocks[n][1] and not clocks[n - 1][1]]
    if len(rises) < 2 or rises[1] - rises[0] != FRAME or rises[0] < FRAME + 1:
        raise Broken(f"valid rose at clocks {rises}, not once a {FRAME}-clock frame")
    return clocks, rises[0]


def differences(recorded, first_frame, names, module, compared):
    """Every control that the deck sets otherwise than the sequencer, by frame, bit and phase."""
    def high(value):
        return {names[n] for n in names if value >> n & 1}

    found = []
    unknown = compared - set(names.values())
    if unknown:
        found.append(f"deck controls missing from the RTL: {sorted(unknown)}")

    # the wake state, the clock before bit 0 of the first frame
    wake = high(recorded[first_frame - FRAME - 1][0])
    for name in sorted(compared):
        if (name in wake) != (name in module.WAKE):
            found.append(f"wake: {name} is {int(name in wake)} in the RTL, {int(name in module.WAKE)} in the deck")

    # every clock of a frame, as the deck lays the frame out from its phase table and lengths
    for frame, pattern in enumerate(PATTERNS):
        start = first_frame + frame * FRAME
        sequence = [("input" if bit == 0 else "residue", 0, 0, pattern[bit], "frame") for bit in range(8)]
        try:
            deck = module.states(sequence)[1:]
        except AssertionError:
            found.append(f"frame {frame + 1}: the deck's states() failed its own asserts")
            continue
        if len(deck) != FRAME:
            found.append(f"frame {frame + 1}: the deck runs {len(deck)} clocks, the sequencer {FRAME}")
        for (bit, phase), clocks in LAYOUT.items():
            for clock in clocks:
                if clock >= len(deck):
                    continue
                rtl = high(recorded[start + clock][0])
                for name in sorted(compared):
                    if (name in rtl) != (name in deck[clock]):
                        found.append(f"bit {bit} P{phase} clock {clock} decision {pattern[bit]}: {name} is "
                                     f"{int(name in rtl)} in the RTL, {int(name in deck[clock])} in the deck")
    return found


def check(deck_path, recorded, first_frame, names):
    module, compared = deck_controls(deck_path)
    return differences(recorded, first_frame, names, module, compared), compared


def main():
    passed = failed = 0
    try:
        width, names = positions(RTL)
        recorded, first_frame = simulate(width)

        # Controls that share a driver in the deck (sum_park, c_sum, x_park, ref_dump, dummy_in)
        # are compared through its asserts. bias_down is left out, because the deck's bias
        # generator never powers down and nothing in it follows that control.
        found, compared = check(DECK, recorded, first_frame, names)
        print(f"compared: {' '.join(sorted(compared))}")
        print(f"not compared: {' '.join(sorted(set(names.values()) - compared))}")
        if found:
            print("FAIL model_deck.py against the RTL:")
            print("\n".join(f"  {line}" for line in found))
            failed += 1
        else:
            print("pass model_deck.py against the RTL")
            passed += 1

        # each planted bug, on a copy of the deck, must be caught
        for patch in PLANTED:
            label = os.path.basename(patch)
            with tempfile.TemporaryDirectory() as folder:
                os.makedirs(os.path.join(folder, "benches"))
                shutil.copy(DECK, os.path.join(folder, "benches"))
                applied = subprocess.run(["git", "apply", patch], cwd=folder, capture_output=True, text=True)
                if applied.returncode != 0:
                    raise Broken(f"{label} did not apply: {applied.stderr.strip()}")
                planted, _ = check(os.path.join(folder, "benches", "model_deck.py"), recorded, first_frame,
                                   names)
            caught = [line for line in planted if line not in found]
            if caught:
                print(f"pass {label} caught: {caught[0]}")
                passed += 1
            else:
                print(f"FAIL {label} not caught")
                failed += 1
    except Broken as error:
        print(f"FAIL {error}")
        failed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or passed != 1 + len(PLANTED) else 0


if __name__ == "__main__":
    sys.exit(main())
