Results
=======

These are the figures of the runs that are too long or too many for CI, and the per-corner detail
behind the README's table. Every figure here comes from the schematic unless its table says
otherwise, and each table names the command and the commit whose tree made it.

Whole converter with buffered controls
--------------------------------------

Each of the 23 controls reaches the macro through a sky130_fd_sc_hd__buf_2 on vdd, and convert
reads 509 nA in the first frame after reset and again in the last. Figures from the .ci/run on a
clean clone of commit 6faf48a (extracted core, every other block as transistors).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - codes for 509, 341, 3 and 509 nA
     - 254, 170, 1, 254
     - 254, 170, 1, 254
     - 253, 170, 1, 253
     - 254, 170, 1, 254
     - 254, 170, 1, 254
   * - wrong_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cmp_unknown_edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - input_error_na
     - 0.526
     - 0.730
     - 0.534
     - 1.414
     - 1.062
   * - held_error_na (hold)
     - 0.456
     - 0.585
     - 0.659
     - 0.280
     - 0.808
   * - doubling_error_na (doubling)
     - 0.314
     - 1.289
     - 0.258
     - 0.436
     - 1.133

Before the switches were resized, the same convert deck gave 253, 170, 1 and 253 at tt
(``signoff sim`` at commit f46e9f9, input_error_na 0.844 nA). A scratch probe of the converter at
a steady 509 nA, tt, with zero-volt meters on each terminal puts the 253|254 transition near
508.7 nA in later frames and 508.8 nA in the first frame after reset on the redrawn core, against
about 509.0 and 509.1 nA before (design notes, Every transfer low at tt). That is 0.7 nA above
508 nA, against the 0.5 nA aimed at, so 509 nA converts to 11111110 with about 0.2 nA to spare.

