# sesame-nanoamp

sesame-nanoamp is an 8-bit current-input ADC hard macro on SKY130 for an industrial gas monitor. It
digitises 0 to 512 nA from a potentiostat's output mirror with a 2 nA LSB, at 11.1 kS/s from a
400 kHz clock, on 1.6 to 2.0 V from -40 to 85 C. It is a recirculating switched-current algorithmic
converter with ratio-independent doubling: the residue is held in one switched-current cell, copied
into two more, and the two held copies are summed, so the gain of two rests on each cell
reproducing its own current and not on device matching. A fixed 512 nA reference is subtracted on
each 1 decision, so there is no current DAC.

## Block diagram

```
 iin ─┬─[a_in]─┐   bus_x ─┬─[a_x]─ A ─[a_sum]─┐
      ├─[b_in]─┼──────────┼─[b_x]─ B ─[b_sum]─┤ bus_sum ─[cmp_in]─ comparator ─► cmp
      └─[dm]── dummy      └─[c_x]─ C ─[c_sum]─┤    ├─[clamp_on]─ bus_clamp (P1 to P3, else on park)
                                              │    └─[sum_park]─ park load (P1, P2)
 iref ─► ref_sink (1:1, 512 nA) ─[ref_on]─────┘ (else [ref_dump])
 iref ─► J mirror (J = 3 x iref) ─► cells, dummy, park load
 bias_gen (constant-gm, start-up, pd) ─► cascode, booster, clamp and comparator biases
 sequencer (d_cosim) ─► switch drivers ─► every switch above; code, valid
```

A conversion takes 36 clocks. Cells A and B each sample the input for three clocks, then every bit
compares 2R with the reference on bus_sum (P3), lets C sample 2R less the reference when the bit is
1 (P4), and copies C's current back into A and B through bus_x (P1, P2). The sequencer registers
each decision at the edge that ends P3 and loads the code at the end of the frame.

Only A, B, the reference and C are on bus_sum while C samples. The clamp that limits the bus in P3
rests on the park node in P4 and returns with bus_sum's own park in P1. Each cell's memory cascode
is regulated by a one-transistor booster, so a held cell delivers the same current at whatever
terminal voltage the next cell samples at. The comparator's first stage is a cascoded common
source on a bias current, diode-connected while in reset, so its zero settles within a few tens
of nanoseconds at every corner. Its reset has a slower driver than the routing switches, so it
opens after the routing edges of P3 and the comparator takes its zero on a bus that has stopped
switching.

## Results

