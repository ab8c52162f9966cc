Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix that went
in. Figures name the bench and corner that showed them. They come from schematic simulations,
except those under Layout, which come from the drawn core's own checks.

Sequencer and drivers
---------------------

Routing delay too short at ff_hot
   The first switch driver used two slow stages loaded by 4 um x 4 um MIM capacitors and gave
   5.4 ns at ff_hot, right at the 5 ns floor. The capacitors went to 5 um x 5 um, which gives
   7.7 to 9.2 ns at ff_hot and 23 to 29 ns at ss_cold (scratch driver deck).

Cells holding power-up charge in the first frame
   After a supply ramp the hold capacitors start empty, so every memory is off and each cell
   sources its whole J into the park node. The park node sat at 0.92 V instead of 0.79 V through
   the wake wait and bit 0 of the first frame, and the first code for 341 nA read 173 at fs_hot
   (ramp, sign-off run). During the wake wait every cell now samples the park node, so each
   enters the first frame holding J. A scratch copy of that ramp deck then reads 170 on the
   first pulse.

Switched-current cell
---------------------

Low output resistance
   The first memory (lvt, w=0.7 l=8) and the J source both sat at the edge of saturation, so the
   cell's output resistance was only about 440 MOhm and the held error moved with the terminal
   voltage. The memory went to w=1.6 l=12 and its cascode to w=4.5 l=3.

J source in triode at cold
   On the real bias the J source's cascode (w=2 l=1) left the J source no Vds at 1.6 V and
   -40 C, where vbpc bottoms out near 0.06 V, and the held error reached 2.66 nA at sf_cold. A
   wide cascode (w=16 l=1) drops its Vgs and fixed it (hold: 0.95 nA at sf_cold).

Memory near triode at 2.56 uA and 85 C
   With the J side fixed, the ff_hot high-edge error (1.0 nA) came from the memory side. A longer
   memory cascode (w=9 l=6, same W/L, about twice the gain) brought every corner under 1 nA
   (hold: 0.57 nA at tt, 0.92 nA at sf_cold, the worst).

Injection offset
   With a half-size dummy switch the offset per transfer was +0.2 nA at tt. The dummy's NMOS was
   trimmed from 0.42 um to 0.44 um, which leaves about 0.02 nA (hold, tt). The trim is steep:
   0.46 um gives -0.15 nA.

Injection at the hot corners
   With its bus load behind the route switch, the hold bench read 1.27 nA at fs_hot and
   0.949 nA at ff_hot on the extracted core of the cell before its resize for noise, and the
   model bench read 1.30 nA for C sinking
   1024 nA at fs_hot with or without mismatch. A scratch copy of the model bench's deck at fs_hot
   (draw 4) had zero-volt meters on each cell's memory, J source, J cascode, memory cascode and
   sampling switch, and saved the hold nodes. Every row shows the same error. The hold node steps
   negative as the sampling switch opens, by more at higher hold node voltage, and the memory's
   gm turns that into more held current:

   .. list-table::
      :header-rows: 1

      * - Row
        - Memory (uA)
        - gm (uS)
        - Hold node step (uV)
        - gm times step (nA)
        - Held error (nA)
      * - A samples 1024 nA (three-clock input)
        - 0.48
        - 4.48
        - -36
        - 0.16
        - 0.074
      * - A samples 252 nA from bus_x
        - 1.25
        - 7.21
        - -68
        - 0.49
        - 0.428
      * - C samples 264 nA from bus_sum
        - 1.80
        - 8.39
        - -88
        - 0.74
        - 0.817
      * - C samples 1024 nA from bus_sum
        - 2.56
        - 9.19
        - -137
        - 1.26
        - 1.304

   The rest is small. The hold node droops by under 30 uV (0.21 nA) over every hold but the first
   cycle's. The J source gives up 0.11 nA at most, when a terminal moves 0.36 V up to 0.975 V
   (A and B at 1024 nA, 1.6 V, 85 C), so its headroom is not the cause. The memory side moves by
   under 0.03 nA. Mismatch adds about 0.1 nA: without it the same rows read within 0.03 nA of
   the figures above, and the hold bench's eight draws at fs_hot spread from 0.448 to 0.791 nA
   around 0.617 nA before its bus load was moved.

   The dummy switch was trimmed at tt, so a corner where the NMOS and PMOS halves move apart
   leaves charge behind, and for a given charge the error goes as gm over the hold capacitance.
   A 35 um capacitor reads 0.746 nA at fs_hot, but the settle bench leaves 2.5 nA of a 640 nA
   step there (see Hold capacitor against the one-clock window), so we trimmed the charge
   instead. With the cell resized for noise the bench read 1.079 nA at fs_hot and 0.825 nA at
   ff_hot. Nearly every point was positive at the hot corners, and most of the high edge was
   negative at the cold ones (per edge in the results).

   Scratch copies of the hold deck with the dummy's sizes edited in the extracted netlist gave
   the response of every point to each half. Widening the NMOS dummy by 0.075 um lowers every
   point, by 0.28 to 0.46 nA at fs_hot and by more elsewhere (0.37 to 0.73 nA at sf_cold, 0.51
   to 0.84 nA at ff_hot), least for the cell sourcing 1024 nA, whose gm is lowest. Widening the
   PMOS dummy by 0.13 um raises every point, by 0.16 to 0.57 nA at fs_hot and only 0.12 to
   0.32 nA at sf_cold. A narrower PMOS dummy would therefore pull fs_hot and sf_cold together,
   but it is already at the kit's 0.42 um minimum. The same effect would need a wider PMOS
   switch, which moves the switch's layout and couplings, and that was not tried. The NMOS dummy
   went from 0.445 um to 0.50 um, the width that a linear fit of those runs puts between fs_hot
   and sf_cold. In the hold node of C sinking 1024 nA at fs_hot, the step as the switch opens
   went from -103 uV to -56 uV, and with C sourcing 1024 nA from -40 uV to +18 uV (scratch
   deck, 0.52 um).

   .. list-table::
      :header-rows: 1

      * - NMOS, PMOS dummy (um)
        - Netlist
        - tt
        - ss_cold
        - ff_hot
        - sf_cold
        - fs_hot
      * - 0.445, 0.42
        - extracted
        - 0.529
        - 0.639
        - 0.825
        - 0.306
        - 1.079
      * - 0.52, 0.42
        - extracted, edited
        -
        - 0.566
        - 0.358
        - 0.913
        - 0.617
      * - 0.52, 0.55
        - extracted, edited
        -
        -
        -
        - 0.636
        - 1.183
      * - 0.50, 0.42
        - extracted
        - 0.313
        - 0.451
        - 0.235
        - 0.703
        - 0.759

   The figures are held_error_na from ``signoff sim signoff/nanoamp.toml hold --corner C`` (first
   and last rows, commits dda8242 and 521c67d) and from the same run's deck rerun with ngspice
   on an edited copy of its extracted netlist (middle rows). The worst point is now the high edge
   at sf_cold and the low edge at fs_hot. The capacitor, the switches and the PMOS dummy are
   unchanged, and the settle, loop and noise figures did not move (see the results). The trim
   costs a code at ff_hot and at sf_cold, where 341 nA converts to 169 at ff_hot and 509 nA
   to 253 at both (convert, extracted core), still within the 2 LSB of the corners row.

Top of the hold window at 1.6 V
   At fs_hot the held error reached -7 nA with the terminal at 1.15 V, because the J source and
   its cascode need about 0.46 V at 1.6 V and hot. The hold bench takes the window's top edge as
   1.05 V at 1.6 V supplies (hold, fs_hot).

Park load out of the window
   One diode-connected replica fell to 0.38 to 0.51 V at -1.5 uA of net current. The park load is
   three replicas in parallel, which keeps each memory inside its 0.51 to 2.56 uA range.

Bus clamp ringing
   The clamp's two-pole sense loop oscillated with 0.24 to 0.34 V peak to peak. A 50 fF Miller
   capacitor across each sense stage fixed it.

Cell noise
----------

ngspice's devices are silent in transient, so the noise of a sample is estimated from .noise, and
every figure in this section is such an estimate on the cell's schematic, with bias_gen, ref_sink
and the route switches as transistors. ``make noise`` runs three decks at the five corners through
``signoff sim`` on a copy of the sign-off configuration without KLU, which breaks .noise.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Prints
   * - noise_sample
     - one cell sinking 256 nA from a 100 MOhm source through a route switch and 0.3 pF of bus
     - the hold node's noise above 100 kHz, the cell's gm, and their product (sample_noise_na)
   * - noise_transfer
     - a held cell, its hold node tied through 1 GOhm to the voltage at which it sampled 256 nA,
       driving a sampling cell through two route switches and 0.3 pF
     - the share of the receiver's hold node noise that comes from the held cell and its route
       switch, times the receiver's gm (driver_noise_na)
   * - settle
     - one cell sampling a current step from the same source and bus
     - what is left of the step 2.4 us after it, in nA (settle_error_na)

