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
      └─[dm]── dummy      └─[c_x]─ C ─[c_sum]─┤    ├─ bus_clamp (P3)
                                              │    └─[sum_park]─ park load (P1, P2)
 iref ─► ref_sink (1:1, 512 nA) ─[ref_on]─────┘ (else [ref_dump])
 iref ─► J mirror (J = 3 x iref) ─► cells, dummy, park load
 bias_gen (constant-gm, start-up, pd) ─► cascode and comparator biases
 sequencer (d_cosim) ─► switch drivers ─► every switch above; code, valid
```

RESULTS_TABLE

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

`.ci/run` installs the Debian packages that the build uses and then runs the same two steps from a
clean tree. `make bench BENCH=hold CORNER=ss_cold` runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches, one per figure group |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the sequencer's testbenches |
| doc/ | design review and design notes |