The core (cells A, B, C and the comparator) is drawn by a short Magic script (`layout/nanoamp_core.tcl`)
and passes DRC in the kit's KLayout deck and Magic's full rules, with an LVS match. The J sources
of the three cells are drawn as one common-centroid row of w=1 um units. Every bench that
instantiates the core simulates its extracted netlist, with every other block as transistors from
its schematic, which is why signoff/nanoamp.toml reports those rows as met on the schematic. The
loop bench breaks the cell open and runs its schematic. The model rows come from the
SystemVerilog real-number model (`model/nanoamp_analog.sv`) around the sequencer's RTL, with its
held errors, thresholds and reference from block runs of the extracted core at the same corner and
draw, and its noise from .noise, an estimate. The rows from codes_typical to power_down_current
are from one whole run of `.ci/run` on a clean clone of commit 6faf48a (both sign-off
configurations), and the other rows from the same run at commit f14a4ae, and `doc/datasheet.rst`
gives the same table with the pins, timing and curves. Margin is the distance from the worst
corner to the limit. Rows that miss stand in `signoff/pending` with their reasons. Each of the
23 controls reaches the macro through a buf_2 on vdd, as from the sequencer's output cells, and
active power includes those buffers but leaves out the rest of the sequencer, which runs as RTL
in d_cosim (2.44 uW at tt from the flow's report). Power-down current leaves out the input
current.

| Row | Source | Limit | Worst | Margin | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| codes_typical (LSB, 509, 341, 3, 509 nA) | extracted core | 0 | 0 (tt) | 0 | 0 (254, 170, 1, 254) | | | | |
| codes_corners (LSB) | extracted core | 2 | 1 (ff_hot) | 1 | 0 | 0 | 1 (253, 170, 1, 253) | 0 | 0 |
| held_error (nA) | extracted core | 1 | 0.808 (fs_hot) | 0.192 | 0.456 | 0.585 | 0.659 | 0.280 | 0.808 |
| doubling_error (nA) | extracted core | 3 | 1.289 (ss_cold) | 1.711 | 0.314 | 1.289 | 0.258 | 0.436 | 1.133 |
| core_doubling (nA, own configuration) | extracted core | 3 | 1.289 (ss_cold) | 1.711 | 0.314 | 1.289 | 0.258 | 0.436 | 1.133 |
| cell_loop phase margin (deg) | cell schematic | at least 45 | 68.1 (ss_cold) | 23.1 | 91.4 | 68.1 | 91.5 | 91.1 | 90.5 |
| bias_startup (us) | schematic | 50 | 31.3 (ss_cold) | 18.7 | 10.7 | 31.3 | 9.1 | 20.6 | 13.3 |
| wake_from_power_down (us) | extracted core | 200 | 156.3 | 43.7 | 156.3 | 156.3 | 156.3 | 156.3 | 156.3 |
| wake_from_supply_ramp (us) | extracted core | 200 | 156.3 | 43.7 | 156.3 | 156.3 | 156.3 | 156.3 | 156.3 |
| active_power at 256 nA (uW) | extracted core | 70 | 42.2 (tt) | 27.8 | 42.2 | | | | |
| power_down_current (nA) | extracted core | 100 | 5.7 (tt) | 94.3 | 5.7 | | | | |
| model_agreement (LSB) | model | 1 | 0 where run | open | 0 | not run | 0 | not run | 0 |
| sndr, worst of 8 draws (dB) | model | at least 44 | 42.85 (sf_cold) | -1.15, open | 43.20 | not run | 43.08 | 42.85 (5 draws) | 43.44 |
| dnl_typical (LSB, stretch) | model | 0.5 | 0.34 (tt) | 0.16 | 0.34 | | | | |
| no_missing_codes (stretch) | model | 0 | 0 | 0 | 0 | not run | 0 | 0 (5 draws) | 0 |
| logic_bench (failures) | RTL in Icarus, ideal model | 0 | 0 | 0 | 0 | | | | |
| logic_reset (unknown outputs) | RTL in Icarus | 0 | 0 | 0 | 0 | | | | |
| flow_routed (violations) | OpenROAD, sky130hd | 0 | 0 | 0 | 0 | | | | |
| flow_setup_slack (ns, slow and fast, 5% derate) | OpenROAD, sky130hd | at least 0 | 248.69 | 248.69 | 248.69 | | | | |
| flow_hold_slack (ns, slow and fast, 5% derate) | OpenROAD, sky130hd | at least 0 | 0.162 | 0.162 | 0.162 | | | | |

In the same run convert counts no wrong decision and no unknown decision edge at any corner. The
drawn core passes its own configuration (SIGNOFF PASS), and its planted layout fault, a hold node
trunk stopped short so that every hold capacitor floats, is caught. The sign-off of
signoff/nanoamp.toml also catches its two planted faults: a bias generator timer capacitor drawn a
tenth of its width (bias_startup) and a sequencer that registers each decision one clock late
(logic_bench). The core takes 16,504 um2.

With the comparator's biased first stage and the thresholds read from decisions (a whole
.ci/run on a clean clone of commit 2dbf7ec, run on a loaded machine), convert gives the same codes
at every corner with no wrong decision, and the model gives the transistors' codes at all five
corners (model_diff_lsb = 0 at each). On transfer_4's five near-decision inputs the model misses
the transistors by 1 LSB at one input at ff_hot and nowhere else (`make transfer-model`). The
paragraph after the next describes the run at commit f14a4ae.

