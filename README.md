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
terminal voltage the next cell samples at.

## Results

Every figure below is from the schematic (no layout is drawn yet), taken from a whole run of
`signoff run signoff/nanoamp.toml` on these circuits, at the corner named. Rows that miss stand in
`signoff/pending` with their reasons. Active power leaves out the sequencer, which runs as RTL in
d_cosim, and power-down current leaves out the input current.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| codes (LSB from ideal, worst of 341, 3, 509 nA) | 0 at tt, 2 elsewhere | 0 (170, 1, 254) | 1 (169, 1, 253) | 1 (170, 1, 253) | 0 | 0 |
| held_error_na | 1 | 0.144 | 0.282 | 0.125 | 0.453 | 0.354 |
| doubling_error_na | 3 | 1.86 | 955 | 0.31 | 17.5 | 0.47 |
| phase_margin_deg (sampling loop) | at least 45 | 88.6 | 82.6 | 87.4 | 88.2 | 87.5 |
| settle_us (bias start-up) | 50 | 14.4 | 21.2 | 9.3 | 23.5 | 18.7 |
| wake_us after power-down | 200 | 156 | 156 | 156 | 156 | 156 |
| wake_us after a 100 us supply ramp | 200 | 156 | 156 | 156 | 156 | 156 |
| active_uw at 256 nA | 70 | 39.2 | | | | |
| power_down_na | 100 | 5.4 | | | | |

The sequencer's reset test in Icarus finds no unknown output. The real-number model, the
sequencer's flow and the drawn core are not built yet, so their rows are open. The doubling bench
misses at ss_cold and sf_cold, where the standard-Vt routing switches barely conduct in the middle
of the terminal window at 1.6 V and -40 C. The whole converter still converts within 1 LSB there.

At tt a scratch copy of the converter with a zero-volt meter on every cell terminal puts the
effective input at 508.5, 340.8 and 3.3 nA for 509, 341 and 3 nA (second frame after wake, the
pin returned to 0.722 V, 1 mV below the benches' value). The largest single term is the pin,
whose 100 MOhm source loses 0.33 nA at 509 nA and gains 0.29 nA at 3 nA against its return at
the pin's voltage with 256 nA.

## Getting started

The machine needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` is required: the test command
ends in `signoff run`, and only a run whose last line reads SIGNOFF PASS is signed off. A run that
ends SIGNOFF OPEN still has rows on `signoff/pending`.

Convert the three test currents at typical and print the codes:

```
make convert
```

Run the project's tests and the whole sign-off, then print what is still open:

```
make test
```

`.ci/run` installs the Debian packages that the build uses and then runs the same steps from a
clean tree. `make bench BENCH=hold CORNER=ss_cold` runs one bench at one corner.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches and the sequencer's reset test |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the sequencer's testbenches |
| doc/ | design review and design notes |