In the same run the model bench's tt run without mismatch read no threshold for history 00, so
convert's post printed no model_diff_lsb at tt and the run ended SIGNOFF FAIL on model_agreement
(design notes, Second test short of history 00's threshold at tt).

Whole converter at the five corners
-----------------------------------

``signoff sim signoff/nanoamp.toml convert --corner C`` at commit 244aac7. Currents are read from
each route switch's drain current and the sign of its vds, at the end of the phase named.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - codes for 341, 3 and 509 nA
     - 170, 1, 254
     - 170, 1, 254
     - 170, 1, 253
     - 170, 1, 254
     - 170, 1, 254
   * - clamp_p4_na, clamp current into bus_sum at the end of any P4
     - 1.5e-14
     - 2.5e-20
     - 3.9e-10
     - 3.1e-18
     - 3.9e-7
   * - wrong_decisions, against A + B - Iref beyond 2 nA at the end of P3
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cmp_unknown_edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - input_error_na, A or B at the end of bit 0's P3 against the pin current
     - 0.370
     - 0.548
     - 0.479
     - 1.088
     - 0.845
   * - term_min_v
     - 0.664
     - 0.687
     - 0.629
     - 0.643
     - 0.678
   * - term_max_v
     - 0.861
     - 0.923
     - 0.841
     - 0.927
     - 0.902

The input error is mostly the pin's. The 100 MOhm source is returned to the pin's voltage at
256 nA, so at 3 nA it pushes current in and at 509 nA it takes some away, and at the cold and slow
corners the pin moves further from that voltage. The codes are not affected at any corner.

Hold window
-----------

The hold bench holds each cell's terminal at the extremes above, rounded outward to 5 mV. The
three 1.6 V corners share the widest of their windows, because a deck sees the supply and not the
process corner.

.. list-table::
   :header-rows: 1

   * - Supply
     - Low edge (V)
     - High edge (V)
     - From
   * - 1.6 V
     - 0.640
     - 0.930
     - sf_cold (0.643, 0.927), ss_cold, fs_hot
   * - 1.8 V
     - 0.660
     - 0.865
     - tt (0.664, 0.861)
   * - 2.0 V
     - 0.625
     - 0.845
     - ff_hot (0.629, 0.841)

``signoff sim signoff/nanoamp.toml hold --corner C`` at commit 244aac7 (sampling switches through
sample_driver, routing through switch_driver) gives held_error_na of 0.139 at tt, 0.219 at
ss_cold, 0.170 at ff_hot, 0.385 at sf_cold and 0.331 at fs_hot, against 1 nA.

Those figures are from the schematic core, with the bench's 0.3 pF bus load on the terminal
itself. At commit 98dfc70 the load sits behind the route switch, where every bus sits in the
macro (design notes, Bus load on the hold bench's terminal). ``signoff sim signoff/nanoamp.toml
hold --corner C --out build/signoff/hold_bus_C`` then gives these figures on the extracted core,
without mismatch. The before row is the .ci/run at commit 5b97a6a.

.. list-table::
   :header-rows: 1

   * - held_error_na
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - load on the terminal (5b97a6a)
     - 0.323
     - 0.527
     - 0.312
     - 0.415
     - 0.617
   * - load behind the route switch (98dfc70)
     - 0.616
     - 0.688
     - 0.949
     - 0.320
     - 1.27
   * - low edge, high edge (98dfc70)
     - 0.616, 0.411
     - 0.688, 0.262
     - 0.949, 0.750
     - 0.320, 0.253
     - 1.27, 1.001

At fs_hot the row misses its 1 nA. The worst point at every corner is the cell that sinks
1024 nA and holds into the low edge.

Routing switch
--------------

``make switch`` at commit 2bd7c85. The window runs from 0.6 V to vdd - 0.45 V, which holds every
terminal extreme above. The off-current is the worst into a held terminal, with both sides swept
over the window.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - ron_max_kohm
     - 6.78
     - 27.5
     - 4.31
     - 15.2
     - 8.78
   * - at terminal voltage (V)
     - 1.11
     - 0.83
     - 1.415
     - 0.955
     - 0.89
   * - off_leak_pa
     - 0.90
     - 0.70
     - 4.89
     - 0.70
     - 10.1

Transfer sweep
--------------

``make transfer TRANSFER_FLAGS=--schematic`` at commit f335311, on the core's schematic with every
other block as transistors and the sequencer in d_cosim. Each input's residue reaches either end of
the range at some bit. The ideal code is floor(I / 2 nA).

.. list-table::
   :header-rows: 1

   * - Input (nA)
     - Ideal
     - tt
     - ss_cold
   * - 1
     - 0
     - 0
     - 0
   * - 3
     - 1
     - 1
     - 1
   * - 255
     - 127
     - 127
     - 127
   * - 257
     - 128
     - 128
     - 128
   * - 341
     - 170
     - 170
     - 170
   * - 383
     - 191
     - 191
     - 191
   * - 385
     - 192
     - 192
     - 192
   * - 447
     - 223
     - 223
     - 223
   * - 479
     - 239
     - 239
     - 239
   * - 495
     - 247
     - 247
     - 247
   * - 503
     - 251
     - 251
     - 251
   * - 505
     - 252
     - 252
     - 252
   * - 507
     - 253
     - 253
     - 253
   * - 509
     - 254
     - 254
     - 254
   * - 511
     - 255
     - 255
     - 255

Every code is exact at both corners (transfer_error_lsb = 0 in all six decks). A first attempt ran
the fifteen conversions in one deck and was stopped by its 60 minute limit at tt, so the sweep
is now three decks of five, which since share one body and differ only in their five inputs.
The third deck (503 to 511 nA) at tt on the extracted core, after that change, also gives every
code exactly.

A fourth deck, transfer_4, converts inputs whose bit-0 or bit-1 decision lies within 3 nA of
zero: 127.3 and 128.7 nA (bit 1 at -2.8 and +2.8 nA after a 0), 383.3 and 384.7 nA (the same
after a 1) and 254.5 nA (bit 0 at -3 nA). ``signoff sim signoff/nanoamp.toml transfer_4 --corner
C`` at commit ed6b94f, on the extracted core, gives these codes. sf_cold is not one of the
deck's two corners in ``make transfer``, and was run because a reading of the repair converted
254.5 nA to 126 there.

.. list-table::
   :header-rows: 1

   * - Input (nA)
     - Ideal
     - tt
     - ss_cold
     - sf_cold
   * - 127.3
     - 63
     - 63
     - 63
     - 64
   * - 128.7
     - 64
     - 64
     - 64
     - 64
   * - 383.3
     - 191
     - 191
     - 191
     - 192
   * - 384.7
     - 192
     - 192
     - 192
     - 192
   * - 254.5
     - 127
     - 126
     - 127
     - 126

Every miss is 1 LSB, inside the 2 LSB of codes_corners. At tt 254.5 nA passes bit 0 and misses
only the last bit, so its whole error is -0.5 nA or more, about the pin's loss that convert
reads as input_error_na (0.67 nA at tt). At sf_cold convert reads an input_error_na of 2.35 nA,
and an input error of +0.7 nA is enough to put the bit-1 current of 127.3 and 383.3 nA above
zero, so those two misses are not shown to be the comparator's. The deck at the earlier commit
dda8242, with the reference dumped into the park node and the cell before its dummy trim, gave
every code exactly at ss_cold, ff_hot and fs_hot and 126 for 254.5 nA at sf_cold.

Crossings
---------

``make crossings`` at commit 01b0b1b ran each block's short benches once at the crossings of the
specification's ranges that the five corners do not hold. hold and doubling ran on the extracted
core, the loop and comparator benches on the cells' and the comparator's schematics. None of these
runs is part of the sign-off.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.6 V, 85 C
     - ss, 2.0 V, -40 C
     - ss, 1.6 V, -40 C, res and cap low
     - ff, 2.0 V, 85 C, res and cap high
   * - held_error_na (limit 1)
     - 0.340
     - 0.433
     - 0.612
     - 0.283
   * - doubling_error_na (limit 3)
     - 0.615
     - 0.363
     - 1.732
     - 0.459
   * - phase_margin_deg (at least 45)
     - 87.3
     - 88.3
     - 62.8
     - 87.8
   * - settle_us, bias start-up (limit 50)
     - 23.8
     - 10.9
     - 37.1
     - 12.1
   * - ron_max_kohm, route switch
     - 6.74
     - 7.06
     - 27.5
     - 4.31
   * - off_leak_pa, route switch
     - 3.34
     - 1.10
     - 0.70
     - 4.89
   * - reference sink current (nA, low and high window edge)
     - 512.6, 512.6
     - 511.5, 511.7
     - 511.4, 511.6
     - 512.6, 512.7
   * - comparator decision_errors, threshold_na
     - no figures (not finished)
     - 2, 2
     - 0, 1
     - not run

Every row holds at the crossings. The comparator bench, which no row reads, has its own section
below, and its row above comes from there. The sampling switch reads 596 kOhm at the top of the
hold node's range in the loop bench at ss with res and cap low, as at ss_cold.

Drawn core
----------

The J sources of A, B and C are drawn as six w=1 l=4 units in one row, C A B B A C, between
dummies, so the three cells share one centroid. ``signoff run signoff/nanoamp_core.toml`` at commit
608ff9a passes whole (DRC, LVS, the core_doubling row at five corners and the planted layout fault).
The wiring capacitance is the sum of every capacitor in that run's extracted netlist, and the
couplings are read from the same netlist. The before column is the layout at commit 6a89b66, with
each J source one w=2 device.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - area (um²)
     - 14,925
     - 16,216
   * - wiring capacitance (fF)
     - 934
     - 977
   * - each hold node to its two sampling clocks (fF)
     - 0.314, 0.306
     - 0.314, 0.306
   * - each hold node to its own terminal (fF)
     - 0.094
     - 0.094

The row is 18 um longer than the three whole sources were, so cell C and the comparator moved
right by 18 um. Nothing moved inside a cell, and the hold nodes' couplings are unchanged to
0.004 fF.

The extracted core in the converter's benches, before and after, from
``signoff sim signoff/nanoamp.toml hold doubling --corner tt,ss_cold`` and
``signoff sim signoff/nanoamp.toml convert --corner tt``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - held_error_na at tt, ss_cold
     - 0.329, 0.523
     - 0.323, 0.527
   * - doubling_error_na at tt, ss_cold
     - 0.461, 1.432
     - 0.460, 1.393
   * - C's input current for the 2 nA source at tt (nA)
     - 2.400
     - 2.398
   * - codes for 341, 3 and 509 nA at tt
     - 170, 1, 254
     - 170, 1, 254
   * - input_error_na at tt
     - 0.6265
     - 0.6270

core_doubling in the sign-off run reads 0.460, 1.393, 0.452, 0.506 and 1.674 nA at tt, ss_cold,
ff_hot, sf_cold and fs_hot. held_error_na on the extracted core reads 0.312, 0.415 and 0.617 nA at
ff_hot, sf_cold and fs_hot after the change (``hold --corner ff_hot,sf_cold,fs_hot``).

Comparator bench
----------------

``signoff sim signoff/nanoamp.toml comparator --corner C`` at commit 7b6f77f, and the same bench
through ``build/crossings.toml`` for the crossings, on the cells' and the comparator's schematics.
Each of eight buses takes four decisions, with tests of 1, 2, 8 and 256 nA of both signs. Each
decision is judged against the sign of the net current A + B - Iref measured at the end of P3,
and the threshold is the smallest test that is decided right along with every larger one.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_errors
     - threshold_na
     - supply_ua
   * - tt
     - 0
     - 1
     - 1.23
   * - ss_cold
     - 0
     - 1
     - 0.081
   * - sf_cold
     - 0
     - 1
     - 0.105
   * - ss, 2.0 V, -40 C
     - 2
     - 2
     - 1.20
   * - ss, 1.6 V, -40 C, res and cap low
     - 0
     - 1
     - 0.082

At ff_hot and fs_hot that bench did not finish within its 30 minutes, because KLU let its
identical buses drift apart from the first P3 on (design notes, Comparator bench stalled under
KLU). From commit 781f9e0 the bench solves with Sparse, and ``signoff sim signoff/nanoamp.toml
comparator --corner C --out build/signoff/cmp_sparse_C`` at that commit gives the figures below,
on the same schematics. ff_hot took about 90 s. tt, ss_cold and sf_cold read as they did under KLU.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_errors
     - threshold_na
     - supply_ua
   * - tt
     - 0
     - 1
     - 1.23
   * - ss_cold
     - 0
     - 1
     - 0.081
   * - ff_hot
     - 2
     - 2
     - 3.14
   * - sf_cold
     - 0
     - 1
     - 0.105
   * - fs_hot
     - 0
     - 1
     - 1.11

At ff_hot the two wrong decisions are the -1 nA tests, which land at -0.59 and -0.56 nA, read 1,
and see the bus rise by 3 mV over P3. At ss, 2.0 V, -40 C the -1 nA tests likewise land at -0.67
and -0.58 nA and read 1. The cause is in the design notes (Comparator zero taken while the bus
switches). The crossings at ff, 1.6 V, 85 C and ff, 2.0 V, 85 C with res and cap high were not
rerun with Sparse.

With the comparator's reset opened one routing delay after the routing edges (reset_driver),
``signoff sim signoff/nanoamp.toml comparator --corner C --out build/s1/cmp_C`` at commit db8f49f,
and ``signoff sim build/crossings.toml comparator --corner C`` for the two crossings at commit
7e1572b (same circuit), give the figures below on the same schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_errors
     - threshold_na
     - supply_ua
   * - tt
     - 0
     - 1
     - 1.24
   * - ss_cold
     - 0
     - 1
     - 0.079
   * - ff_hot
     - 0
     - 1
     - 2.98
   * - sf_cold
     - 0
     - 1
     - 0.106
   * - fs_hot
     - 0
     - 1
     - 1.13
   * - ss, 2.0 V, -40 C
     - 0
     - 1
     - 1.19
   * - ff, 1.6 V, 85 C
     - 0
     - 1
     - 1.26

The bench's tests are 1 nA apart at the smallest, so a threshold of 1 nA here says only that every
test of 1 nA or more was decided right. The model bench's thresholds on the extracted core are in
the model bench section. With the reference dumped into the park node instead of vdd (commit
dda8242), the same bench made 2 wrong decisions at ss_cold and at sf_cold, with a threshold of
2 nA, and none at the other three corners.

Whole converter on the extracted core
-------------------------------------

The .ci/run at commit 5b97a6a simulated convert on the extracted core, with the common-centroid J
row and the comparator's output moved away from its input. Its figures differ from the schematic
table above mostly in input_error_na, which carries the hold node's remaining wiring coupling.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - codes for 341, 3 and 509 nA
     - 170, 1, 254
     - 170, 1, 254
     - 170, 1, 253
     - 170, 1, 254
     - 170, 2, 254
   * - clamp_p4_na
     - 1.5e-14
     - 2.5e-20
     - 3.9e-10
     - 3.1e-18
     - 4.0e-7
   * - wrong_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cmp_unknown_edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - input_error_na
     - 0.627
     - 0.759
     - 0.783
     - 1.455
     - 1.305
   * - term_min_v, term_max_v
     - 0.666, 0.861
     - 0.687, 0.923
     - 0.635, 0.841
     - 0.643, 0.927
     - 0.678, 0.899

Every terminal extreme lies inside the hold bench's window at its supply. At ff_hot the 509 nA
code is 253, 1 LSB low and inside the 2 LSB of the corner row. Before the comparator's output was
moved (the sign-off run at commit a06f533), cmp read 1 there at bit 6 with A + B - Iref at
-14.0 nA, and that wrong decision happened to keep the code at 254. The residue chain of that frame
(505.0, 496.7, 480.2, 447.1, 380.9 and 248.7 nA against 506, 500, 488, 464, 416 and 320 nA) puts
the input-referred error near -1.1 nA, which the code now follows. At tt input_error_na misses the
0.5 nA aimed at for the whole error, and it stands in signoff/pending.

Model bench
-----------

The sign-off runs the model bench for every one of the sndr row's 8 draws at the five corners, and
once without mismatch at tt for dnl_typical, on the extracted core with every other block as
transistors. ``make model`` runs the same draws through ``signoff sim``. Each run prints the worst
held-current error of the three cells over the ladder, the worst comparator threshold over the
four decision histories and the reference current, and writes the three tables that the model will
read. The figures below are from the .ci/run at commit 5b97a6a, after the comparator's output was
moved away from its input. Each entry is held_error_worst_na, threshold_worst_na and reference_na
in nA, and "none" marks a run whose comparator check failed, so that it printed no threshold.

.. list-table::
   :header-rows: 1

   * - Draw
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - none
     - 0.748, 1.01, 512.1
     -
     -
     -
     -
   * - 1
     - 0.693, 0.72, 514.3
     - 0.616, 2.98, 514.1
     - 0.896, 0.76, 514.6
     - 0.416, none, 514.6
     - 1.218, 1.77, 514.1
   * - 2
     - 0.662, 1.20, 512.3
     - 0.657, none, 511.8
     - 0.922, 0.16, 512.7
     - 0.288, 3.03, 512.2
     - 1.238, none, 512.3
   * - 3
     - 0.712, 1.27, 506.8
     - 0.691, none, 505.3
     - 0.993, 0.86, 507.9
     - 0.437, 4.03, 505.7
     - 1.257, none, 507.5
   * - 4
     - 0.807, 1.10, 512.1
     - 0.698, none, 511.6
     - 1.062, 0.98, 512.6
     - 0.394, 3.41, 512.0
     - 1.375, none, 512.2
   * - 5
     - 0.696, 0.69, 513.1
     - 0.714, none, 512.8
     - 0.971, 0.39, 513.5
     - 0.406, 2.49, 513.2
     - 1.196, 3.81, 513.0
   * - 6
     - 0.715, 1.32, 512.3
     - 0.701, 6.12, 511.8
     - 0.963, 0.92, 512.8
     - 0.421, 3.34, 512.2
     - 1.267, 4.19, 512.3
   * - 7
     - 0.810, 1.63, 512.2
     - 0.750, none, 511.6
     - 1.112, 0.93, 512.7
     - 0.445, none, 512.0
     - 1.353, 4.48, 512.2
   * - 8
     - 0.774, none, 517.2
     - 0.637, none, 517.8
     - 1.073, 1.18, 517.0
     - 0.401, none, 518.2
     - 1.293, 3.87, 516.5

The reference spreads from 505.3 to 518.2 nA over the draws, so the model takes each draw's own
figure. Thresholds run from 0.16 to 6.12 nA where they are printed. On 13 of the 41 runs the
comparator check finds that cmp does not follow its input's swing after the reset kick, mostly at
the cold corners. The likely cause is that the comparator zeroes while bus_sum still switches
(design notes, Comparator zero taken while the bus switches), but it has not been traced on these
runs. Every held error at fs_hot and three at
ff_hot exceed the 1 nA of the held_error row, which the hold bench judges without mismatch. The
worst entries sit at the 1024 nA ends of the ladder.

The 41 runs took 118.6 to 154.7 s of CPU each, as model.sh prints it, and 5561 s in all, eight runs
at a time in that CI run. With no other run beside it, ``signoff sim signoff/nanoamp.toml model
--corner tt --samples 2 -j 1`` took 83 to 89 s a run at commit 6d8502c.

Before the core was drawn, the same bench ran on the core's schematic at commit a06f533
(``signoff sim signoff/nanoamp.toml mismatch --corner C --schematic --samples 8``, under the
bench's former name). There every draw but one gave figures, with thresholds of 0.07 to 4.37 nA.
Each entry is held error, threshold and reference in nA.

.. list-table::
   :header-rows: 1

   * - Draw
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - 0.587, 1.675, 514.35
     - 0.439, 3.475, 514.13
     - 0.470, 1.114, 514.57
   * - 2
     - 0.430, 1.159, 512.25
     - 0.306, 3.120, 511.73
     - 0.343, 0.073, 512.73
   * - 3
     - 0.602, 0.878, 506.77
     - 0.455, 4.265, 505.38
     - 0.536, 0.500, 507.95
   * - 4
     - 0.670, 0.842, 512.14
     - 0.497, 2.726, 511.61
     - 0.688, 0.358, 512.63
   * - 5
     - 0.447, 0.893, 513.12
     - 0.351, 2.870, 512.83
     - 0.522, 0.235, 513.46
   * - 6
     - 0.654, 1.225, 512.32
     - 0.443, 3.433, 511.81
     - 0.539, 0.156, 512.79
   * - 7
     - 0.598, 1.124, 512.18
     - 0.410, 3.300, 511.62
     - 0.508, 0.149, 512.68
   * - 8
     - 0.483, 2.175, 517.17
     - 0.343, 3.657, 517.72
     - 0.349, 1.724, 516.95

.. list-table::
   :header-rows: 1

   * - Draw
     - sf_cold
     - fs_hot
   * - 1
     - 0.377, 3.551, 514.59
     - 0.947, 2.062, 514.12
   * - 2
     - 0.331, 3.050, 512.16
     - 0.702, 1.454, 512.29
   * - 3
     - 0.419, 4.370, 505.74
     - 1.089, 2.202, 507.53
   * - 4
     - 0.466, 2.483, 512.04
     - 1.148, 1.331, 512.19
   * - 5
     - 0.347, 2.584, 513.24
     - 0.721, 1.483, 513.03
   * - 6
     - 0.458, 2.778, 512.24
     - 0.920, 1.951, 512.36
   * - 7
     - 0.381, 3.145, 512.06
     - 0.897, 1.621, 512.24
   * - 8
     - no figures (the comparator's trip was not bracketed)
     - 0.732, 1.845, 516.52

The reference spreads from 505.4 to 517.7 nA over the draws, which the model has to take draw by
draw. The thresholds at the cold corners run 2.5 to 4.4 nA. At fs_hot two draws hold a cell more
than 1 nA off (1.089 and 1.148 nA), which the held_error row, judged without mismatch, does not
see.

Once every J source was split into w=1 l=4 units (commit 608ff9a), the two corners with open
draws were run again, with the same command. Each J source is now two devices with draws of
their own, so the cells' draws differ from those above, while the reference comes out within
0.05 nA of its figure above in every draw.

.. list-table::
   :header-rows: 1

   * - Draw
     - sf_cold
     - fs_hot
   * - 1
     - 0.425, 3.215, 514.58
     - 0.981, 1.517, 514.12
   * - 2
     - 0.434, 2.876, 512.20
     - 0.890, 0.728, 512.30
   * - 3
     - 0.424, 4.952, 505.71
     - 1.011, 2.254, 507.53
   * - 4
     - 0.409, 3.352, 512.01
     - 0.841, 1.401, 512.18
   * - 5
     - 0.371, 2.594, 513.22
     - 0.761, 1.582, 513.03
   * - 6
     - 0.470, 3.224, 512.23
     - 0.922, 1.712, 512.35
   * - 7
     - 0.376, 3.340, 512.03
     - 0.877, 1.843, 512.22
   * - 8
     - no figures (the comparator's trip was not bracketed)
     - 0.947, 1.375, 516.53

At fs_hot one draw still holds a cell more than 1 nA off (1.011 nA), and draw 8 at sf_cold still
gives no figures.

Held error at fs_hot under mismatch
-----------------------------------

``signoff sim signoff/nanoamp.toml model --corner fs_hot --samples 8 -j 2 --out
build/signoff/model_fs_hot`` at commit dddd6a6 reproduces the .ci/run's held_error_worst_na for
every draw (1.218, 1.238, 1.257, 1.375, 1.196, 1.267, 1.353 and 1.293 nA, extracted core). The
hold bench with the same eight draws, ``signoff sim signoff/nanoamp.toml hold --corner fs_hot
--samples 8 -j 2 --out build/signoff/hold_fs_hot_mc`` at commit dddd6a6, still had its bus load
on the terminal and gave the following on the extracted core.

.. list-table::
   :header-rows: 1

   * - Draw
     - held_error_na
     - low edge
     - high edge
   * - none
     - 0.617
     - 0.617
     - 0.348
   * - 1
     - 0.699
     - 0.699
     - 0.368
   * - 2
     - 0.724
     - 0.724
     - 0.404
   * - 3
     - 0.705
     - 0.705
     - 0.464
   * - 4
     - 0.448
     - 0.448
     - 0.355
   * - 5
     - 0.791
     - 0.791
     - 0.254
   * - 6
     - 0.686
     - 0.686
     - 0.355
   * - 7
     - 0.636
     - 0.636
     - 0.327
   * - 8
     - 0.528
     - 0.528
     - 0.366

The two benches differed for two reasons, both traced on draw 4 in scratch copies of the model
bench's deck (design notes, Injection at the hot corners and Input samples one clock long in the
model bench). The hold bench's bus load sat on the terminal and hid about half of the switch
charge, and the model bench samples its input cycles for one clock where the converter takes
three. With the hold bench mended (commit 98dfc70) it reads 1.27 nA at fs_hot without mismatch,
and the eight draws were not rerun. In the model bench's draw 4, three-clock input phases bring
its 1024 nA and 1008 nA input rows from -1.352 and -0.938 nA to +0.074 and +0.121 nA, and the
draw's worst row becomes C sinking 1024 nA at 1.306 nA, which is switch injection. A hold
capacitor 35 um square brings the mended hold bench to 0.746 nA at fs_hot and 0.569 nA at ff_hot
(scratch copy of the extracted netlist, no mismatch). The cells are not changed here.

Model bench with three-clock input phases
-----------------------------------------

The model bench now gives bit 0's sampling phases three clocks each, as the sequencer does (design
notes, Input samples one clock long in the model bench). The one-clock deck is commit dda8242 and
the three-clock deck is commit 61704a5, both run on the extracted core with every other block as
transistors. The rows without mismatch come from ``signoff sim signoff/nanoamp.toml model --corner
C --samples 0 --out build/signoff/NAME``, and the draws from ``signoff sim signoff/nanoamp.toml
model --corner fs_hot --samples 8 -j 2 --out build/signoff/NAME``, which also reruns the corner
without mismatch. Each entry is held_error_worst_na, threshold_worst_na and reference_na in nA,
and "none" marks a run whose comparator check failed. CPU time is the one that model.sh prints.

.. list-table::
   :header-rows: 1

   * - Corner
     - Draw
     - One clock
     - Three clocks
     - CPU one clock (s)
     - CPU three clocks (s)
   * - tt
     - none
     - 0.914, 0.46, 512.1
     - 0.610, 0.39, 512.1
     - 61.6
     - 70.2
   * - fs_hot
     - none
     - 1.547, 0.70, 512.1
     - 1.103, 0.61, 512.1
     - 60.2
     - 76.7
   * - fs_hot
     - none (mismatch run)
     - 1.547, 0.70, 512.1
     - 1.103, 0.61, 512.1
     - 49.6
     - 53.0
   * - fs_hot
     - 1
     - 1.767, 1.08, 514.1
     - 1.140, 0.89, 514.1
     - 59.7
     - 61.4
   * - fs_hot
     - 2
     - 1.438, 0.78, 512.3
     - 1.213, 0.63, 512.3
     - 47.5
     - 62.2
   * - fs_hot
     - 3
     - 2.459, 0.37, 507.5
     - 1.180, 0.42, 507.5
     - 55.9
     - 62.5
   * - fs_hot
     - 4
     - 1.477, 0.52, 512.2
     - 1.114, 0.39, 512.2
     - 55.4
     - 64.8
   * - fs_hot
     - 5
     - 1.362, 0.88, 513.0
     - 1.248, 0.84, 513.0
     - 47.6
     - 73.6
   * - fs_hot
     - 6
     - 1.719, 0.84, 512.4
     - 1.072, none, 512.4
     - 49.4
     - 63.3
   * - fs_hot
     - 7
     - 1.630, 0.66, 512.2
     - 1.117, 0.56, 512.2
     - 55.1
     - 54.7
   * - fs_hot
     - 8
     - 1.382, 1.34, 516.5
     - 1.028, 1.04, 516.5
     - 58.2
     - 56.4

With one-clock input phases every worst entry at fs_hot was A sourcing 1024 nA or B sourcing
1008 nA, read before the cell had settled. With three clocks no input row of 768 nA or more reads
over 0.21 nA in any run, and the worst entry of every run at fs_hot is C sinking 1024 nA from
bus_sum, the switch injection under Open failures in the design notes. The held error at fs_hot therefore still exceeds 1 nA on every draw and without
mismatch, and the held_error row, which the hold bench judges, is not changed by this. The
reference is unchanged. Draw 6 prints no threshold, because two of its tests trip 1.01 mV apart
against the bench's 1 mV. A scratch copy of that draw points to the comparator's delay on a test
whose net current rose from 12 to 18 nA (design notes, Comparator trip spread on one draw at
fs_hot).

The run covers 182.5 us in place of 122.5 us. Over the nine fs_hot runs the three-clock deck took
551.9 s of CPU against 478.4 s (61.3 against 53.2 s a run, 15% more), and the single runs at tt
and fs_hot 70.2 and 76.7 s against 61.6 and 60.2 s. The two decks ran at different times beside
other work on the machine, so single runs differ by more than the decks do. The tt draws, and the
ss_cold, ff_hot and sf_cold corners, were not rerun with the three-clock deck.

Model bench in the .ci/run at commit 1f4bb61
--------------------------------------------

The .ci/run on a clean clone of commit 1f4bb61 ran the model bench on the extracted core with
three-clock input phases, the comparator's delayed reset and the cell after its dummy trim. Each
entry is held_error_worst_na, threshold_worst_na and reference_na in nA, and "none" marks a run
whose comparator check failed, so that it printed no threshold. Every held error is under 1 nA,
the worst 0.883 nA at fs_hot (draw 7), against 1.196 to 1.375 nA at fs_hot at commit 5b97a6a.
The runs took 49 to 82 s of CPU each, 2654 s in all, eight at a time.

.. list-table::
   :header-rows: 1

   * - Draw
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - none
     - 0.361, 0.28, 512.1
     -
     -
     -
     -
   * - 1
     - 0.349, 0.34, 514.3
     - 0.472, none, 514.1
     - 0.447, 0.42, 514.6
     - 0.491, 2.09, 514.6
     - 0.845, 0.70, 514.1
   * - 2
     - 0.530, 0.29, 512.3
     - 0.574, none, 511.8
     - 0.496, 0.33, 512.7
     - 0.754, 2.07, 512.2
     - 0.838, 0.67, 512.3
   * - 3
     - 0.406, 0.62, 506.8
     - 0.485, none, 505.3
     - 0.291, 0.88, 507.9
     - 0.431, 4.56, 505.7
     - 0.658, 0.96, 507.5
   * - 4
     - 0.407, 0.46, 512.1
     - 0.497, none, 511.6
     - 0.323, 0.58, 512.6
     - 0.545, 2.18, 512.0
     - 0.776, 0.06, 512.2
   * - 5
     - 0.422, 0.29, 513.1
     - 0.546, none, 512.8
     - 0.385, 0.39, 513.5
     - 0.637, none, 513.2
     - 0.760, 0.64, 513.0
   * - 6
     - 0.487, 0.45, 512.3
     - 0.531, none, 511.8
     - 0.433, 0.32, 512.8
     - 0.611, none, 512.2
     - 0.732, 0.65, 512.3
   * - 7
     - 0.362, 0.60, 512.2
     - 0.463, none, 511.6
     - 0.508, 0.45, 512.7
     - 0.502, 2.49, 512.0
     - 0.883, 0.71, 512.2
   * - 8
     - 0.408, 0.63, 517.2
     - 0.512, none, 517.8
     - 0.338, 0.75, 517.0
     - 0.564, none, 518.2
     - 0.624, 0.61, 516.5

The thresholds are the bench's own reading, which a direct search on the schematic found up to
about 2 nA off where a kick or a slow turn sets its trip (design notes, Thresholds from the swing
against a direct search).

Real-number model in the .ci/run at commit f14a4ae
--------------------------------------------------

The .ci/run on a clean clone of commit f14a4ae ran the model bench at the five corners, eight
mismatch draws each and one run without mismatch at tt, on the extracted core. After its block
deck and two .noise decks, each run converts the -0.2 dBFS sine and the ramp in
model/model_bench.sv and measures them with model/measure.py. Each entry is sndr_db in dB,
dnl_lsb and inl_lsb in LSB, and missing_codes. The noise in every figure is an estimate from
.noise. "not run" marks a run whose block deck read no comparator threshold, so the model was
not run (model_thresholds in signoff/pending).

.. list-table::
   :header-rows: 1

   * - Draw
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - none
     - 43.41, 0.34, 0.36, 0
     -
     -
     -
     -
   * - 1
     - 43.49, 0.40, 0.30, 0
     - not run
     - 43.48, 0.37, 0.34, 0
     - 43.24, 0.34, 0.25, 0
     - 43.78, 0.40, 0.43, 0
   * - 2
     - 43.25, 0.43, 0.36, 0
     - not run
     - 43.25, 0.35, 0.25, 0
     - 42.85, 0.50, 0.48, 0
     - 43.62, 0.35, 0.44, 0
   * - 3
     - 43.48, 0.37, 0.31, 0
     - not run
     - 43.34, 0.47, 0.40, 0
     - 43.12, 1.12, 1.11, 0
     - 43.92, 0.37, 0.40, 0
   * - 4
     - 43.44, 0.41, 0.34, 0
     - not run
     - 43.31, 0.35, 0.32, 0
     - 42.98, 0.50, 0.55, 0
     - 43.61, 0.38, 0.34, 0
   * - 5
     - 43.37, 0.40, 0.34, 0
     - not run
     - 43.28, 0.47, 0.36, 0
     - not run
     - 43.84, 0.46, 0.48, 0
   * - 6
     - 43.23, 0.46, 0.45, 0
     - not run
     - 43.20, 0.46, 0.42, 0
     - not run
     - 43.88, 0.37, 0.44, 0
   * - 7
     - 43.41, 0.38, 0.29, 0
     - not run
     - 43.41, 0.46, 0.31, 0
     - 43.11, 0.47, 0.37, 0
     - 43.85, 0.38, 0.44, 0
   * - 8
     - 43.20, 0.30, 0.31, 0
     - not run
     - 43.08, 0.38, 0.33, 0
     - not run
     - 43.44, 0.35, 0.48, 0

The SNDR lies between 42.85 dB (sf_cold, draw 2) and 43.92 dB (fs_hot, draw 3) over the 30 runs
in which the model ran, against the sndr row's 44 dB. No run misses a code. The largest DNL,
1.12 LSB, comes with the largest threshold, 4.52 nA after a pair of decisions at sf_cold (draw
3), and every other run stays within 0.50 LSB. The block decks of the same runs, now with a
5 pF input source, give 0.334 to 0.882 nA of held error over every draw and 505.3 to 518.2 nA of
reference. ngspice took 46 to 73 s of CPU a run for the block deck (2343 s for the 41 runs). The
rest of a run took 15.8 s of CPU in the model bench's own test, which runs it on stored tables
with the .noise decks stubbed, and the two .noise decks about 3 s at tt.

Model against the transistors
-----------------------------

convert's post script runs the model bench's block deck and .noise decks at convert's own corner,
without mismatch, and the model without noise on convert's three inputs. In the .ci/run at
commit f14a4ae:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (341, 3, 509 nA)
     - Model
     - model_diff_lsb
   * - tt
     - 170, 1, 254
     - 170, 1, 254
     - 0
   * - ss_cold
     - 170, 1, 254
     - not run
     - not printed
   * - ff_hot
     - 169, 1, 253
     - 169, 1, 253
     - 0
   * - sf_cold
     - 170, 1, 253
     - not run
     - not printed
   * - fs_hot
     - 170, 1, 254
     - 170, 1, 254
     - 0

At ss_cold and sf_cold the block deck read no comparator threshold, so the model was not run and
model_agreement stays open. The model also reproduces both 1 LSB misses at ff_hot.

The model at tt, without noise and on the tables of one model bench run at tt on the extracted
core (``signoff sim signoff/nanoamp.toml model --corner tt``, commit 3550c88's tree), converted the
15 inputs of the transfer sweep and the 5 of transfer_4 in one sequence. It gave every code that
the transistors gave at tt in the two tables above, 126 for 254.5 nA included, so there is no
disagreement to record at tt. At ss_cold the model bench reads no threshold without mismatch, so
the model could not be compared with the sweep there.

Sequencer bench and flow
------------------------

In the same run the logic bench (benches/logic.sh) ran the reset test, with no unknown output in
164 samples, and the self-checking bench around the ideal model, with 0 failures in 41 checks.
The bench converts 0, 1, 3, 255, 256, 341, 509, 511 and 600 nA, puts pd up in the middle of a
conversion, resets in the middle of one, and stops the clock for 100 us low and then high. The
first code came 157.5 us after pd was released. The sign-off's fault check applied the planted
patch that registers each decision one clock late and saw logic_bench fail; a scratch run of the
patched copy fails 15 of the 41 checks.

The flow bench took the sequencer through the stock OpenROAD flow on sky130hd in 136 s of wall
time (153 s of user CPU) with 0 router violations. With a 5% derate the worst setup slack is
248.69 ns, set by the 250 ns limit on the asynchronous inputs, and the worst hold slack 0.162 ns,
between the pd synchroniser's flip-flops at the fast corner (ff, -40 C, 1.95 V). The flow's
report gives the sequencer 2.44 uW at tt and 1.8 V with OpenSTA's default activity (the clock at
400 kHz and every other input 0.1 transitions a clock), beside the 40.2 uW of the analog side in
the active_power row.

Sign-off time
-------------

One .ci/run on a clean clone of commit 5b97a6a, with an empty HOME on the eight-core machine, took
1868 s of wall time and 13,184 s of CPU (220 CPU minutes). For its first 24 minutes two comparator
bench runs outside CI shared the machine. The sign-off took 1839 s, 215 s for the core's own
configuration and 1624 s for signoff/nanoamp.toml. The table gives each bench's time summed over
its runs, as wall time of each single-threaded run (the model bench as the CPU time model.sh
prints).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Longest run (s)
   * - model
     - 41
     - 5561
     - 155
   * - convert
     - 5
     - 3021
     - 618
   * - ramp
     - 5
     - 1114
     - 238
   * - wake
     - 5
     - 1080
     - 227
   * - hold
     - 5
     - 850
     - 177
   * - doubling (its row, core_doubling and the planted fault)
     - 15
     - 1438
     - 111
   * - power
     - 1
     - 304
     - 304
   * - bias_start and loop
     - 10
     - 149
     - 24

The first whole run with the extracted core (commit a06f533) took 248 CPU minutes without the model
bench. KLU, a 50 ns step limit and stopping wake, ramp and power once they have read their figures
brought the same benches from about 248 to about 127 CPU minutes, and the model bench's 41 runs
added 93. The run stays over the 150 CPU minutes that CI allows, and model_run_time stands in
signoff/pending.

One .ci/run on a clean clone of commit 1f4bb61, with an empty HOME on the eight-core machine and
nothing else running, took 827 s of wall time and 5840 s of CPU (97 CPU minutes). The sign-off
took 805 s, 108 s for the core's own configuration and 697 s for signoff/nanoamp.toml. The model
bench's 41 runs took 2654 s of CPU as model.sh prints it (49 to 82 s a run), against 5561 s at
commit 5b97a6a, although its input phases now last three clocks and each run simulates 182.5 us
instead of 122.5 us. Why it takes less CPU than then was not traced.

One .ci/run on a clean clone of commit f14a4ae, with an empty HOME on the eight-core machine,
took 1084 s of wall time (18 min 4 s) and 7024 s of CPU (117 CPU minutes). A few short Icarus
runs and edits of ours shared the machine while it ran. The sign-off took 1031 s, 130 s for the
core's own configuration and 901 s for signoff/nanoamp.toml, whose spec check took 886 s and its
two planted faults 13 s. The model bench was again the largest in CPU: 41 runs, 2343 s in the
block decks and about 18 s a run for the .noise decks and the model. The longest single runs were
convert's, 294 to 309 s each, about 60 s of which is the post script's block decks, then the flow
at 138 s.

A second .ci/run, on a clean clone of commit 516b5be (the documents and one printed line changed),
with an empty HOME, no FLOW_HOME set and nothing else of ours running, exited 0 after 965 s of
wall time (16 min 5 s) and 6320 s of CPU (105 CPU minutes). The sign-off took 921 s, 98 s for the
core's configuration and 823 s for signoff/nanoamp.toml. Every row's figures, the model's SNDR
range and the three model_diff_lsb values equal those of the run at commit f14a4ae, and the
model bench's block decks took 2132 s of CPU.

Cell noise and the resized cell
-------------------------------

The sampled noise comes from ``make noise``, which runs .noise with KLU off, so every noise figure
here is a .noise estimate on the cell's schematic (with bias_gen, ref_sink and the route switches
as transistors), not a transient. The first cut's figures are from commit 5a61853 and the resized
cell's (cascode w=4.5 l=3, booster w=1 l=1, 26 um hold capacitor) from commit c3d26a0. The first
cut's settle row is the settle deck of commit c6772f3 run on the first cut's cell in a scratch
tree, because the deck came after it. The estimate is the one in the design notes, with s the
sample noise and d the driver noise below, against a -0.2 dBFS sine and 2 nA quantisation.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - hold node above 100 kHz (uV), first cut
     - 92.9
     - 71.2
     - 110.8
     - 80.7
     - 101.7
   * - hold node above 100 kHz (uV), resized
     - 80.3
     - 64.1
     - 94.9
     - 69.4
     - 88.5
   * - gm (uS), first cut
     - 10.07
     - 12.08
     - 8.29
     - 12.36
     - 8.39
   * - gm (uS), resized
     - 10.13
     - 12.09
     - 8.65
     - 12.37
     - 8.60
   * - sample_noise_na, first cut
     - 0.935
     - 0.861
     - 0.919
     - 0.998
     - 0.853
   * - sample_noise_na, resized
     - 0.813
     - 0.776
     - 0.821
     - 0.859
     - 0.761
   * - driver_noise_na, first cut
     - 0.812
     - 0.765
     - 0.835
     - 0.854
     - 0.760
   * - driver_noise_na, resized
     - 0.713
     - 0.688
     - 0.736
     - 0.747
     - 0.674
   * - input-referred noise (nA), first cut
     - 1.19
     - 1.11
     - 1.19
     - 1.27
     - 1.10
   * - input-referred noise (nA), resized
     - 1.04
     - 1.00
     - 1.06
     - 1.10
     - 0.98
   * - SNDR estimate (dB), first cut
     - 42.5
     - 43.0
     - 42.5
     - 42.1
     - 43.1
   * - SNDR estimate (dB), resized
     - 43.4
     - 43.7
     - 43.3
     - 43.1
     - 43.8
   * - settle_error_na, first cut
     - 0.010
     - 0.003
     - 0.012
     - 0.001
     - 0.038
   * - settle_error_na, resized
     - 0.024
     - 0.010
     - 0.029
     - 0.003
     - 0.084

The shares of the hold node's noise at tt were 65.5 uV (memory), 46.8 uV (J units), 37.4 uV
(cascode), 21.9 uV (switches) and 12.2 uV (booster) in the first cut, and are 61.9, 44.3, 11.9,
20.6 and 2.3 uV in the resized cell. No corner reaches the 45 dB aimed at, and none reaches the
44 dB of the sndr row. The design notes give the attempts and the reason.

The other rows on the resized cell follow. The loop bench runs the cell's schematic
(``signoff sim signoff/nanoamp.toml loop --corner C`` at commit e8cb753). hold, doubling and
convert run on the extracted core with every other block as transistors
(``signoff sim signoff/nanoamp.toml BENCH --corner C`` at commit 5860f6b). The first cut's
figures are the README's, from the .ci/run at commit 5b97a6a.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - cell_loop phase margin (deg), first cut
     - at least 45
     - 88.6
     - 64.9
     - 87.4
     - 88.2
     - 87.4
   * - cell_loop phase margin (deg), resized
     - at least 45
     - 91.4
     - 68.1
     - 91.5
     - 91.1
     - 90.5
   * - held_error (nA), first cut
     - 1
     - 0.323
     - 0.527
     - 0.312
     - 0.415
     - 0.617
   * - held_error (nA), resized
     - 1
     - 0.299
     - 0.506
     - 0.293
     - 0.410
     - 0.586
   * - doubling_error (nA), first cut
     - 3
     - 0.484
     - 1.398
     - 0.383
     - 0.473
     - 1.645
   * - doubling_error (nA), resized
     - 3
     - 0.389
     - 1.253
     - 0.301
     - 0.544
     - 1.124
   * - codes for 341, 3 and 509 nA, resized
     - ideal at tt, 2 LSB elsewhere
     - 170, 1, 254
     - 170, 1, 254
     - 170, 1, 253
     - 170, 1, 254
     - 170, 2, 254
   * - convert wrong_decisions and cmp_unknown_edges, resized
     - 
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

The codes are those of the first cut at every corner. On the cell's schematic
(``signoff sim signoff/nanoamp.toml hold --corner C --schematic`` at commit 620c83c) held_error
reads 0.128, 0.230, 0.150, 0.381 and 0.325 nA at tt, ss_cold, ff_hot, sf_cold and fs_hot.

The drawn core with the resized cells passes its own configuration
(``signoff run signoff/nanoamp_core.toml -j 2`` at commit c3d26a0, SIGNOFF PASS): no DRC error, an
LVS match, core_doubling on the extracted core at 0.389, 1.253, 0.301, 0.544 and 1.124 nA at tt,
ss_cold, ff_hot, sf_cold and fs_hot, and the planted hold node fault caught. The core takes
16,504 um2 (16,216 before) and 969 fF of wiring capacitance. The switches and the hold node
trunk stay where they were, so the hold node's couplings are as low as before or lower
(``signoff extract signoff/nanoamp_core.toml`` at commit 5860f6b, cell A, and B reads the same within 0.005 fF):

.. list-table::
   :header-rows: 1

   * - Coupling to xa_g (fF)
     - First cut
     - Resized
   * - sample_a
     - 0.314
     - 0.314
   * - sample_a_n
     - 0.306
     - 0.306
   * - term_a
     - 0.094
     - 0.094
   * - xa_x
     - 0.345
     - 0.292
   * - xa_nc
     - 0.130
     - 0.108
   * - xa_j
     - 0.054
     - 0.055

The model, the sndr row and the model bench were not run on the resized cell, and neither were
the transfer sweep, the crossings or the whole .ci/run.

The same decks at commit ed6b94f, after the dummy trim below, through ``make noise`` (76 s in
all). The estimate uses the weights of the design notes (Cell noise), with 2 nA quantisation and
a 177 nA rms sine. These are .noise estimates on the cell's schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - sample_noise_na
     - 0.813
     - 0.776
     - 0.821
     - 0.859
     - 0.761
   * - driver_noise_na
     - 0.713
     - 0.688
     - 0.736
     - 0.747
     - 0.674
   * - settle_error_na
     - 0.024
     - 0.010
     - 0.029
     - 0.003
     - 0.084
   * - SNDR estimate (dB)
     - 43.4
     - 43.7
     - 43.3
     - 43.1
     - 43.9

Dummy switch trimmed for the hot corners
----------------------------------------

With the hold bench's bus load behind the route switch, the resized cell missed the held_error
row at fs_hot. The NMOS half of the dummy switch went from 0.445 um to 0.50 um, which brings
fs_hot's low edge down to 0.759 nA and takes sf_cold's high edge to 0.703 nA, now the two worst
points (design notes, Injection at the hot corners). Every figure below is on the extracted core with every other block as transistors,
from ``signoff sim signoff/nanoamp.toml hold --corner C`` at commit dda8242 (before) and 521c67d
(after).

.. list-table::
   :header-rows: 1

   * - held_error_na (at most 1)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - before, worst
     - 0.529
     - 0.639
     - 0.825
     - 0.306
     - 1.079
   * - before, low edge and high edge
     - 0.529, 0.328
     - 0.639, 0.224
     - 0.825, 0.604
     - 0.306, 0.272
     - 1.079, 0.798
   * - after, worst
     - 0.313
     - 0.451
     - 0.235
     - 0.703
     - 0.759
   * - after, low edge and high edge
     - 0.151, 0.313
     - 0.243, 0.451
     - 0.235, 0.138
     - 0.240, 0.703
     - 0.759, 0.478

The worst corner went from 1.079 nA to 0.759 nA, a margin of 0.241 nA. At tt the worst point is
now the high edge, where the cell sources 1024 nA. The convert bench
(``signoff sim signoff/nanoamp.toml convert --corner C`` at commit 521c67d, extracted core) gives
these codes for 341, 3 and 509 nA, with no wrong decision and no unknown decision edge at any
corner. The before rows are those of the resized cell and of the drawn core table above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - codes, before
     - 170, 1, 254
     - 170, 1, 254
     - 170, 1, 253
     - 170, 1, 254
     - 170, 2, 254
   * - codes, after
     - 170, 1, 254
     - 170, 1, 254
     - 169, 1, 253
     - 170, 1, 253
     - 170, 1, 254
   * - input_error_na, before
     - 0.627
     - 0.759
     - 0.783
     - 1.455
     - 1.305
   * - input_error_na, after
     - 0.670
     - 0.473
     - 0.831
     - 2.348
     - 0.890

Every code stays within the 2 LSB of the corners row and is exact at tt, but ff_hot and sf_cold
each lose one code that they had, since the wider dummy lowers every held error at those
corners by more than at fs_hot.

The drawn core passes its own configuration (``signoff run signoff/nanoamp_core.toml -j 2`` at
commit ce9cc2c, SIGNOFF PASS), with no DRC error, an LVS match and the planted hold node fault
caught. The layout changes only the dummy's width, and the core still takes 16,504 um2 with
969 fF of wiring capacitance. The before row is that run at commit c3d26a0, whose cell is the
same as at dda8242.

.. list-table::
   :header-rows: 1

   * - core_doubling (nA, at most 3)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - before
     - 0.389
     - 1.253
     - 0.301
     - 0.544
     - 1.124
   * - after
     - 0.160
     - 1.062
     - 0.088
     - 0.515
     - 1.046

The hold node's couplings, from the extraction of the hold run at fs_hot, are 0.314 fF to
sample_a, 0.305 fF to sample_a_n and 0.095 fF to term_a, against 0.314, 0.306 and 0.094 fF before.
The coupling to the terminal rose by 0.1 aF. Cells B and C read the same.

The NMOS dummy is off while its cell samples, so the sampling loop sees only its junction and
overlap capacitance. The loop bench (``signoff sim signoff/nanoamp.toml loop --corner C`` at
commit 521c67d, cell schematic) reads 91.4, 68.1, 91.5, 91.1 and 90.5 degrees of phase margin at
tt, ss_cold, ff_hot, sf_cold and fs_hot, as for the resized cell. The settle and noise decks that
``make noise`` runs no longer match the reference sink's ports at commit dda8242 (design notes,
Noise decks behind the reference sink's ports), so these figures come from scratch copies of the
three decks with the sink's park port tied to vdd as in the hold bench, run through
``signoff sim`` on a copy of the sign-off configuration without KLU. Each copy ran with the cell
of commit dda8242 and with that of 521c67d.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Dummy 0.445 um
     - Dummy 0.50 um
   * - settle_error_na
     - fs_hot
     - 0.084
     - 0.084
   * - sample_noise_na (s)
     - sf_cold
     - 0.859
     - 0.859
   * - driver_noise_na (d)
     - sf_cold
     - 0.747
     - 0.747
   * - SNDR estimate (dB)
     - sf_cold
     - 43.1
     - 43.1

The other corners of the noise decks, the model bench, the transfer sweep, the crossings and the
whole .ci/run were not run on the trimmed cell.

Comparator with a biased first stage
------------------------------------

The comparator's first stage is a cascoded common source on a vbp_cmp source, diode-connected in
reset (design notes, First stage that did not settle at the cold corners, which also gives the
stage's current and its zero as the reset opens at each corner). The comparator bench now moves
each bus's second test onto its aim after the first, and judges every decision whose net current
is at least 0.9 nA. ``signoff sim signoff/nanoamp.toml comparator --corner C`` at commit 7aafe70,
on the cells' and the comparator's schematics:

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_errors
     - threshold_na
     - supply_ua
     - -1 and +1 nA tests, as they landed (nA)
   * - tt
     - 0
     - 1
     - 2.65
     - -1.051, +0.951
   * - ss_cold
     - 0
     - 1
     - 1.75
     - -0.997, +1.007
   * - ff_hot
     - 0
     - 1
     - 3.87
     - -1.015, +0.984
   * - sf_cold
     - 0
     - 1
     - 1.97
     - -1.073, +0.931
   * - fs_hot
     - 0
     - 1
     - 3.00
     - -1.095, +0.899

At fs_hot the +1 nA test landed at 0.899 nA, under the bench's 0.9 nA, so it was not judged. It
decided 1. The comparator takes 1.4 uA more than the self-biased one at tt (1.24 uA) and 0.9 uA
more at ff_hot (2.98 uA).

The model bench's readings without mismatch, on the extracted core, each history's threshold as
the midpoint of its two tests with half their distance (``signoff sim signoff/nanoamp.toml model
--corner C --samples 0``). The tt, ff_hot and sf_cold runs are from commit b4be922, whose second
tests could land 1 nA from the first, and the ss_cold and fs_hot runs from commit 8d70f80.

.. list-table::
   :header-rows: 1

   * - Corner
     - 00 (nA)
     - 01 (nA)
     - 10 (nA)
     - 11 (nA)
   * - tt
     - 0.38 +- 0.61
     - 0.11 +- 0.33
     - -0.14 +- 0.44
     - 0.46 +- 0.71
   * - ss_cold
     - 0.39 +- 0.62
     - 0.40 +- 0.81
     - 0.80 +- 0.49
     - 0.23 +- 0.86
   * - ff_hot
     - 0.78 +- 0.28
     - 0.84 +- 0.29
     - 1.03 +- 0.51
     - 1.27 +- 0.71
   * - sf_cold
     - 0.35 +- 0.57
     - 0.58 +- 0.53
     - 0.01 +- 0.46
     - 0.50 +- 0.53
   * - fs_hot
     - -0.06 +- 0.67
     - 0.41 +- 0.60
     - 0.10 +- 1.03
     - 0.07 +- 1.03

At ff_hot every test that decided 0 lay below 0.57 nA and every one that decided 1 above
1.06 nA, so all four thresholds there lie between those two, and the midpoints over 1 nA come
from the width of their own brackets.

At the two crossings, ``signoff sim build/crossings.toml comparator --corner C`` at the same
commit:

.. list-table::
   :header-rows: 1

   * - Crossing
     - decision_errors
     - threshold_na
     - supply_ua
     - -1 and +1 nA tests, as they landed (nA)
   * - ff, 1.6 V, 85 C
     - 0
     - 1
     - 2.99
     - -1.106, +0.887
   * - ss, 2.0 V, -40 C
     - 2
     - 8
     - 2.29
     - -1.043, +0.954

At ss, 2.0 V, -40 C the +0.95 nA and +1.08 nA tests decided 0 and the +1.96 nA test decided 1,
so the threshold there lies between 1.08 and 1.96 nA. It stays on the pending list. At ff, 1.6 V,
85 C the +1 nA test landed at 0.887 nA, was not judged, and decided 1.

Model against the transistors near the decisions
------------------------------------------------

``make transfer-model`` converts transfer_4's five inputs, whose bit-0 or bit-1 decision lies
within 6 nA of zero, on the extracted core at the five corners, and runs the model without noise
on the same inputs from the model bench's block decks at the same corner. Cells, layout and model
bench as at commit 789bac5, one run of about 28 CPU minutes a corner on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor codes (127.3, 128.7, 383.3, 384.7, 254.5 nA)
     - Model codes
     - Worst difference (LSB)
   * - tt
     - 63, 64, 191, 192, 126
     - 63, 64, 191, 192, 126
     - 0
   * - ss_cold
     - 63, 64, 191, 192, 127
     - 63, 64, 191, 192, 127
     - 0
   * - ff_hot
     - 63, 63, 191, 191, 126
     - 63, 63, 190, 191, 126
     - 1
   * - sf_cold
     - 63, 64, 191, 191, 126
     - 63, 64, 191, 191, 126
     - 0
   * - fs_hot
     - 63, 64, 191, 192, 127
     - 63, 64, 191, 192, 127
     - 0

The ideal codes are 63, 64, 191, 192 and 127. The transistors are 1 LSB low at 254.5 nA at tt,
ff_hot and sf_cold, at 384.7 nA at ff_hot and sf_cold, and at 128.7 nA at ff_hot, and the model
gives every one of these. Its one miss is 383.3 nA at ff_hot, 190 against 191, where bit 1's
decision lies within 3 nA of zero and ff_hot's thresholds lie between 0.57 and 1.06 nA.

Direct threshold search
-----------------------

``make thresholds`` searches each history's threshold with a bench current into bus_sum, from a
source of 100 MOhm and 10 fF, after two input cycles that decide the history hard and before a
residue test whose own net is near zero. Each step is one transient over the four histories, and
the search stops when a 0 and a 1 lie within 0.25 nA of net current (A + B - reference +
injected, at the end of P3). Without mismatch, on the extracted core, from a clean clone at
commit 47c45f9 (the comparator as in this section's other runs). Each entry is the midpoint, with
the nets that decided 0 and 1 (nA).

.. list-table::
   :header-rows: 1

   * - Corner
     - 00
     - 01
     - 10
     - 11
   * - tt
     - 0.24 (0.19, 0.28)
     - 0.25 (0.14, 0.37)
     - 0.31 (0.26, 0.36)
     - 0.65 (0.61, 0.69)
   * - ss_cold
     - -0.06 (-0.15, 0.04)
     - -0.02 (-0.11, 0.08)
     - -0.06 (-0.16, 0.04)
     - -0.02 (-0.12, 0.08)
   * - ff_hot
     - 0.70 (0.66, 0.75)
     - 1.13 (1.01, 1.24)
     - 0.62 (0.51, 0.74)
     - 0.60 (0.51, 0.69)
   * - sf_cold
     - 0.40 (0.30, 0.51)
     - 0.05 (-0.04, 0.13)
     - 0.40 (0.29, 0.51)
     - 0.04 (-0.05, 0.14)
   * - fs_hot
     - -0.07 (-0.16, 0.03)
     - 0.18 (0.11, 0.24)
     - -0.04 (-0.13, 0.05)
     - 0.07 (-0.03, 0.18)

At tt, history 01, cmp read 1.19 V on the test that decided 1, which the search flags as not
settled. The five corners took 42 minutes of wall time on a loaded machine, 15 to 27 CPU minutes
each. The same search on the self-biased comparator (commit da96c35) gave 0.01 to 0.09 nA at tt,
1.71 to 1.91 nA at ss_cold and sf_cold, 0.00 to 0.12 nA at ff_hot and -0.24 to -0.12 nA at
fs_hot.

The model bench's midpoints (Comparator with a biased first stage) lie within their own
brackets of these, except history 10 at ss_cold (0.80 +- 0.49 nA against -0.06 nA). The two
benches differ in what comes before a test: here two hard cycles and C at 256 nA, there the
preset of the previous test and a hard history cycle. Only ff_hot's history 01 lies over 1 nA.