At tt, 509 nA converts to 11111110 in both frames, but with only about 0.2 nA to spare. A probe
of the converter with meters on each terminal puts the 253|254 transition near 508.7 nA, and
508.8 nA in the first frame after reset, against the aim of 508.5 nA (pending, with the pin's
0.32 nA loss and C's 0.37 nA loss on bus_x as the main terms). In the .ci/run at commit 6faf48a
the model bench read no threshold for history 00 in its tt run without mismatch (both tests
below it), so model_agreement got no value at tt and that run failed. The second test of a
history now lands 2.5 to 3.5 nA from the first. A whole .ci/run of that change was not made.

The model gives the transistors' codes at tt, ff_hot and fs_hot, the 1 LSB misses at ff_hot
included, and all 20 codes of the transfer sweep at tt. Its SNDR lies between 42.85 and
43.92 dB wherever it runs, against the sndr row's 44 dB, and 49.7 dB at tt without noise, so the
cells' noise from .noise sets the figure, which stays open as out of reach with its attempts in
the design notes. At ss_cold and on three draws at sf_cold the model bench reads no comparator
threshold, so the model does not run there and model_agreement is open at those two corners.
No planted circuit fault moves a model figure yet, because neither row that the model feeds
passes. The whole .ci/run took 18 min 4 s of wall time and 117 CPU minutes on 8 cores, and the
sign-off 1031 s, with the model bench (41 runs, about 51 CPU minutes) the largest and convert the
longest single run (about 300 s). A second run at commit 516b5be, with nothing else running, gave
the same figures in 16 min 5 s and 105 CPU minutes. The per-corner detail, each model run, the transfer sweep, the
crossings of the specification's ranges and the comparator bench are in `doc/results.rst`.

![nanoamp_core layout](doc/nanoamp_core_layout.png)

## Getting started

The machine needs ngspice 45 with d_cosim, Verilator (for the sequencer and the model), Icarus Verilog, Magic, Netgen, KLayout,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` is required:
the test command ends in `signoff run`, and only a run whose last line reads SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN still has rows on `signoff/pending`. `make plots` also
needs Python's matplotlib.

Convert 509, 341, 3 and 509 nA at typical and print the codes:

```
make convert
```

This runs the convert bench at tt on the extracted core and prints each input current with its
code in binary and decimal and the ideal code floor(I / 2 nA). 509 nA is read first after reset,
while the bias still settles, and again in the last frame. In the .ci/run on a clean clone of
commit 6faf48a the bench printed:

```
input 509 nA code 11111110 (254) ideal 254
input 341 nA code 10101010 (170) ideal 170
input 3 nA code 00000001 (1) ideal 1
input 509 nA code 11111110 (254) ideal 254
```

The target ends with status 0 once all four codes have come out, whatever they read, and fails
when any is missing. The codes are judged by the sign-off. convert's post script then runs the
model bench's block decks and the model on the same inputs for model_agreement, and the report
of `signoff sim` is kept in `build/signoff/convert.log`.

Run the project's tests and the whole sign-off, then print what is still open:

```
make test
```

The tests run before the sign-off. Besides the sequencer's own testbench and the model bench's
measures and script, they run the sequencer in Icarus and fail when the model bench's deck sets
any control otherwise than the sequencer in any clock, they check that two planted deck faults
(two controls swapped in one phase, and one-clock input phases) are caught, and they check the
SNDR and code-density measurement (`model/measure.py`) on records with known answers.

`.ci/run` installs the Debian packages that the build uses and then runs the same steps from a
clean tree. `make bench BENCH=hold CORNER=ss_cold` runs one bench at one corner. `make layout`
draws the core, and the longer runs that stay out of CI are `make transfer`, `make switch`,
`make crossings` and `make noise`, which prints one cell's sampled noise and the noise that a
held cell hands on, from .noise, at the five corners. `make model` runs the model bench at the
five corners, eight mismatch draws each, as the sign-off does, `make thresholds` searches each
history's comparator threshold directly with a bench current at the five corners,
`make transfer-model` converts transfer_4's five near-decision inputs at the five corners with
the model's codes beside the transistors', `make plots` redraws the datasheet's model curves, and
`make flow` takes the sequencer through the stock OpenROAD flow (about 3 minutes) and prints its
violations, slacks and power. `make model-sim` builds the model's Verilator binary, which the
model bench runs and every target that needs it builds first.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| model/ | the real-number model, its bench, its parameter file writer and the SNDR and code-density measurement |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice testbenches, the model bench, the sequencer's reset test and self-checking bench, and the flow script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's tests and their cases, the planted faults among them |
| layout/ | the core's layout script and its picture's generator |
| doc/ | datasheet, design review, design notes, results, the plots and their generator |