The gm is read from the bus current to the hold node at 1 kHz, well inside the loop's bandwidth.
Noise below 100 kHz is left out because a sample is used one to three phases (2.5 to 7.5 us) after
it is taken. A component slower than about 1/(4 x 2.5 us) is nearly the same in the sampled and in
the held current and cancels, and above it the two are independent. noise_sample gives the noise a
cell takes into its own sample (s), and noise_transfer the noise that the cell driving the bus adds
to that sample (d).

Input-referred estimate
   We follow one conversion through the sequencer's phase table. In bit 0, A and B each sample the
   input, which adds s to each, and no cell drives them. In P4, C samples 2R less the reference with
   A and B driving, which adds C's s and a d from each of A and B. The first residue thus carries
   three s and two d. Because the input equals D0 x 256 nA plus half the first residue, these
   reach the input at a quarter of their power.

   In bit k (1 to 7), A and B sample C's residue in P1 and P2. That adds two s, and two d from C,
   which drives twice at different times, to the current that bit k compares, at 1/4^(k+1) in
   power. In P4, C's new sample adds its own s and a d from each of A and B, but only the
   residues of bits 1 to 6 are used again. Summing, with each sum over the bits close to 1/12, the
   input sees

      n² = 1.000 s² + 0.833 d²

   so with s equal to d about 1.83 times one sample's noise power. With 2 nA steps the
   quantisation adds 0.577 nA rms, and a -0.2 dBFS sine (250.2 nA peak, 176.9 nA rms) gives

      SNDR = 20 log10(176.9 nA / sqrt(n² + (0.577 nA)²))

   For example, the first cut at tt has s = 0.935 nA and d = 0.812 nA, so n = 1.19 nA and the
   SNDR is 42.5 dB. Reaching 45 dB needs n below 0.81 nA, which is about 0.6 nA for s with d a
   little lower. Distortion, the comparator's and the reference's noise, and the input's own
   noise come on top.

   The first cut's worst corner is sf_cold at 42.1 dB, against the 44 dB of the specification's
   sndr row (``make noise`` at commit 5a61853, per corner in the results).

Cascode noise above the loop's bandwidth
   In the first cut the hold node took 92.9 uV at tt: 65.5 uV from the memory, 46.8 uV from the
   two J units, 37.4 uV from the memory's cascode, 21.9 uV from the sampling and route switches and
   12.2 uV from the booster (noise_sample, tt, commit 5a61853). The cascode's share is large for a
   device that should add little. Spectra from a scratch copy of noise_sample showed it rising
   with frequency up to 6 to 10 MHz, well above the loop's crossover near 1 MHz. This fits the
   capacitance on x (the cascode's own gate and source, the booster's gate) letting the cascode's
   channel noise through to the terminal once the booster no longer follows, where only the hold
   capacitor filters it. Smaller devices on x took most of it away.

   The cascode went back to w=4.5 l=3 and the booster to w=1 l=1, both at the W/L they had. With
   the 26 um capacitor below, the cascode gives 11.9 uV and the booster 2.3 uV at tt (``make
   noise`` at commit c3d26a0). The w=9 l=6 cascode came before the booster (see Memory near
   triode at 2.56 uA and 85 C), and with the booster in place the shorter device leaves the hold
   error well inside its row. The hold error and the loop's phase margin moved little (see the results). At
   the same capacitor the settle bench's worst residue at fs_hot rose from 0.034 nA to 0.049 nA
   with the smaller cascode, which was not traced further.

Hold capacitor against the one-clock window
   A larger hold capacitor lowers every share, but the loop's time constant grows with it, and
   bits 1 to 7 give each sample one clock with a window of about 2.4 us. The settle bench steps
   a sampling cell's source as the converter does: 0 to 512 nA and back, sunk and sourced, and
   0 to 640 nA sourced, the most that a wrong decision leaves. It reads the hold node 2.4 us after
   the step and turns what is left into nA with the cell's gm, which it takes from a 2 nA step
   later in the run. The worst corner is fs_hot, where the 640 nA step ends with the memory at
   about 0.9 uA and the lowest gm, and the first cut leaves 0.038 nA there.

   We kept that residue near 0.1 nA, about a twentieth of an LSB, because it repeats in every
   transfer and follows the signal, so it adds distortion rather than noise. The capacitor went
   from 25 um to 26 um square (676 um² against 625 um²), which leaves 0.084 nA at fs_hot.

   The resized cell gives 43.1 dB at sf_cold, its worst corner, against 42.1 dB for the first
   cut (``make noise`` at commit c3d26a0).

Attempts on the noise
   Every row below is a scratch copy of the cell and of the three decks taken at commit c3d26a0,
   with only the sizes in the row changed, run through ``signoff sim`` as ``make noise`` runs them.
   The estimate uses s and d at sf_cold, the worst corner for noise, and the residue is the
   settle bench's worst at fs_hot, the worst corner for settling.

   .. list-table::
      :header-rows: 1

      * - Cascode, booster, memory (w/l)
        - Capacitor (um)
        - s (nA)
        - d (nA)
        - Estimate (dB)
        - Residue (nA)
      * - 9/6, 4/4, 1.6/12 (first cut)
        - 25
        - 0.998
        - 0.854
        - 42.1
        - 0.038
      * - 9/6, 4/4, 1.6/12
        - 30
        - 0.825
        - 0.714
        - 43.4
        - 0.43
      * - 9/6, 4/4, 1.6/12
        - 40
        - 0.603
        - 0.528
        - 45.3
        - 7.1
      * - 9/6, 1/1, 1.6/12
        - 25
        - 0.931
        - 0.798
        - 42.6
        - 0.034
      * - 4.5/3, 1/1, 1.6/12
        - 25
        - 0.889
        - 0.772
        - 42.9
        - 0.049
      * - 4.5/3, 1/1, 1.6/12 (resized cell)
        - 26
        - 0.859
        - 0.747
        - 43.1
        - 0.084
      * - 4.5/3, 1/1, 1.6/12
        - 27
        - 0.830
        - 0.724
        - 43.3
        - 0.14
      * - 4.5/3, 1/1, 1.6/12
        - 28
        - 0.803
        - 0.702
        - 43.5
        - 0.22
      * - 4.5/3, 1/1, 1.6/12
        - 30
        - 0.753
        - 0.660
        - 43.9
        - 0.50
      * - 4.5/3, 1/1, 1.6/12
        - 35
        - 0.649
        - 0.572
        - 44.8
        - 2.5
      * - 4.5/3, 1/1, 1.6/12
        - 37
        - 0.614
        - 0.542
        - 45.2
        - 4.0
      * - 4.5/3, 1/1, 1.6/20
        - 22
        - 0.773
        - 0.674
        - 43.8
        - 0.13
      * - 4.5/3, 1/1, 1.6/20
        - 26
        - 0.672
        - 0.591
        - 44.6
        - 0.79

   The last two rows use a memory in stronger inversion, which the cell cannot take alone (see
   below).

