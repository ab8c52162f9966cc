Results
=======

These are the figures of the runs that are too long or too many for CI, and the per-corner detail
behind the README's table. Every figure here comes from the schematic unless its table says
otherwise, and each table names the command and the commit whose tree made it.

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
is now three decks of five.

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
     - 4, 8
     - 2, 2
     - 0, 1
     - 0, 1

Every row holds at the crossings. The comparator bench, which no row reads, gives 4 wrong
decisions and a threshold of 8 nA at ff, 1.6 V, 85 C, and 2 wrong decisions and 2 nA at ss, 2.0 V,
-40 C. Both crossings stand in signoff/pending with those figures. It was run at tt alone among
the five corners (0 wrong decisions, 1 nA). The sampling switch reads 596 kOhm at the top of the
hold node's range in the loop bench at ss with res and cap low, as at ss_cold.
