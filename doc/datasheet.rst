sesame-nanoamp datasheet
========================

sesame-nanoamp is an 8-bit current-input analog-to-digital converter macro on SKY130. It converts a
current of 0 to 512 nA, drawn out of its input pin, with a 2 nA LSB at 11.1 kS/s from a 400 kHz
clock, on a 1.6 to 2.0 V supply from -40 to 85 C. It is meant for the output mirror of a
potentiostat in an industrial gas monitor.

The converter is a recirculating switched-current algorithmic ADC with ratio-independent
doubling. Two identical cells, A and B, each take a copy of the same current and their held
outputs are summed, so the gain of two rests on each cell reproducing its own current and not on
matching. A third cell, C, holds the residue between bits, and a 512 nA reference, a 1:1 copy of
the master current, is subtracted on every 1 decision. An integrating current comparator makes
each decision, and a sequencer in the macro runs the phases, power-down and wake. There is no
trim.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.6 to 2.0 V
   * - iin
     - analog input
     - input current, 0 to 512 nA, drawn out of the pin
   * - iref
     - analog input
     - master current, 512 nA, flowing into the pin
   * - clk
     - input
     - 400 kHz clock
   * - rst_n
     - input
     - asynchronous reset, active low, from the chip's power-on reset
   * - pd
     - input
     - power-down request, high to power down, synchronised inside
   * - code[7:0]
     - output
     - last result, MSB first decided
   * - valid
     - output
     - high for one clock when code loads

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.6 to 2.0 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 400 kHz
   * - Input source
     - current source, characterised with 100 MOhm and 5 pF at the pin
   * - Master current
     - 512 nA into iref, characterised with 100 MOhm and 1 pF at the pin

The five corners of every table are tt (1.8 V, 25 C), ss_cold (ss, 1.6 V, -40 C, high R and C),
ff_hot (ff, 2.0 V, 85 C, low R and C), sf_cold (sf, 1.6 V, -40 C) and fs_hot (fs, 1.6 V, 85 C).

Timing
------

A conversion takes 36 clocks (90 us at 400 kHz). A samples the input in clocks 0 to 2 and B in
clocks 3 to 5. Each of the eight bits then takes four clocks: the comparator decides in the
third (P3), C samples the residue in the fourth (P4), and A and B copy C back in the first two
of the next bit. The sequencer registers each decision at the rising edge that ends its P3, loads
code at the end of clock 35 and raises valid for the next clock. The input must hold still only
while A and B sample it, and a code describes the average of the two samples, 7.5 us apart.

.. list-table::
   :header-rows: 1

   * - Event
     - Clocks
     - Time at 400 kHz
   * - conversion, valid to valid
     - 36
     - 90 us
   * - pd to outputs at rest (two-flip-flop synchroniser)
     - 2 to 3
     - 5 to 7.5 us
   * - release of pd or rst_n to first valid
     - 62
     - 155 us

After a release the bias generator gets 24 clocks to settle while every cell samples the park
node, then conversions run back to back. A pd request in the middle of a conversion abandons it
without a valid pulse, and code keeps its last value through power-down. A stopped clock holds
the sequencer where it is. The model's logic bench checks each of these (see Results).

Results
-------