Why 45 dB is out of reach in the cell
   The sampling loop sets both the settling and the noise. Its time constant is the hold node's
   capacitance over the memory's gm, and the noise it integrates falls as that capacitance grows,
   so for a given time constant the sampled noise power goes roughly as the sum of the memory's
   and the J source's gm over the time constant. The memory's gm is fixed by its Vgs, which the
   dummy load and the park load copy, so that the input pin and the park node sit where the cells
   sample. J's gm is fixed by the w=1 l=4 unit, which the bias generator's diode and every J copy
   share. Inside the cell only the time constant and the cascode's share are left, and the
   cascode's share is already small.

   45 dB at sf_cold needs s near 0.6 nA. With this memory and J that takes a 37 um capacitor,
   which leaves 4.0 nA of a 640 nA step at fs_hot after the window, about 50 times the 0.084 nA
   of the resized cell and twice an LSB in every transfer. With the memory at w=1.6 l=20, whose gm
   is 22% lower, a 22 um capacitor leaves 0.13 nA and gives 43.8 dB, against 43.3 dB for this
   memory at 27 um and 0.14 nA, so even that change, with the dummy and park loads following it,
   falls short. The levers left are outside the cell: J units
   with source degeneration (J gives 38.6 uV of the first cut's 80.7 uV at sf_cold), applied
   to the bias generator's diode as well so that J keeps its ratio, or a longer sampling window
   from the sequencer, since each doubling of the window allows about twice the capacitor at the
   same residue. Neither was tried here.

   The best estimate is therefore 43.1 dB at sf_cold for the resized cell, under the 44 dB of the
   specification's sndr row and the 45 dB aimed at. The model, which takes s and d from the same
   .noise decks at each corner and draw, gives 42.85 to 43.92 dB over the 30 runs in which it ran
   (.ci/run at commit f14a4ae, see the results).

J units with source degeneration, by hand
   At tt the two J units give 44.3 uV of the hold node's 80.3 uV, about 30% of the noise power
   (noise_sample, commit c3d26a0). A resistor R in each unit's source cuts the unit's channel noise
   current by (1 + gm R)² in power and adds the resistor's own, so the unit's output noise power
   goes from 4kT γ gm to 4kT gm (γ + gm R) / (1 + gm R)². Each unit carries about 0.77 uA at
   roughly 10 uS, and the J source with its cascode already leaves the terminal window's upper
   edge at about 1.15 V at 1.6 V and -40 C. With gm R = 1 (100 kOhm, 77 mV) the units' noise power
   falls to 62% of what it is, the hold node's total to about 89%, and the SNDR rises by about
   0.5 dB, while the window's upper edge falls by 77 mV. gm R = 3 would need 230 mV of headroom,
   which the window does not have at 1.6 V. The bias generator's diode would need the same
   resistors so that J keeps its value, and the drawn core's common-centroid J row would have to
   take them. Half a dB does not close the 1.15 dB between the worst run (42.85 dB) and the row,
   so the change was not made.

Reference and bias
------------------

Mirror unit outside the models
   The w=4 l=25 unit of the reference mirror has no model bin, because the nfet_01v8 bins stop at
   l=20. Each unit is two w=4 l=12.5 devices in series, in the reference sink and in the J mirror.

No headroom for a cascoded J mirror
   At 1.6 V and -40 C the PMOS diode needs 1.3 to 1.41 V, so a cascode on the J mirror does not
   fit. The mirror runs without one and J still lands within 2.3% of 1.536 uA at every corner
   (bias_start, lowest 1.502 uA at sf_cold). vbpc comes from its own weak diode.

Filtered J line too slow to start
   A J line corner below 10 kHz needs about 100 us to settle to 1%. A switch shorts the filter
   resistor until a timer capacitor, charged from the reference, trips about 35 us after release
   at tt.

Reference leakage at ff_hot
   A transmission gate as the dump switch leaked 11 nA from vdd through its PMOS at ff_hot. Both
   steering switches are lvt NMOS devices that work as a second cascode, and the worst reference
   error is 0.08 nA (ref_sink, ff_hot, with the bench's own vncas).

Reference cascode against the vncas replica
   bias_gen makes vncas from a replica of a 128 nA w=4 l=1 cascode unit, while the first
   reference sink used one w=2 l=2 cascode a side. Its output side then ran in triode and the
   first whole conversion at tt gave 253 for 509 nA. The reference sink now uses four w=4 l=1
   cascodes a side, so the replica matches (ref_sink, tt: 0.18 nA).

Memory cascode bias
   bias_gen's first vbnc came from a stack of four lvt devices at the core current, 1.036 V at tt
   against the 1.12 V that the cell needs, and it did not track the memory. vbnc now comes from a
   replica of the cell's cascode over a replica of its memory on one J copy (1.133 V at tt,
   bias_start).

Comparator
----------

Output polarity
   Two inverting stages and one NOR gave cmp low when the bus rose. A second NOR restores the
   polarity and keeps cmp low during reset.

Comparator bench tests off their aim
   The comparator bench fed each cell through 100 MOhm returned to 0.75 V and judged each decision
   by the sign that the test aimed at. At ss, 2.0 V, -40 C each cell sampled about 0.3 nA more
   than its aim and the reference sank 0.42 nA less, so the tests meant for -1 nA reached the bus
   at -0.07 nA. For a while the returns were 10 GOhm, and each decision was judged against the
   sign of the net current measured at the end of P3, but the tests still landed up to 0.8 nA
   off their aims, so a "1 nA" test could reach the bus at 0.2 nA. The run now pauses after each
   bus's first test and moves its source by half the miss, so the second test lands on its aim,
   and a decision is judged when its net current is at least 0.9 nA. With the specification's
   100 MOhm and 5 pF the second test landed about 5 nA from the first at fs_hot with the same
   source current, because the bench samples its source in one-clock phases and the pin does not
   settle through 5 pF in one clock (the converter gives its input samples three). The sources
   therefore stay on 10 GOhm and 1 pF.

Comparator zero taken while the bus switches
   The comparator's reset opens on the same driver edge that takes bus_sum off the park node and
   connects A, B and the reference, so the comparator takes its zero while the bus is still
   switching. In the comparator bench at ss, 2.0 V, -40 C every bus whose test was within 8 nA of
   zero rose 7.7 to 8.3 mV in the first 50 ns of P3, and cmp went high there in every decision.
   The reference's steering node falls from its dump level to the bus level and gives its charge
   to the bus (the reference sank 467 nA 50 ns into P3), and the reference then overshot to
   515 nA and settled to 511.6 nA only by the end of P3. in1 followed about half of the first
   step, and the rest of P3 was judged from there. How large the step is depends on where the
   terminals and the reference sat before, which fits the history that the decisions followed at
   ss_cold.

   A scratch copy of that bench whose reset opened 1 us into P3 (an ideal source, a diagnostic
   only) decided the tests near zero by the sign of their net current, but it read 1 for every
   test of -254 nA. There the bus had fallen 95 mV below its parked level without the low clamp
   taking any current, and the clamp caught it only after the reset had opened, lifting it by
   19 mV. Its reset switches also gave in1 a -1.1 mV step, about 1 nA at the bus over the 1.5 us
   that were left. A later zero therefore has to come before the bus can reach the clamp, and
   needs a reset with less injection.

   The comparator's reset now goes through its own driver (reset_driver), four slow stages where
   the routing drivers have two, so it opens one routing delay after the routing edges of P3
   (32 ns after the clock edge at tt and 61 ns at ss_cold, against 13 and 25 ns for the routing)
   and closes after cmp_in has opened in P4. The comparator bench, with its buses solved by
   Sparse, then makes no wrong decision at the five corners and at ss, 2.0 V, -40 C, and gives a
   threshold of 1 nA at each (schematic).

   We also tried a reference that dumps into the park node instead of vdd, so that its steering
   node would sit at the bus's parked voltage in both states. Its steering node then moved by only
   5 mV at the start of P3, and the reference sank 482 nA 30 ns into P3 and 514 nA at 50 ns
   (scratch copy of the model bench, ss_cold, core schematic). But the park node steps by about
   17 mV each time 512 nA leaves it, and with that dump the comparator bench made 2 wrong
   decisions at ss_cold and at sf_cold (threshold 2 nA), where the vdd dump with the same reset
   driver made none. The reference dumps to vdd as before. The first stage's own zero was the
   next fault (see First stage that did not settle at the cold corners).

First stage that did not settle at the cold corners
   Both stages used to be self-biased CMOS inverters on current-source caps, reset across
   themselves. In reset such a stage carries whatever its four-device stack lets through, under
   0.1 uA at 1.6 V and -40 C where Vtn + abs(Vtp) nears the supply, so in1 had not recovered from
   the bus step at the start of P3 when the reset opened (0.76 mV off at 123 ns on the schematic
   at tt). Its decisions then lagged by an amount that followed each test's ramp, and the model
   bench read no threshold at ss_cold or on three draws at sf_cold (.ci/run at commit e3f103a).

   The first stage is now an lvt NMOS common source (w=4 l=0.5) with an lvt NMOS cascode on
   vbn_cmp, loaded by a w=2 l=4 PMOS source on vbp_cmp. The reset is an NMOS switch from in1 to
   out1, so in reset the stage is a diode that carries the source's current, the same current as
   in compare. The cascode keeps out1's swing off in1 and lifts the gain to several hundred, so
   the charge that out1 takes as the reset opens is negligible at the input. The second stage is
   an lvt common source on the same kind of source, reset a few nanoseconds after the first by
   two long-channel inverters, so its zero takes out1 after that charge step. Its output rests at
   0.45 to 0.55 V, and the first NOR's long pull-down puts its trip at 0.69 V (sf_cold) or more,
   so cmp stays low as the reset opens and rises only on a decision. The reset driver's four
   slow stages carry 8 um capacitors in place of 5 um, so the reset opens three to four time
   constants of the zero after the routing edges. A dummy of 0.55 um on in1, sized at tt, takes
   back the switch's charge.

   A scratch deck gave the first stage's current in reset and in1's distance from its final zero
   as the reset opens, with the comparator's input stepped by 3.3 mV through a route switch at
   the routing edge (the bus's dip at the start of P3), and in1's step as the reset opens with
   the input held (schematic, real bias_gen, reset_driver and switch_driver):

   .. list-table::
      :header-rows: 1

      * - Corner
        - First stage in reset (uA)
        - Reset opens after the routing edge (ns)
        - in1 from its final zero then (uV)
        - in1 step as the reset opens (mV)
      * - tt
        - 1.46
        - 57
        - 64
        - 0.04
      * - ss_cold
        - 0.96
        - 110
        - 62
        - 0.04
      * - ff_hot
        - 2.06
        - 35
        - 112
        - -0.19
      * - sf_cold
        - 1.08
        - 100
        - 10
        - 0.12
      * - fs_hot
        - 1.63
        - 81
        - 23
        - 0.04

   With the old 5 um driver the reset opened 12 to 36 ns after the routing edge, and in1 was still
   0.4 to 1.0 mV from its zero. The time constant of the zero is about 15 ns at tt, 30 ns at
   ss_cold and 11 ns at ff_hot. The comparator bench reads 2.65 uA of supply at tt against
   1.24 uA for the self-biased comparator (results).

   We first kept the CMOS reset pair of the old stages and no cascode. in1 at 0.5 V leaves the
   PMOS half off, so the NMOS half's charge set in1 1.5 to 2.9 mV low, and the charge that out1
   took as both stages opened together lifted out2 through the NOR's trip at tt and ss_cold, so
   cmp rose for 20 to 300 ns on tests that ended 0. The dummy, the cascode and the later second
   reset each removed one of these.

Whole converter
---------------

Clamp kicks on the J line
   The first bus clamp ran its J replicas from the cells' vbp and vbpc and switched them on and
   off every compare phase. Each switching pushed about 90 fC into the filtered vbp line, which
   stepped vbp by up to 5 mV and recovered over tens of microseconds through the 2 MOhm filter.
   Every cell's J then differed between its sampling and its output phase, and doubling showed
   +4.2 nA at tt. The clamp's replicas now run from a line of their own (vbp_clamp, three mirror
   units into four J source units in series in bias_gen) without cascodes.

Clamp J line at half current
   The first vbp_clamp diode was a single quarter-width pfet (w=0.5 l=4). The narrow device runs
   at another threshold, so the clamp's replicas carried 0.80 uA instead of 1.54 uA, the high
   clamp tripped right at the sampling voltage, and every positive compare read as 0 (codes 143,
   0 and 191 at tt). Four w=2 l=4 units in series give 1.67 uA (scratch deck, tt).

Clamp switching leaked into C's sample
   Enabling and disabling the clamp every compare phase moved the source of its high sense device,
   whose gate is bus_sum, so its channel charge (about 0.1 pC) flowed back into bus_sum over the
   following microseconds while C sampled. Doubling showed +1.7 nA on a single slice at tt, and
   0.01 nA with the clamp removed. The clamp is now held enabled (its output devices are off inside
   the window), and the single slice shows 0.3 nA.

Clamp recovery in C's sample
   A probe of the whole converter at tt with a zero-volt meter on every cell terminal, the clamp,
   the reference and the park load (509 nA, one frame, read at the end of every clock) showed the
   held-enabled clamp still sourcing 9.7 nA into bus_sum at the end of bit 0's P4, and up to
   358 nA in later bits. It carries up to 1.3 uA at the end of every P3 that ends clamped, and its
   sense nodes recover through the Miller capacitors that sit on bus_sum. C took the recovery
   into its sample, the residue grew every bit and 509 nA converted to 255. The clamp now hangs on
   bus_sum through a route switch in P1 to P3 and rests on the park node in P4. In the same probe
   the clamp current at the end of P4 fell to 0.001 nA and C's sample matched A + B - Iref within
   0.003 nA.

Clamp return
   A clamp that leaves bus_sum must not come back with a kick, or the comparator decides on the
   clamp's transient. The clamp returns in P1, when bus_sum is on the park node as well, so it
   comes back at rest and at the bus voltage. P3 starts with no clamp switching at all.

Power-down input path below vss
   Two pfet diodes in series need about 2.2 V at 256 nA, because the pfet threshold is near 1 V,
   so the pin fell to -0.39 V. One diode holds it at 0.80 V at tt against 0.72 V in operation
   (scratch pin deck).

Pins without compliance during the supply ramp
   With vdd below the thresholds nothing on the iref pin conducts, and the ideal 512 nA source
   drove it far above the supply until ngspice stopped on a too small timestep. The benches'
   pin sources now have the compliance of the upstream mirrors (a pfet clamp to vdd on iref and
   an nfet clamp to vss on iin).

Pin return voltage
   The first convert bench returned the input's 100 MOhm to 0.95 V while the pin sits at
   0.734 V at tt with 256 nA, so the source pushed about 2 nA into the pin. The benches now return
   iin to 0.734 V and iref to 0.603 V (scratch pin deck, tt).

Input path in power-down
   With the J mirror off, the dummy load was a plain NMOS diode that can only sink current, while
   the potentiostat keeps drawing current out of iin. In power-down vbnc now goes low, which cuts
   every memory, and two PMOS diodes in the dummy load supply the pin from vdd.

Memory cascode near triode
   With the clamp off bus_sum in P4 the probe still converted 509 nA to 253. A and B sample at
   0.69 V and drive C at 0.80 V, and C samples at 0.80 V and drives A and B at 0.69 V. The memory
   cascode on vbnc had only 0.15 V of Vds at 0.69 V, so every held cell lost 0.1 to 0.3 nA each
   time it drove the other bus, about 0.75 nA a bit at 2R = 1 uA (scratch probe, tt). A booster
   now holds the memory's drain at its own Vgs. A scratch deck with the gate held and the terminal
   swept moves the output by 0.03 nA from 0.69 V to 0.82 V at tt, and that is the J side. In the
   converter the cells now lose 0.2 nA a bit at 2R = 1 uA and 0.09 nA at 2R = 13 nA.

Booster on the filtered J line
   The first booster load hung on vbp. A scratch transfer deck moved vbp by 0.7 mV when the
   boosters' outputs swung, and J shifted by 6.6 nA for the 18 us that the filter takes. The
   loads now hang on vbp_aux, the unfiltered line that also feeds the clamp's replicas.

Dummy switch sized on a cell bench
   A cell bench with a plain 0.3 pF capacitor on the terminal put the dummy's null at 0.46 um.
   In the converter the terminal sits behind a route switch on the 5 pF pin or on a bus, and the
   channel charge splits differently, so 0.46 um left A's and B's samples of 509 nA 0.1 nA low.
   The dummy is sized on the whole converter at tt (0.445 um, within 0.05 nA). The error of the
   later bits hardly moves between the two sizes (scratch probe, tt).

Stale pin return voltages
   The benches returned iin's 100 MOhm to 0.734 V, but the pin sits at 0.723 V with 256 nA, and
   iref's to 0.603 V against 0.600 V (scratch probe, tt). The first put 0.11 nA into the input.
   Both now follow the pins.

First frame after wake
   The filtered vbp is still settling when the first frame starts, 25 us after its bypass opens,
   and the first conversion after wake lands about 0.1 nA lower than later ones (scratch probe,
   tt, three frames of 509 nA). It is well inside the 2 LSB of the wake rows.

Decision edges read in the wake wait
   The convert bench placed its frames from the first rise of sample_a. Since the cells sample
   the park node through the wake wait, sample_a rises 24 clocks before the first frame, so
   cmp_unknown_edges was read 60 us early in every frame from that change on. Frames are now
   placed from the clock edge that raises the first valid. The same run (tt) reads 0 unknown
   edges.

Low outputs taken for failed reads
   convert, wake, ramp and the transfer decks started each read of a digital output at -1 and
   took any value below 0 as a measure that did not run. A settled low output can read slightly
   negative, and in the sign-off run at ss_cold cmp read -7.6e-8 V at one decision edge, so
   convert printed its codes there but none of its other figures (sf_cold likewise). The reads now
   start at -100 and count as failed below -50. convert also reads cmp once per decision edge,
   for both the unknown-band count and the wrong-decision count, where it read it twice.

Clamp on the bus in the doubling bench's output phase
   The doubling bench's slice kept the bus clamp on bus_sum through its output phase, which the
   converter no longer does. In the compare phase before it the clamp sinks all of A's and B's
   current (1.02 uA at 512 nA), and at ss_cold it was still recovering when the output was read.
   A scratch copy with zero-volt meters showed A and B delivering 1022.6 nA for 511.5 nA in while
   the clamp added 50 to 54 nA to the output, and the bench read 52.2 nA at ss_cold with the lvt
   route switch. The slice now moves its clamp to the park node for the output phase through a
   pair of route switches, as the converter does. The bench then reads 0.135 nA at tt and
   0.238 nA at ss_cold.

Every transfer low at tt
   With each control driven by a buf_2 on vdd, as the sequencer's output cells drive them, 509 nA
   converted to 253 in the first frame after reset and again in the last (convert, tt, extracted
   core: 253, 170, 1, 253). A scratch copy of the converter with zero-volt meters on each cell
   terminal, the pin and the reference, fed a steady 509 nA and read at the end of every phase,
   showed where the current went. The pin sat at 693 mV against the 723 mV of its return, so A
   and B each sampled 508.68 nA. Each then gave out 0.35 to 0.42 nA less than it had sampled in
   every bit (0.52 nA for A in the first frame's P3, while the bias settled), and the reference
   sank 512.08 nA. C's residue after bit 5 was 255.7 to 256.5 nA in the later frames and 249.6 nA
   in the first, against 320 nA, so the input saw 1.0 to 1.1 nA less than it was given.

   The sampling switch's charge was the main part. The NMOS dummy had gone from 0.445 to 0.50 um
   to balance fs_hot against sf_cold on the hold bench, and that left every memory holding about
   0.3 nA more current than it sampled at tt. Narrowing the dummy alone gave back tt but not
   fs_hot. The PMOS switch's charge moves fs_hot more than the cold corners, so a wider PMOS
   switch with a narrower NMOS dummy pulls the corners together. Scratch copies of the hold deck
   with the sizes edited in the extracted netlist gave these held errors (tt signed, at the low and
   high edge of the window, the others the worst point):

   .. list-table::
      :header-rows: 1

      * - NMOS switch, NMOS dummy, PMOS switch (um)
        - tt
        - fs_hot
        - sf_cold
        - ff_hot
      * - 0.84, 0.50, 0.84
        - -0.13, -0.31
        - 0.759
        - 0.703
        - 0.235
      * - 0.84, 0.47, 0.84
        - +0.11, -0.06
        - 0.944
        - 0.450
        - 0.567
      * - 0.84, 0.45, 1.0
        - +0.13, -0.03
        - 0.852
        - 0.425
        -
      * - 0.84, 0.43, 1.26
        - +0.06, -0.12
        - 0.643
        - 0.499
        -
      * - 0.84, 0.42, 1.26
        - +0.14, -0.04
        - 0.704
        - 0.410
        - 0.442
      * - 0.88, 0.42, 1.26 (redrawn)
        - +0.31, +0.13
        - 0.808
        - 0.280
        - 0.659

   The last row is the hold bench on the redrawn core (signoff sim), which also reads 0.585 nA at
   ss_cold. The doubling bench reads 0.314, 1.289, 0.258, 0.436 and 1.133 nA at tt, ss_cold,
   ff_hot, sf_cold and fs_hot.

   The gain was smaller than the hold bench suggests, because a charge that leaves every memory
   holding more current helps A and B, which source, and hurts C, which sinks. With a pure offset
   the two cancel in every bit after the first, and the input sees about the pin's loss, twice A's
   and B's error, C's error and the reference's. In the same probe on the redrawn core A and B
   gave out within 0.11 nA of what they sampled (+0.05 nA on average), but C gave 0.37 nA less
   than it sampled each time it drove bus_x, where it had given 0.19 nA less with the 0.84 um
   NMOS switch. C's residue after bit 6 was 42.9 nA in the later frames and 30.6 nA in the first
   against 128 nA, which puts the 253|254 transition near 508.7 nA, and 508.8 nA in the first
   frame, against the 508.5 nA aimed at. convert gives 254 for both readings of 509 nA.

   What stays is the pin's loss (0.32 nA, the pin follows the memory's gate, about 30 mV lower at
   509 nA than at 256 nA), C's loss on bus_x, the reference's 0.07 nA and, in the first frame,
   the settling bias (about 0.1 nA). A wider NMOS switch would trade A's gain against C's loss at
   about 0.12 nA of input a step while fs_hot rises toward 1 nA, so the next lever is C's loss
   itself, which the hold bench does not show. It was not traced further.

Routing switches
----------------

Routing switches at 1.6 V and -40 C
   The first route_switch paired a standard-Vt nfet (w=0.42) with a standard-Vt pfet (w=0.84) to
   keep the off-current low at ff_hot. At 1.6 V and -40 C neither device is on in the middle of
   the terminal window, and one fully-on switch measured 4.4 MOhm at 0.82 V at ss_cold against
   29 kOhm at worst at tt (switch). Outputs did not settle, so doubling read 955 nA at ss_cold and
   17.5 nA at sf_cold (sign-off run).

   The switch is now an lvt pair, an nfet of w=0.84 l=0.15 and a pfet of w=1.26 l=0.35. Its worst
   on-resistance over the window is 27 kOhm at ss_cold and 15 kOhm at sf_cold, and its off-current
   into a held terminal stays at or below 10 pA at fs_hot and 5 pA at ff_hot (switch). A pfet at
   l=0.5 leaks only 2 pA at fs_hot, but even at w=1.68 it left 49 kOhm at ss_cold (scratch sweep).
   When the pair opens it puts at most 0.6 fC onto a 0.3 pF terminal, three to five times the old
   pair's charge but still only 2 mV there (scratch deck with the real switch_driver edges, 0.65
   to 1.1 V, tt, ss_cold and ff_hot).

   With the lvt pair, convert gives 170, 1 and 254 at tt, ss_cold, sf_cold and fs_hot, and 253 for
   509 nA at ff_hot as before. The loop bench's phase margin at ss_cold fell from 82.6 to 65.0
   degrees in its 1024 nA sinking case. Its 0.3 pF load sat behind 0.2 V across the old switch
   there and now sits 24 mV from the terminal, so the loop sees it (scratch copy of the loop deck).

