Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the requirements and the
plan. Each finding below is a case that fails on the plan as first written, worked by hand. The
plan was changed for every finding and no limit was eased. The last column names the bench, row or
test that covers the case, and says so where the cover is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In P4 at tt with 341 nA, C samples bus_sum while the park load or the comparator's reset
       loop also hangs on it, so C takes about half of 2R - Iref and the codes are off by 1 to 126 LSB.
     - high
     - The comparator reaches bus_sum only in P2 and P3 and resets on its own side. bus_sum is
       parked only in P1 and P2, so C's own diode sets it in P4.
     - convert (codes_typical, codes_corners); the routing checks of the sequencer testbench;
       doubling with the comparator attached
   * - 2
     - 509 nA at tt: a reference 1 nA high and the pin's 94 mV swing through 100 MOhm give 508.5 nA
       and code 253.
     - high
     - Error budget at tt split between the pin (0.5 nA), the reference (0.2 nA), cell offsets
       (0.3 nA) and gain (0.1%). Both sides of the reference mirror are cascoded and the pin
       sources are returned to the pins' tt voltages.
     - convert (codes_typical); model_agreement once the model exists
   * - 3
     - In power-down the dummy's and the reference's cascodes lose their bias, so the pins charge
       into vdd through junctions and the supply current reads negative.
     - high
     - The NMOS cascode lines go to vdd in power-down, both reference switches open, and
       power_down_na is printed only while both pins stay within 0.2 V of their active voltages.
     - power (power_down_current)
   * - 4
     - In every reset phase both comparator inverters rest at their trip point, so cmp sits at
       mid-rail for 28 of 36 clocks and the bridge keeps a stale value without a warning.
     - high
     - The comparator ends in a NOR with its reset, so cmp rests low. The power bench loads cmp
       with a transistor gate, and the convert bench counts decision edges with cmp inside the
       bridge's unknown band.
     - power (active_power); convert (cmp_unknown_edges)
   * - 5
     - The model had no source for the comparator threshold, the reference current or the cell
       noise.
     - medium
     - The model and convert benches run the block decks at their own corner and draw.
     - model (not built yet, listed in signoff/pending)
   * - 6
     - At 85 C the PMOS source's noise was undercounted, and noise with quantisation gave 43.3 dB.
     - high
     - A and B sample the input directly in bit 0, J comes from iref at 1.54 uA, and the model
       takes each cell's noise from a .noise estimate.
     - model (sndr; not built yet)
   * - 7
     - At ss_cold a standard CMOS sampling switch sits below threshold over the whole hold-node
       range, so its resistance reaches MOhm and the loop loses margin.
     - high
     - The sampling switch NMOS is an lvt device, and the loop bench prints its on-resistance over
       the hold-node range.
     - loop (cell_loop, ron_kohm); hold at ss_cold
   * - 8
     - At ff_hot bus_sum rails in P3, so the held cells' off switches see about 1 V and leak.
     - high
     - bus_clamp holds bus_sum inside the terminal window in P3 and rests on the park node while
       C samples (it stays enabled, since switching it disturbed C's samples), and the hold bench
       holds the terminal at both window edges.
     - hold (held_error at ff_hot and fs_hot); convert at ff_hot
   * - 9
     - At ss_cold a constant-gm J falls to about 1 uA, so a 1024 nA sourcing hold cuts the cell off.
     - high
     - J is mirrored from iref (3 x 512 nA), and the hold bench covers 2 to 1024 nA both ways.
     - hold (held_error at ss_cold); bias_start
   * - 10
     - The run-time estimate left out the per-draw block runs, the power bench and a second sndr
       run for its fault.
     - medium
     - The budget counts one deck per draw and the sndr row twice.
     - sign-off wall time printed by the test command
   * - 11
     - A 1.3075 kHz tone is not coherent over 2048 samples at 11111.1 S/s.
     - low
     - The tone is 241 cycles in 2048 samples, 1307.509 Hz.
     - tests of the SNDR script (not built yet)
   * - 12
     - A 20-clock wake wait equals the bias start-up limit, so J may still drift into the first code.
     - low
     - The wait is 24 clocks, and the first code lands 62 clocks after release.
     - wake, ramp; the wake timing check of the sequencer testbench
   * - 13
     - A shorter fallback sampling window would double the noise power.
     - medium
     - No fallback. The ordering delay of the switch drivers is required at every corner.
     - convert and hold at every corner

Second review
-------------

A second reading of the plan, with nothing simulated, raised five more cases. Each was checked on
the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - What was done
     - Covered by
   * - 14
     - The comparator resets to its own trip point while bus_sum enters P3 at the park voltage,
       and with a coupling capacitor the threshold could follow the previous decision.
     - The comparator's input switch closes in P2 as well as P3, so the coupling capacitor stores
       the parked bus voltage against the trip point while reset is held, and reset is released
       with the routing at the start of P3. The model's threshold extraction from whole P1 to P3
       sequences waits for the model.
     - comparator bench (decision_errors, each current after both previous decisions); the cmp_in
       checks of the sequencer testbench
   * - 15
     - The noise of the shared J line adds coherently in every transfer and the model would miss it.
     - vbp is filtered by 2 MOhm and 9 pF (about 8 kHz) in bias_gen. A shared per-phase noise term
       in the model waits for the model.
     - model (not built yet, listed in signoff/pending)
   * - 16
     - In power-down nothing supplies the current that the potentiostat keeps drawing out of iin.
     - vbnc goes low in power-down, which cuts the dummy's memory, and a PMOS diode in the dummy
       load supplies the pin from vdd and holds it near its active voltage.
     - power (power_down_na and the pin shifts it prints)
   * - 17
     - A's sampling switch closes on the edge that opens C's while both are on bus_sum.
     - Sampling switches open undelayed and close only after twice the routing delay
       (sample_driver), so no switch closes until the routing has moved.
     - convert; doubling (its phase sequence contains the C to A edge)
   * - 18
     - The rows that bind the extracted core are judged on the schematic.
     - The core is drawn, and every bench that instantiates nanoamp_core (convert, hold,
       doubling, wake, ramp, power) simulates its extracted netlist. Its own configuration of
       kind analog judges core_doubling on it with zero DRC errors and an LVS match.
     - convert, hold, doubling, wake, ramp; core_doubling

Review of the first landing
---------------------------

The first whole converter was read again with a zero-volt meter in series with each cell terminal,
the clamp, the reference and the park load, in a scratch copy of the netlist (509 nA at tt, one
frame, currents at the end of every clock). Every row below is repaired, and the convert bench now
prints the figures that the probe read by hand. Those figures come from each route switch's drain
current and the sign of its vds, so no element is added to the macro.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - In bit 0's P4 at 509 nA the clamp, which carried 0.5 to 1.3 uA in P3, still put 9.7 nA
       into bus_sum while it recovered, C took it into its sample and the code read 255.
     - high
     - The clamp rests on the park node while C samples. convert prints clamp_p4_na, at most
       4e-7 nA (fs_hot) over the five corners.
     - convert (clamp_p4_na, codes_typical, codes_corners); transfer sweep
   * - L2
     - Inputs whose residue nears either end of the range at some bit were never converted.
     - high
     - ``make transfer`` converts 1, 3, 255, 257, 341, 383, 385, 447, 479, 495, 503, 505, 507,
       509 and 511 nA at tt and ss_cold. Its codes are in the results document.
     - make transfer (outside CI); model_agreement once the model exists
   * - L3
     - At ss_cold and sf_cold the standard-Vt route switch barely conducts in the middle of the
       terminal window.
     - high
     - Both devices are lvt (nfet w=0.84 l=0.15, pfet w=1.26 l=0.35). One switch is at most
       27 kOhm over the window at ss_cold and leaks at most 10 pA at fs_hot.
     - switch (make switch, every corner); convert, doubling, wake and ramp at every corner
   * - L4
     - The hold bench drives the sampling switch with ideal edges and uses fixed window edges.
     - medium
     - Each cell samples through its own sample_driver and lets go through switch_driver, in
       the drawn core. The window edges are the terminal extremes that convert prints, rounded
       outward to 5 mV. The dummy switch still nulls the injection there (0.03 nA at 2 nA, tt,
       schematic), so its size stays.
     - hold (held_error); convert (term_min_v, term_max_v)
   * - L5
     - A clamp cut off outside P3 drifted while away and returned with a kick, so the comparator
       decided on the clamp's transient.
     - high
     - The clamp returns in P1, when bus_sum is on the park node too, so it comes back at rest
       and no clamp switch moves at the start of P3. convert prints wrong_decisions, 0 at every
       corner.
     - convert (wrong_decisions, cmp_unknown_edges)
   * - L6
     - The pin's loss through the 100 MOhm source and the held cells' output conductance spent
       the 1 nA budget at 509 nA before the comparator or the reference had any error.
     - high
     - A booster regulates each memory cascode, the dummy switch is sized on the whole converter,
       and the bench returns the pin to its present tt voltage. convert prints input_error_na,
       A's and B's currents at the end of bit 0's P3 against the pin current. On the schematic it
       is 0.37 nA at tt and up to 1.09 nA at sf_cold, where the pin sits furthest from its
       return voltage. The codes hold at every corner.
     - convert (input_error_na, codes_typical)

Review of the clamp routing and the lvt switches
------------------------------------------------

The repairs above changed the bus structure, so the changed plan and its netlists were read again
by a review with no part in the repairs, which worked each change through the converter with
zero-volt meters in a scratch copy (509 nA at tt, ss_cold, fs_hot and ff_hot, 3 nA at sf_cold, one
frame from reset). No fault could be shown. The cases below were worked with their figures, and
the benches named now cover them.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Case
     - Figure
     - Covered by
   * - The two clamp switches bridge bus_sum, the clamp and park for a moment at the P3 to P4
       edge, before C's sampling switch closes.
     - 4.7 fC into park at tt (10.3 fC at ss_cold). C's sample matches A + B - Iref within
       0.004 nA at the end of P4 at every corner run.
     - convert (clamp_p4_na, codes)
   * - The clamp's recovery on the park node in P4, after it carried up to 506 nA in P3.
     - Below 0.1 nA after 1.44 us (tt) and 1.72 us (ss_cold), 1 to 3 pA at the end of P4. Only
       bus_x, with no cell on it, shares park then.
     - convert
   * - An off lvt PMOS conducting above the window.
     - 5 nA at 1.40 V at fs_hot, but the terminals stay at or below 0.93 V.
     - switch; convert (term_max_v)
   * - vbp_aux kicks reaching held cells through the boosters.
     - Up to 8.3 mV early in P4 at tt, within 16 uV of rest at its end, under 0.4 pA at C's
       sampling instant.
     - convert; doubling
   * - The first frame after the wake wait.
     - A's first sample of 509 nA is 508.68 nA at tt, the known pin loss. B and C leave the
       wait holding about zero and C overwrites its value in bit 0's P4.
     - wake; convert

The review did not run an out-of-range residue, a second frame, power-down in mid-frame, a supply
ramp or the extracted core.

Review of the second landing
----------------------------

The second landing, with the core drawn and extracted and the five corners met, was read again
with one whole ``.ci/run`` on a clean clone and conversions of inputs that no bench had converted.
The table keeps each case as it was found, the repair, and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - S1
     - Extracted core, tt: a bit-1 bus current of -2.99 nA after a 0 decision was decided 1. The
       comparator's reset opened on the edge that switches bus_sum, so its zero was taken while
       the bus moved. The model bench gave no threshold on 13 of 41 runs and up to 6.12 nA where
       it did.
     - high
     - The reset goes through its own driver and opens one routing delay after the routing
       edges of P3. A reference dumped into the park node was tried and reverted. The comparator
       bench makes no wrong decision at the five corners. The model bench's thresholds on the
       extracted core are still over 1 nA on some runs, with the attempts in the design notes
       (Comparator threshold on the extracted core), and stay on the pending list.
     - model bench (threshold_worst_na); convert (wrong_decisions); ``make transfer`` with its
       deck of decisions within 3 nA of zero; comparator bench
   * - S2
     - The reference sinks 505.3 to 518.2 nA over the eight draws, a gain error of up to 1.3%.
     - medium
     - No circuit change. The model takes each draw's reference, and the datasheet states the
       untrimmed gain error (-1.3% to +1.2%).
     - model bench (reference_na); the datasheet's results
   * - S3
     - The model bench read 1.196 to 1.375 nA of held error at fs_hot on every draw.
     - medium
     - Traced to three causes. The model bench sampled the input for one clock where the
       sequencer gives three. The hold bench hung its bus load on the terminal, which halved the
       injection it saw, and with the load behind the route switch it reads 1.27 nA at fs_hot.
       The rest is the sampling switch's injection at the hot corners, which grows with the hold
       node's voltage.
     - hold (held_error); model bench (held_error_worst_na); the hold bench with eight draws at
       fs_hot, recorded in the results
   * - S4
     - The model bench's deck kept its own copy of the sequencer's controls.
     - medium
     - A test runs the sequencer in Icarus and compares its outputs with the deck's controls in
       every phase of the input bit and a residue bit, for both decisions and in the wake state.
       A planted patch that swaps two controls in one phase must be caught.
     - tests/sequence_test.py, run by tests/run before the sign-off
   * - S5
     - The comparator bench did not finish at ff_hot and fs_hot.
     - low
     - KLU let the bench's identical buses drift apart and the time step collapsed. The bench
       solves with Sparse and finishes at ff_hot in about 90 s. It is kept.
     - comparator bench (outside the sign-off), results
   * - S6
     - One cell took 0.94 nA rms a sample at tt and 1.00 nA at sf_cold, and a driving cell adds
       as much again, which puts the -0.2 dBFS sine near 42 dB against the 44 dB row.
     - high
     - ``make noise`` prints the sampled and the handed-on noise at the five corners. A smaller
       memory cascode and booster and a 26 um hold capacitor bring the estimate to 43.1 dB at
       sf_cold, the worst corner. A larger capacitor leaves too much of each step unsettled in
       one clock, so 45 dB is out of reach for the cell alone (design notes, Cell noise).
     - make noise; the model bench's sndr row, 42.85 to 43.92 dB in the .ci/run at commit
       f14a4ae and on signoff/pending

Review of the comparator's zero repair
--------------------------------------

The repair of S1 was read by a review with no part in it, while the reference still dumped into
the park node (commit dda8242), with scratch probes on the schematics and transfer_4 on the
extracted core. It showed no fault in the reset's timing. Its two other findings are below, with
what became of them once the reference went back to its vdd dump.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Case
     - Severity
     - Outcome
     - Covered by
   * - transfer_4 at sf_cold converts 254.5 nA to 126, with bit 0 decided right.
     - low
     - The same deck at commit ed6b94f gives 126 at tt and sf_cold as well, and 64 and 192 for
       127.3 and 383.3 nA at sf_cold, 1 LSB each. convert reads an input error of 2.35 nA at
       sf_cold, enough for those misses, so they are not shown to be the comparator's. Not traced
       further.
     - results (Transfer sweep); codes_corners
   * - The doubling bench ties the park port of its reference to vdd, so its park nodes carry no
       dumped reference as the converter's did.
     - low
     - Gone with the park port.
     - doubling
   * - The design notes kept the old entry on the comparator's zero and had no entry for the
       repair.
     - low
     - The entry now gives the repair, the park-node dump that was reverted, and the runs.
     - design notes

The cases that showed no fault: the edge order of the reset driver against the routing and
sampling drivers on their real loads (the reset opens 10.3 ns after the last routing edge of P3
at ff_hot and 30.4 ns at ss_cold, and closes 8.7 and 24.6 ns after cmp_in opens in P4; sf_cold
and fs_hot lie between), and the first frame after wake, read but not run. Its park node and
reference figures were for the park-node dump and no longer apply.

Review of the fourth landing
----------------------------

The landing with the real-number model (commit e3f103a) was read again with one whole ``.ci/run``
on a clean clone. Two of its cases are repaired here. The others, on the cells' noise and the
sndr row, stay with that row on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - T3
     - The model bench read each threshold by extrapolation from one test 8 to 20 nA from zero,
       with a fitted slope and a trip read where cmp turned late, and a direct search at tt put
       the thresholds 1 to 3 nA from its figures. At ss_cold and on three draws at sf_cold it
       read none, so the model did not run there. The comparator's first stage, a self-biased
       CMOS stack, carried under 0.1 uA in reset at 1.6 V and -40 C and had not settled its zero
       when the reset opened.
     - high
     - A cascoded NMOS common source on a vbp_cmp source, diode-connected in reset at its
       compare current, a second stage released a few ns later, and a slower reset driver, so
       in1 is within 0.11 mV of its zero as the reset opens at every corner (design notes, First
       stage that did not settle at the cold corners). The model bench reads each history's
       threshold between two tests of opposite decision at most 4 nA apart, aimed while the
       run goes (design notes, Thresholds read from decisions).
     - comparator bench at the five corners; model bench (threshold_worst_na on every run);
       make thresholds (direct search, results)
   * - T4
     - model_agreement could not fail for a threshold error under about 100 nA, since the three
       convert inputs keep every decision at least 128 nA from zero, and it ran only where the
       model ran. C's table had no point between 266 and 1024 nA.
     - medium
     - The model bench runs at every corner and draw, so model_agreement is measured at all
       five corners. make transfer-model runs the model on transfer_4's five near-decision
       inputs beside the transistors at each corner. C's table gains reads near 0, 384 and
       512 nA.
     - convert (model_agreement); make transfer-model (results)

Codes at the top of the range
-----------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Repair
     - Covered by
   * - With buffered controls, 509 nA converted to 253 at tt.
     - high
     - Sampling switches resized (NMOS 0.88, PMOS 1.26, dummy 0.42 um). The 253|254 transition
       stays near 508.7 nA (pending).
     - convert, four frames