The figures of the rows from the typical code error to the power-down current come from one
.ci/run on a clean clone of commit 6faf48a, and the others from the same run at commit f14a4ae.
The core (cells A,
B, C and the comparator) is simulated from its Magic extraction wherever a bench holds it, with
every other block as transistors from its schematic, and "Source" says which. Model figures come
from the SystemVerilog model of model/nanoamp_analog.sv, which takes its held errors, thresholds and
reference from block runs of the extracted core at the same corner and draw, and its noise from
.noise runs of the cell's schematic, an estimate because ngspice has no periodic noise analysis.
Margin is the distance from the worst corner to the limit. Active power includes the buf_2 on
each control, which stands for the sequencer's output cells, and leaves out the rest of the
sequencer. Power-down current leaves out the input current. At tt, 509 nA converts to 11111110
with about 0.2 nA to spare, since the 253|254 transition lies near 508.7 nA (508.8 nA in the
first frame after reset).

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
     - Worst
     - Margin
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - code error for 509, 341, 3 and 509 nA, typical (LSB)
     - extracted core
     - 0
     - 0
     - 0
     - 0 (254, 170, 1, 254)
     -
     -
     -
     -
   * - code error for 509, 341, 3 and 509 nA (LSB)
     - extracted core
     - 2
     - 1
     - 1
     - 0
     - 0
     - 1 (253, 170, 1, 253)
     - 0
     - 0
   * - held-current error, 2 to 1024 nA, 10 us (nA)
     - extracted core
     - 1
     - 0.808
     - 0.192
     - 0.456
     - 0.585
     - 0.659
     - 0.280
     - 0.808
   * - doubling error, 2 to 512 nA (nA)
     - extracted core
     - 3
     - 1.289
     - 1.711
     - 0.314
     - 1.289
     - 0.258
     - 0.436
     - 1.133
   * - sampling loop phase margin (deg)
     - cell schematic
     - at least 45
     - 68.1
     - 23.1
     - 91.4
     - 68.1
     - 91.5
     - 91.1
     - 90.5
   * - bias start-up to 1% (us)
     - schematic
     - 50
     - 31.3
     - 18.7
     - 10.7
     - 31.3
     - 9.1
     - 20.6
     - 13.3
   * - first good code after pd release (us)
     - extracted core
     - 200
     - 156.3
     - 43.7
     - 156.3
     - 156.3
     - 156.3
     - 156.3
     - 156.3
   * - first good code after a 100 us supply ramp (us)
     - extracted core
     - 200
     - 156.3
     - 43.7
     - 156.3
     - 156.3
     - 156.3
     - 156.3
     - 156.3
   * - active power at 256 nA, 1.8 V (uW)
     - extracted core
     - 70
     - 42.2
     - 27.8
     - 42.2
     -
     -
     -
     -
   * - power-down current, 1.8 V (nA)
     - extracted core
     - 100
     - 5.7
     - 94.3
     - 5.7
     -
     -
     -
     -
   * - model codes against transistor codes (LSB)
     - model
     - 1
     - 0 where measured
     - open
     - 0
     - not run
     - 0
     - not run
     - 0
   * - SNDR, -0.2 dBFS sine, 2048 samples, worst of eight draws (dB)
     - model
     - at least 44
     - 42.85
     - -1.15, open
     - 43.20
     - not run
     - 43.08
     - 42.85 (5 draws)
     - 43.44
   * - DNL without mismatch (LSB, stretch)
     - model
     - 0.5
     - 0.34
     - 0.16
     - 0.34
     -
     -
     -
     -
   * - missing codes, every draw (stretch)
     - model
     - 0
     - 0
     - 0
     - 0
     - not run
     - 0
     - 0 (5 draws)
     - 0
   * - sequencer bench failures
     - RTL in Icarus, ideal model
     - 0
     - 0
     - 0
     - 0
     -
     -
     -
     -
   * - unknown outputs after reset
     - RTL in Icarus
     - 0
     - 0
     - 0
     - 0
     -
     -
     -
     -
   * - router violations of the sequencer
     - OpenROAD flow, sky130hd
     - 0
     - 0
     - 0
     - 0
     -
     -
     -
     -
   * - setup slack, slow and fast, 5% derate (ns)
     - OpenROAD flow, sky130hd
     - at least 0
     - 248.69
     - 248.69
     - 248.69
     -
     -
     -
     -
   * - hold slack, slow and fast, 5% derate (ns)
     - OpenROAD flow, sky130hd
     - at least 0
     - 0.162
     - 0.162
     - 0.162
     -
     -
     -
     -

The timing rows are worst over the flow's own slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners and sit in the tt column. The kit has no 2.0 V or 85 C fast view. The
flow's report gives the sequencer 2.44 uW at tt with OpenSTA's default activity, to be added to
the active power above. In the model, INL stays within 0.36 LSB at tt without mismatch and within
1.11 LSB over every draw, and the model gives the transistors' codes for all 20 inputs of the
transfer sweep at tt. Over the eight draws the reference sinks 505.3 to 518.2 nA, an untrimmed
gain error of -1.3% to +1.2%, which the model's SNDR runs carry.

The four codes at each corner and the convert bench's other figures are in the results. convert
counts no wrong decision at any corner. The core takes 16,504 um² and passes DRC and LVS.

Curves
------

The plots are generated by ``make plots`` (doc/plot_datasheet.py), which runs the model bench at
each corner without mismatch on the extracted core. The copies in doc/ were made at commit
7301048. The model ran at tt, ff_hot and fs_hot. At ss_cold and sf_cold the bench read no
comparator threshold, so those corners appear in the held-error plot only.

.. figure:: model_linearity_tt.png

   DNL and INL of the model at tt, from a ramp of 32 conversions a code, with the cells' noise.

.. figure:: model_spectrum.png

   Output spectrum of the -0.2 dBFS, 1307.509 Hz sine over 2048 conversions, at the corner with
   the lowest SNDR among those where the model ran.

.. figure:: held_error.png

   Held error of cells A, B and C against the current at their terminal, from the model bench's
   block deck on the extracted core at each corner.

.. figure:: nanoamp_core_layout.png

   The drawn core: cells A, B and C with their hold capacitors, and the comparator.

What is open
------------

Each item below stands in signoff/pending with its reason and figures.

- The SNDR row (44 dB) is out of reach with the cells as sized. The model gives 42.85 to 43.92 dB
  wherever it runs, and 49.7 dB at tt without noise, so the cells' sampled and driver noise sets
  it. The attempts are in the design notes (Cell noise).
- At ss_cold, and on three of the eight draws at sf_cold, the model bench reads no comparator
  threshold, because the trips read on two of its tests differ by more than it allows. The model
  does not run there, so the SNDR and the agreement with the transistors are not measured at
  those corners.
- No planted circuit fault moves a figure of the model, because neither row that the model feeds
  passes yet.
- The input error at tt is 0.666 nA against an aim of 0.5 nA, mostly the pin's loss through the
  source's 100 MOhm. It costs one code for 254.5 nA at tt (126 for 127).
- The comparator bench drives its tests through 10 GOhm and 1 pF, not the specification's
  source.