Layout
------

Dummy switch drawn 5 nm wide
   The PDK's generator centres the channel, so the dummy switch's 0.445 um came out 0.45 um
   wide and LVS refused all three cells (1.1% against the 1% that it allows). The layout
   script now takes a 5 nm sliver off the top edge of that device's channel once every device
   is placed (LVS, 55 devices and 20 ports match).

Unused gate contacts below the metal1 area
   The generator contacts each gate at both ends, and on the 0.15 um devices the unused top
   contact is 0.29 um x 0.23 um of metal1, under the 0.083 um² minimum (24 faults in
   the PDK's KLayout deck, 72 in Magic's full rules). The script widens that metal1 to 0.4 um.

Split sources off the mirror
   The first layout split each J source into two w=1 um halves for an A B C C B A pattern, and
   the comparator's sources likewise. The models give a w=1 um half about 24% more current per
   width than the w=2 um device at 1.5 uA (scratch deck, tt), so J no longer copied the bias
   generator's w=2 um mirror and C's input current read 1.92 nA instead of 2.41 nA for the
   2 nA source (doubling, extracted, tt). For a while each source went back to one whole device,
   placed beside the others between dummies.

   The fix is one J unit, w=1 l=4, for every pfet on vbp. The bias generator's diode and its vbnc
   replica, each cell's J source, the dummy load and the three park load replicas are each two
   units, so the diode and its copies have the same width and the narrow-width effect cancels in
   every ratio. J reads 1.546 uA at tt against 1.544 uA with the w=2 devices, and moves by at most
   0.003 uA at the other four corners (bias_start). The vbp line sits 32 to 41 mV higher,
   and the slowest start-up, a supply ramp at ss_cold, went from 21.2 us to 31.3 us against its
   50 us limit.

   The cells' six units are drawn in one row, C A B B A C, between dummies. C's input current for
   the 2 nA source now reads 2.398 nA against 2.400 nA with whole devices (doubling, extracted,
   tt). The comparator's sources stay whole, because each stage zeroes its own trip point through
   its coupling capacitor and no stage's current is compared with the other's.

Hold node coupling
   With whole sources the extracted doubling read 10.8 nA at tt against 1.86 nA on the
   schematic. Runs of the extracted deck with groups of wiring capacitors taken out located it:
   1.89 nA with no wiring capacitance, 0.96 nA without the capacitors on the hold nodes, 4.81 nA
   without those between each hold node and its terminal (2.06 fF, the gain error), and 6.33 nA
   without those to the sampling clocks (0.36 fF and 0.42 fF, the offset). Earlier, with the
   split sources, a track order that put the hold node beside the memory drain had given
   10.4 nA. The hold node tracks now run between
   grounded guard tracks, a grounded metal3 line separates its trunk from the clocks' trunks,
   and the switch's hold side joins the dummy's on metal1 instead of running a stub beside the
   terminal's. The couplings are now 0.59 fF to the terminal and 0.42 fF and 0.29 fF to the
   clocks, and doubling reads 0.89 nA at tt and 2.12 nA at fs_hot (extracted).

Comparator stubs crossing
   In the comparator's second half the PMOS gate stubs came down on the same x as the NMOS drain
   stubs going up, and the script's own spacing check found six metal2 clashes. The PMOS half
   now starts 1.1 um further right than the NMOS half.

Comparator output beside its input
   On the extracted core at ff_hot convert counted one wrong decision, at 509 nA, bit 6, where
   cmp read 1 with A + B - Iref at -14.0 nA. A scratch copy of the deck with a zero-volt meter in
   every branch of bus_sum showed that the reset opened before the bus moved, and that within
   50 ns cmp rose, in1 rose 62 mV while bus_sum rose 23 mV, and the comparator pushed 65 nA back
   into the bus. The bus then fell 43 mV by the end of P3, but in1 stayed 25 mV above its reset
   level. The extraction coupled in1 to cmp by 4.7 fF and to out2 by 3.1 fF, and both move with
   in1, so the output's first swing held the input on its side. cmp's trunk stood beside in1's
   and their ch1 tracks were neighbours.

   cmp now leaves at the far end of the comparator, a grounded trunk takes its old slot, and
   in1's tracks sit between quiet ones (vbn_cmp and vbp_cmp, the stage 2 source nodes, out1).
   The extraction has no cmp to in1 coupling left and 1.5 fF to out2. convert at ff_hot then
   counts no wrong decision, with codes 170, 1 and 253, and tt is unchanged (extracted).

Held current off on the extracted core
   Once the converter's benches loaded the extracted core, hold read 2.007 nA at tt against
   0.139 nA on the schematic. The error was about -1.1 nA with the terminal held at 0.66 V and
   -2.0 nA at 0.865 V for every current, so it came from the hold node's wiring. Each hold node
   coupled 0.29 fF and 0.42 fF to its two sampling clocks, and the 0.13 fF imbalance puts about
   0.23 fC on the 1.3 pF node when the clocks switch. It also coupled 0.59 fF to its own
   terminal, which moves after the sample.

   Scratch extractions of single switches, and of the core with single shapes erased, showed
   where the coupling sat. Metal1 over both strips of each switch gave 0.14 fF between its own
   source and drain. The terminal's, J's and the booster's strip stubs crossed the hold node's
   PMOS track, and the hold node trunk stood 1.6 um from one clock's trunk and 2.4 um from the
   other's. The 12 um memory gate sat above the ch0 clock tracks and coupled 0.14 fF more to the
   upper track than to the lower.

   The layout script now routes the hold node as follows:

   - Its trunk stands at the cell's right end, beside the switches, with a grounded line between
     it and the next cell's terminal trunk. The capacitor moved right to sit over it.
   - Each switch's hold side runs on metal1 along the row centre, over its dummy, to the trunk.
     The hold node has no ch1 or ch2 track left, and its one ch0 track runs to the memory gate.
   - The PMOS switch and dummy stand over the NMOS pair, and the PMOS switch's clock takes the
     lower ch1 track, so each clock's two gate stubs pass the trunk alike and are equally long.
   - The clocks' trunks moved into the gap between the cascode and the booster, so their tracks
     no longer pass under the memory device. A grounded top track in ch0 screens the tracks
     below from the memory gate.
   - The switches are drawn without their unused top gate contact and with li1 only on their
     strips, over one contact each. The terminal is contacted at the strip's top end and the
     hold side below the channel centre, which brings each switch to about 0.04 fF. Their drawn
     w and l are unchanged.

   Cells B and C couple exactly as A does. Couplings are from
   ``signoff extract signoff/nanoamp_core.toml`` and the errors from
   ``signoff sim signoff/nanoamp.toml hold --corner C`` and ``doubling --corner C``, all on the
   extracted core at commit 876420a. The before column is the layout at commit 9222f17, and the
   schematic column holds the hold figures under Results.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - After
        - Schematic
      * - sample_a to xa_g (fF)
        - 0.293
        - 0.314
        -
      * - sample_a_n to xa_g (fF)
        - 0.422
        - 0.306
        -
      * - term_a to xa_g (fF)
        - 0.585
        - 0.094
        -
      * - xa_x to xa_g (fF)
        - 0.330
        - 0.345
        -
      * - xa_nc to xa_g (fF)
        - 0.221
        - 0.130
        -
      * - xa_j to xa_g (fF)
        - 0.177
        - 0.054
        -
      * - held_error at tt (nA)
        - 2.007
        - 0.329
        - 0.139
      * - held_error at ss_cold (nA)
        -
        - 0.523
        - 0.219
      * - held_error at fs_hot (nA)
        -
        - 0.630
        - 0.331
      * - doubling_error at tt (nA)
        - 0.92
        - 0.456
        -
      * - doubling_error at fs_hot (nA)
        -
        - 1.620
        -

   The hold error that is left follows the terminal by about -0.9 nA/V at tt and -1.3 nA/V at
   ss_cold (the small currents at the two window edges), and it grows with the held current, to
   0.329 nA for 1024 nA sunk at the low edge (tt). Scaled from the first run's -4.4 nA/V at
   0.585 fF, the terminal coupling would give about -0.7 nA/V of the slope at tt.

Model bench
-----------

Comparator tests fed from a held reference
   The first sequence fed every comparator test from C, which after a high-clamp history holds
   its sample less the reference, so the test's net current carried three times the
   reference's error. On one mismatch draw at tt the tests meant for +6 nA came out at -3.3 and
   -2.2 nA, and two of the four histories had no test above the threshold. Each threshold now
   comes from its own test's swing at the comparator's input at the decision edge, so a test
   need not land on a given side, and the tests aim at -8, +20, +8 and -20 nA so that at least
   one lands on each side for reference errors up to 6 nA (model bench, tt).

Shared input pin for A and B
   The first bench fed A and B from one pin, stepped to B's current as B's phase began, so the
   pin and B's sampling loop had to move together within the phase. B's held error at 1012 nA
   read -0.76 to -0.98 nA over the draws at tt, against -0.3 to -0.5 nA for A at 1024 nA, whose
   pin had settled on the dummy beforehand. In the converter both cells sample the same current
   in a bit. Each cell now has a pin of its own that settles on its own dummy, and B reads
   -0.38 nA without mismatch and -0.31 nA on one mismatch draw (model bench, tt).

Comparator kick as the reset opens
   cmp goes high for 30 to 50 ns as the comparator's reset opens, in each of the four test
   compares looked at, whichever way the bus then moves (model bench, tt). The sequencer reads
   cmp at the end of P3, so the converter does not see it, but the model bench reads where cmp
   sits against its input only from 150 ns after the reset opens. On the extracted core the kick
   latches the comparator (see Open failures).

Comparator failure hid the cells' figures
   The bench printed its three figures only when every check had passed. On the extracted core
   the comparator checks fail (see the open failure below), so the runs at tt showed neither the
   cells' held errors nor the reference, although both had been measured. Each figure now goes
   out once its own measures and checks have passed, and the bench still fails unless all three
   do. At tt on the extracted core, draw 1 now shows held_error_worst_na = 0.823 and
   reference_na = 514.347, and no threshold (model bench, commit 6d8502c).

Phase controls copied from the sequencer
   benches/model_deck.py writes its own table of the controls in each phase, so a change to
   rtl/nanoamp_seq.sv would reach the converter and not the block runs that feed the model, and
   nothing showed the difference. tests/sequence_test.py now runs the sequencer in Icarus through
   its wake state and two frames whose decisions alternate bit by bit, and fails when the deck
   sets any control that it drives or asserts on otherwise than the sequencer in any phase of
   bit 0 or of a residue bit, or in the wake state. At commit 6338601 the deck matched the RTL on
   all 22 compared controls, and the planted swap of a_x and b_x in a residue bit's P2 was
   caught (`python3 tests/sequence_test.py`, RTL in Icarus).

   The test compared one clock of each phase, so it could not see that the deck's input phases
   were one clock long (see Input samples one clock long in the model bench). It now builds
   both frames from the deck's own states(), which repeats each phase for its length, and
   compares every clock with the RTL.

Input samples one clock long in the model bench
   The model bench gave bit 0's two sampling phases one clock each, where the sequencer gives
   them three. A cell that sources 1024 nA runs its memory at 0.48 uA (4.5 uS at fs_hot) and is
   still slewing at the end of one clock. In draw 4 at fs_hot, 1.93 nA still flowed from A's hold
   node into its terminal over the last 100 ns of P1, the bench read that as part of the sample,
   and A's held error came out at -1.352 nA (B at 1008 nA read -0.938 nA with 1.43 nA flowing). A
   scratch copy of the deck with three-clock input phases read +0.074 and +0.121 nA for these two.

   The deck now takes each phase's length from its kind and number, as rtl/nanoamp_seq.sv does,
   so bit 0's P1 and P2 last three clocks and every other phase one. The controls, the input
   sources' steps, every averaging window, the reset release search, the reference window and C's
   reads in the next bit all follow each cycle's own phase ends. The run grows from 122.5 to
   182.5 us. tests/sequence_test.py now compares the deck with the sequencer clock by clock, and a
   planted deck with one-clock input phases is caught there. The measures' known-answer test
   drives an offset in the first two clocks of every three-clock sample, so a window that ends a
   clock early fails it.

   Without mismatch the input rows near full scale are now small, and the worst row at both
   corners is C sinking 1024 nA, which is the injection under Injection at the hot corners. Before
   is the one-clock deck at commit dda8242 and after is commit 61704a5, both from
   ``signoff sim signoff/nanoamp.toml model --corner C --samples 0`` on the extracted core.

   .. list-table::
      :header-rows: 1

      * - Row
        - tt before
        - tt after
        - fs_hot before
        - fs_hot after
      * - A sources 1024 nA from iin (nA)
        - -0.914
        - 0.047
        - -1.547
        - 0.048
      * - B sources 1008 nA from iin (nA)
        - -0.835
        - 0.096
        - -1.476
        - 0.074
      * - A and B source 768 nA from iin (nA)
        - -0.237, -0.212
        - 0.037, 0.081
        - -0.546, -0.532
        - 0.073, 0.094
      * - C sinks 1024 nA, into A (nA)
        - 0.605
        - 0.610
        - 1.098
        - 1.094
      * - held_error_worst_na
        - 0.914
        - 0.610
        - 1.547
        - 1.103

   Every other row moved by less than 0.13 nA. With the eight mismatch draws at fs_hot the worst
   held error fell from 1.362 to 2.459 nA to 1.028 to 1.248 nA, every draw now worst at C sinking
   1024 nA, so the held error at fs_hot stays over 1 nA (see Results). Draw 6 then failed the
   comparator check, which is listed under Open failures.

Comparator zero read during the reset's kick
   Once the reset opened after the routing edges, the bench still read each test's swing from
   the parked bus in P2, so the switch-over step of -1.6 to -4 mV before the zero counted as
   signal. It now reads the swing from cmp_node just before the reset's edges. Reading it at the
   edge itself was worse: on the extracted core the edges kick cmp_node by up to 8 mV for about
   2 ns (tt), and the first version of this change read the zero inside that kick.

Thresholds from the swing against a direct search
   The bench infers each threshold from the test's swing, a fitted slope and a trip read where
   cmp turns late. A scratch copy of its deck with an ideal current source on bus_sum in each
   test's P3 (a diagnostic only) searched the threshold directly: it set the total net current of
   all four tests to -1, 0, +1 and +2 nA in four runs, read the decisions and the net currents
   that the meters saw. With lvt inverter pairs on the core's schematic the thresholds lay
   between +0.5 and +1.6 nA (00), +0.8 and +1.8 (01), +0.5 and +1.4 (10) and -0.1 and +0.9 nA
   (11) at tt, within 0.1 nA of that at ss_cold, and between +0.4 and +1.5 nA at ff_hot (history
   10). The bench itself gave -0.52, -1.25, -1.03 and -1.36 nA at tt, with its trip taken from a
   turn that was the recovery from the reset's kick, and 1.05 to 1.40 nA at ss_cold. So its
   figures can be off by about 2 nA where a kick or a slow turn sets its trip.

Thresholds read from decisions
   The swing reading above extrapolated from one test a history, 8 to 20 nA from zero, so a 10%
   slope error or a late turn moved its threshold by 2 nA. The bench now reads each history's
   threshold from two tests of opposite decision whose net currents lie no more than 4 nA apart,
   and takes their midpoint, with half their distance as its uncertainty. The higher net must be
   the one that decided 1.

   Two tests a history need eight test cycles, each behind a history cycle that decides hard
   (A + B of 256 or 768 nA from the pins, so that A and B copy C at a net near zero). The
   sequence is 21 cycles. A lead cycle measures the reference and a residue cycle after it reads
   C near 384 nA. Then come the eight history and test pairs, a residue cycle after the seventh
   test that reads C near 0, and two after the eighth that read C near 512 and 1024 nA. A test is
   filed under the preset decisions of the two cycles before it, which set the reference in each
   P4. Note that a test's own decision can differ from its preset, so the older of its next
   test's two decisions is the preset, not what cmp did.

   The reference alone moves a test by three times its error (5 nA at tt in the mismatch draws),
   so the run sets each history cycle's pins while it runs. It pauses 100 ns into the P4 before
   each history cycle, with both pins parked on their dummies, and again after that cycle's P1.
   At the first pause it solves for the pins that put the test on its aim, from the reference
   measured in the lead's P3 and P4, a pin loss fitted to every pin sample so far, and the mean
   miss of earlier tests with the same preset. At the second it moves B's pin to make up what A
   really took. The first test of a history aims half a nA to one side of the middle of the
   bracket that all earlier tests put on one shared threshold, and its second test aims half a nA
   to the other side, at least 1.5 nA and at most 3.5 nA from the first. With at least 1 nA, the
   second test of history 11 at ss_cold and fs_hot landed on the first's side (nominal runs at
   commit b4be922), because that history's threshold lay about a nA below the others'.

   With mismatch the reading still fails on some draws. In the .ci/run at commit 2dbf7ec both
   tests of history 00 decided 0 on ss_cold draws 1, 3 and 6, the first 1.1 to 1.3 nA below its
   aim and the second at 0.08 to 0.27 nA, so the model did not run there. History 00's first test
   is the run's second test, with one earlier miss to learn from, and the history's threshold
   lay above where its second test landed. This stays on the pending list (model_thresholds).

   The first cut aimed every first test at 0 nA and every second test 2 nA past the first, with
   one offset for both presets and no pin loss. The tests after a preset of 1 then landed 1.3 to
   1.8 nA low, the test after a 1024 nA pin 1.5 to 3 nA low, and history 01 was bracketed at
   none of tt, ss_cold and ff_hot.

Second test short of history 00's threshold at tt
   After the sampling switches were resized (Every transfer low at tt), the .ci/run at commit
   6faf48a read no threshold for history 00 in the model bench's tt run without mismatch. Its
   first test decided 0 at -0.93 nA, and its second, aimed 1.5 nA higher at +0.57 nA, landed at
   +0.28 nA and decided 0 as well, while history 01 decided 1 at +0.97 nA. The model then did not
   run, so convert's post printed no model_diff_lsb at tt and model_agreement failed. In the same
   run 16 of the 40 mismatch draws read no threshold (two at tt, six at ff_hot), nearly all on
   history 00, and one fs_hot draw failed the bench's hard-cycle decision check. A
   history's second test now lands 2.5 to 3.5 nA from its first, which still keeps the two within
   the 4 nA that the reading allows. With that, the runs without mismatch bracket every history at
   the five corners, and so do all eight draws at tt and at ff_hot (signoff sim model at commit
   f249e74, threshold_worst_na 0.78 to 1.61 nA at tt and 0.68 to 1.89 nA at ff_hot, sndr_db 42.96
   to 43.53 dB). The other corners' draws were not run.

Real-number model
-----------------

model/nanoamp_analog.sv stands in for nanoamp_analog around the sequencer's RTL, unchanged. It
acts on the sequencer's control vector. When a sampling switch opens, the cell keeps the current
that its terminal carried under the routing of the phase that just ended (the pin, less what the
source's 100 MOhm returns, the bus_x copy of C, or A and B less the reference on bus_sum) plus
its noise. A held cell sources that current plus the held error that the model bench's block
deck measured for the same cell and source at the same current, interpolated between the deck's
points. C takes two errors, one for its read 2.5 us after its sample and one for the read
5 us after it. The comparator decides 1 when the net current into bus_sum reaches the threshold
that the block deck found after the same two previous decisions, and the reference is the
deck's sink current. model/parameters.py turns the deck's tables and the two .noise logs into
one parameter file, and stops on any missing table, column, pair of decisions or figure.

Noise in the model
   Each sample takes a Gaussian draw of the receiving cell's own noise (noise_sample's hold-node
   noise less its bias-line share, times gm), one draw of the driver noise for each held cell
   that drives the bus (noise_transfer's driver share), and one draw of the J line's noise shared
   by everything on it (noise_transfer's remainder, 0.11 nA at tt). At tt these are 0.81, 0.71
   and 0.11 nA rms. The reference sink's and the comparator's noise are not in the model.

   Without noise the model gives 49.7 dB at tt against 49.6 dB for an ideal quantiser of the
   same sine (a scratch run of model/model_bench.sv on the tables of one model bench run at tt,
   extracted core), so the cells' held errors cost little. With noise it gives 43.20 to 43.49 dB
   over the eight draws at tt (.ci/run at commit f14a4ae), close to the 43.4 dB that the hand
   estimate under Cell noise gives for the same s and d. The sndr row is therefore set by the
   cells' noise, and stays on the pending list with the attempts under Cell noise.

Histogram too short for the DNL
   With 16 conversions a code the ramp gave dnl_lsb = 0.50 at tt with noise, and 0.13 LSB
   without. A noisy converter's histogram varies from code to code by more than its static
   DNL, so the ramp now takes 32 conversions a code, which gave 0.38 LSB on the same tables and
   costs about 10 s of CPU a run in Icarus (scratch runs of model/model_bench.sv on the tables of
   one model bench run at tt).

Model bench source against convert's
   The model bench fed A and B through 100 MOhm and 1 pF returned to 0.72 V, and convert through
   100 MOhm and 5 pF returned to 0.723 V. The pin loss that the model takes from the deck then
   differed from convert's by about 0.03 nA. The model bench now uses convert's source.

Post script that voids the codes
   A post script that exits non-zero voids every figure of its deck's run. convert's post script
   runs the model bench's block decks and the model, and at ss_cold and sf_cold the block decks
   read no threshold (see Open failures). Exiting 1 there would have voided the codes of
   codes_corners as well. The script now prints why model_diff_lsb is missing and exits 0, so
   only model_agreement goes unmeasured there (a scratch configuration with a post of
   ``exit 1`` on the ref_sink bench showed the voiding).

Tables lost in a folder with capitals
   A .ci/run in a clone under a mktemp folder (/tmp/tmp.ergg4LX7Db) failed in
   tests/model_measure_test.py, because the model bench's measures wrote no table. ngspice's
   ``set`` lowers the case of the value, so the folder that the deck named for its tables did not
   exist, and every ``echo ... > $cells`` went nowhere. The sign-off's own run folders are lower
   case, which hid it. The deck now names the folder with ``setcs``, which keeps its case, and the
   test and a model bench run at tt into /tmp/CapsOut/Run both wrote their tables, with the same
   figures as the .ci/run at commit f14a4ae.

Model against the transistors
   At tt the model, without noise and on the block runs of the extracted core, gives every code
   of the transfer sweep (15 inputs) and of transfer_4 (5 inputs) that the transistors gave,
   including 126 for 254.5 nA, which the pin's loss costs at tt.

Sequencer flow
--------------

Yosys's own Verilog reader stops at the size casts in rtl/nanoamp_seq.sv, so the flow's
configuration selects the slang front end. The kit's fast Liberty stops at 1.95 V and at -40 or
100 C, so the fast corner is ff at -40 C and 1.95 V, where the registers are fastest. The slow
corner is ss at -40 C and 1.60 V, which is slower than ss at 100 C in this kit. The worst hold
path is the pd synchroniser's two flip-flops at the fast corner, 0.16 ns with the 5% derate.

Benches
-------

Sign-off over its time
   The first whole sign-off with the extracted core took 248 CPU minutes, against about 150. The
   extracted core made every converter bench about 1.7 times slower, and doubling ran in three
   places (its row, core_doubling and the planted fault). The benches now use KLU, which left
   the doubling figures within 0.003 nA and cut its run by 30% at tt. A 50 ns step limit moved
   doubling by at most 0.04 nA against 5 and 10 ns and cut it by a further two thirds, and left
   convert, wake, ramp and power at tt unchanged. Wake and ramp stop once they have read their
   first good code, and power goes down as soon as its active frame has been read. Reltol stays at
   1e-4, because 1e-3 moved doubling at 2 nA by 0.15 nA.

   The kick is bus_sum's own first step in P3, which the comparator takes as signal (see
   Comparator zero taken while the bus switches).

make convert failed after printing its codes
   The target ran `signoff sim signoff/nanoamp.toml convert --corner tt` and passed on its exit
   status. At commit dddd6a6 that run printed the codes 170, 1 and 254 (extracted core, tt) and
   exited 1, because model_agreement, which the convert bench also feeds, had no value, so
   `make convert` ended with an error although the conversion had run. The deck now prints one
   line a conversion with the input, the code in binary and decimal and the ideal code, and the
   target judges the run by those three lines and code_error_lsb alone. It keeps the report of
   `signoff sim` in build/signoff/convert.log and fails when a code is missing. On a clean clone
   of commit 5922791 with an empty HOME it printed 170, 1 and 254 against ideal codes of 170, 1
   and 254 (extracted core, tt) and ended with status 0.

Settle bench stopped at ss_cold
   With the hold bench's options (abstol=1e-15, chgtol=1e-17) the settle bench stopped at
   ss_cold with a time step too small at the 2 nA step that gives the cell's gm, at 11 us and
   again with the step moved to 11.5 us. The settle bench keeps reltol=1e-5 and vntol=1e-7 and
   leaves abstol and chgtol at their defaults, and then finishes at every corner.

Noise decks behind the reference sink's ports
   For a while the reference sink had a park port (see Comparator zero taken while the bus
   switches), and noise_sample, noise_transfer and settle, which place it with ten nodes, stopped
   at that instance (settle, fs_hot, commit dda8242). Scratch copies with the port tied to vdd
   gave the resized cell's figures at fs_hot and sf_cold (0.084 nA of residue, s of 0.859 nA and d
   of 0.747 nA). The port is gone again, so the decks run as written.

Bus load on the hold bench's terminal
   The hold bench hung its 0.3 pF bus load directly on the cell's terminal, while in the macro
   every bus reaches a terminal through a route switch. The capacitor took about half of the
   sampling switch's channel charge away from the hold node. At fs_hot the hold node of a cell
   sinking 1024 nA stepped by -64 uV as its switch opened, where C's hold node stepped by
   -137 uV sampling the same current from bus_sum in the model bench (draw 4). The load now sits
   on the source side of the route switch, and the same hold node steps by -135 uV (scratch
   copies of both decks, extracted core). The bench reads about twice what it did, and 1.27 nA
   at fs_hot (see Injection at the hot corners).

Comparator bench stalled under KLU
   At ff_hot and fs_hot the comparator bench did not finish within 30 minutes. A scratch copy at
   ff_hot stepped at about 0.33 ns from the first P3 on (2,610 time points between 7.5 and 8 us
   against 3 in P2), and no node rang: the largest movement was a 10 uV chatter on the second
   stage's source node. One bus alone took 769 time points to 8.2 us in 2.5 s, but two buses
   took 5,574 in 178 s. The two buses carry the same circuit and the same first test, yet under
   KLU their solutions came apart by 7.8 mV on bus_sum and 94 mV at the high clamp's sense node.
   With Sparse the two stay within 1e-10 V of each other and the run takes 762 time points in
   4.6 s. The bench now selects Sparse and finishes at ff_hot in about 90 s.

Open failures
-------------

The comparator entries that stood here (its output latching through the layout, the trip spread
on one draw at fs_hot, its history at ss_cold and its threshold on the extracted core) came from
the self-biased comparator and the swing reading. The layout entry Comparator output beside its
input, and the comparator's redesign and the reading from decisions (Comparator, and Model
bench), replaced them.

Reference current under mismatch
   Without mismatch the reference sinks 512.07 nA at tt. Over the eight mismatch draws of the
   model bench at tt it sinks 506.8 to 517.2 nA (sigma 2.9 nA), read while C samples with it on,
   against the 0.2 nA that the error budget gives the reference and the 0.5 nA sigma it assumed
   for the mirror pair. Each 1 decision subtracts it, so the model takes each draw's own figure.
   The spread has not been traced to a device yet.

Model bench run time
   Replacing the bench's eleven route drivers with PWL copies of a measured switch_driver did not
   shorten the run. The same draw at tt on the extracted core took 48,765 transient iterations with
   the copies against 42,867 with the real drivers, and 80.8 against 74.7 s of CPU side by side.
   Most time points fall in the first 45 ns after each clock edge, where the sampling drivers, which
   stay real, switch as well, and the copies add breakpoints. Copies with smooth tanh edges gave
   47,147 iterations, and copying the sampling drivers as well gave 36,962, which the bench cannot
   use because they set the charge injection into the hold capacitors. A .tran maximum step of
   100 ns or 150 ns saved about 4% and left the 100 ns averaging windows with no time point, so the
   bench keeps its real drivers and its 50 ns step. Run time varies with the machine's load: the
   same deck took 62 to 147 s of CPU in different runs, and signoff sim took 83 to 89 s a run at tt
   with no other run of ours beside it. The .spiceinit that signoff sim writes sets ngbehavior=hsa,
   and a scratch copy of one deck spent 97 s in matrix loads with that line against 77 s without it,
   side by side, for about the same number of iterations.

   With the model built, a run adds two .noise decks (about 3 s) and the model on the sine and
   the ramp (15.8 s in the bench's own test). In the .ci/run at commit f14a4ae the block deck took
   46 to 73 s of CPU, so a run takes at most about 91 s, and the whole .ci/run took 117 CPU
   minutes.

   The model's records now run as a Verilator build made once by ``make model-sim``, which takes
   0.5 s of CPU a run where Icarus took about 25 s. The seeded generator is written out in the
   model, so a seed gives the record that Icarus gave, and the 60 records of one CI run were
   reproduced exactly. The block deck grew from 12 to 21 cycles for the threshold reading, and
   its CPU time grows about in step with the number of cycles: a scratch deck with eight more
   cycles took 182 s against 105 s for the 12-cycle deck, side by side at tt. ``.options
   bypass=1`` cut a block deck's CPU time by 23% and ``trtol=14`` by 15%, but moved held errors in
   the table by up to 0.10 and 0.055 nA, so neither was taken.

   In the .ci/run at commit 2dbf7ec the 21-cycle block deck took 290 to 350 s of CPU a run with
   eight runs at once on eight cores. The 12-cycle deck took 157 to 200 s under a similar load
   (the convert posts of a .ci/run at commit e3f103a beside other simulations), so the threshold
   reading costs about 1.7 to 1.9 times the old deck's CPU time. That is the main reason a whole
   .ci/run is now dearer than at commit e3f103a, the CPU time that the Verilator model saves
   notwithstanding.
