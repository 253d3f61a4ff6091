Vouta datasheet
===============

Vouta is a 5-bit, 80 MS/s asynchronous sub-two-step quantizer for the loop of a
continuous-time sigma-delta ADC, delivered as hard IP on SKY130 with 1.8 V devices.
Seven first-stage StrongARM comparators find which of eight ranges holds the sampled
input. The selected range switches the ladder taps of three second-stage comparators
through a transmission-gate matrix, and these resolve the last two bits. There is no
residue amplifier and no feedback DAC. Every comparator has its own passive
sample-and-hold and its own 6-bit trim, which the calibration sequencer sets in a
foreground calibration of at most 64 reads.

The IP converts within 5.0 ns of the sampling edge, so the loop sees less than half a
clock period of excess delay at 80 MS/s. The output code is registered on the next
rising clock edge.

Block diagram
-------------

::

   VREFP ─ ladder 32 x R ─ VREFN       VINP VINN        CLK   IBIAS
     T4..T28 (pairs k, 32-k) ──► 7 x coarse_slice: sampled VINP VINN REFP REFN,
                                   four-input StrongARM, 6-bit capacitor trim ── C[7:1] ─┬─► vouta_logic
     T1..T31 ──► range_select: 8 gates, 48 transmission gates ◄──────────────────────────┘
                    │ REFP1..3, REFN1..3
                    ▼
                 3 x fine_slice: bottom-plate sampling, preamplifier, StrongARM latch,
                   6-bit current trim ── F[3:1] ───────────────────────────────────────► vouta_logic
   control: CLK ► sampling clocks, PHI1; VALIDs ► DONE1 ► delay ► PHI2; DONE2
   vouta_logic: output register, encoder ► CODE[4:0]; sequencer ► CAL, trims, READY, ERROR

The analog macro is the subcircuit ``vouta`` (cells/vouta.spice). The logic is the
synthesisable module ``vouta_logic`` (rtl/vouta_logic.sv), which you place beside the
macro and clock from the same CLK net.

Pins
----

.. list-table:: Analog macro ``vouta``
   :header-rows: 1
   :widths: 22 10 50

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - VINP, VINN
     - in
     - differential input, common mode at VCM
   * - VREFP, VREFN
     - in
     - ladder ends, 1.30 V and 0.50 V from the reference buffer
   * - VCM
     - out
     - ladder mid tap (about 2 kohm), for the loop filter's common-mode control
   * - IBIAS
     - in
     - 10 uA bias current into the pin
   * - CLK
     - in
     - sample clock; high tracks, the falling edge samples
   * - CAL
     - in
     - from the sequencer; shorts every comparator's inputs to its references
   * - TRIMC1_0 .. TRIMC7_5, TRIMF1_0 .. TRIMF3_5
     - in
     - trim codes, six bits a comparator, from the sequencer
   * - C1 .. C7, F1 .. F3
     - out
     - first- and second-stage comparator outputs, low in reset
   * - DONE1, DONE2
     - out
     - first and second stage resolved

.. list-table:: Logic ``vouta_logic``
   :header-rows: 1
   :widths: 22 10 50

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - CLK and an active-low asynchronous reset
   * - start
     - in
     - starts a calibration; taken only while cal is low
   * - coarse[6:0], fine[2:0]
     - in
     - C7..C1 and F3..F1 of the macro
   * - cal
     - out
     - to CAL of the macro
   * - trim_coarse[41:0], trim_fine[17:0]
     - out
     - to the trim pins, comparator 1 in bits [5:0]
   * - ready
     - out
     - calibration finished
   * - error[9:0]
     - out
     - comparators out of trim range (bits 0 to 6 first stage, 7 to 9 second stage)
   * - code[4:0]
     - out
     - output code, registered on the rising edge of clk

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Quantity
     - Value
   * - Supply VDD
     - 1.71 to 1.89 V (1.80 V typical)
   * - Temperature
     - -40 to 85 C
   * - Sample rate
     - 80 MS/s, CLK duty 50 %
   * - Input
     - differential, full scale 1.6 V (1 LSB = 50 mV), common mode VCM (0.90 V) within 10 mV
   * - Input source
     - 500 ohm a side or less
   * - Ladder ends
     - VREFP 1.30 V, VREFN 0.50 V, each through 20 ohm or less
   * - IBIAS
     - 10 uA
   * - Loads
     - the logic's input flops on C1 to C7 and F1 to F3

Operation
---------

Threshold k (k = 1 to 31) lies at a differential input of (k - 16) x 50 mV, and the
code is 4 x (first-stage outputs high) + (second-stage outputs high). Inputs beyond
full scale give codes 0 and 31. While CLK is high, every comparator tracks the input.
The falling edge of CLK samples it on all ten comparators. The first stage decides,
the range it selects connects the second stage's references, and DONE2 rises once
the second stage has decided, within 5.0 ns of the sampling edge at every corner. The
output register and the sequencer take the comparator outputs on the next rising
edge of CLK, and the comparators reset after it.

The encoder counts the ones of each thermometer. A single bubble in the first-stage
thermometer therefore moves the code by at most one range (4 LSB).

Sampling skew
~~~~~~~~~~~~~

@@SKEW@@

An unresolved comparator
~~~~~~~~~~~~~~~~~~~~~~~~

@@R18@@

Calibration
-----------

Run a calibration after power-up and whenever the supply or temperature has moved
enough to matter. Hold the input at any level. The steps are:

1. Release rst_n. Every trim sits at code 32 with cal and ready low.
2. Assert start for at least one rising edge of clk. The edge that sees it raises cal
   and sets every counter to code 0. cal shorts each comparator's inputs to its own
   references.
3. On each following edge the sequencer reads all ten comparators. The first read
   gives each comparator's starting polarity. Each counter then steps up by one a
   cycle until its comparator's output changes, where it stops.
4. cal falls and ready rises on the read after the last counter stopped, and never
   later than the 64th read. Conversions are valid from the next sampling edge.

A comparator whose first read already shows the far polarity keeps code 0, and one
that never changes keeps code 63. Both set their bit of error. A counter never
returns to code 32. A start while cal is high is ignored, and rst_n low during a
calibration returns every trim to 32.

Performance
-----------

The table gives the worst figure of every row of the specification at each corner,
over the mismatch samples that the row names (4 samples, fixed seeds). The corners
are tt (1.80 V, 27 C), ss (1.71 V, -40 C, high-resistance passives) and ff (1.89 V,
85 C, low-resistance passives). The delay rows run at 1.71 V at both -40 and 85 C.
"Drawn slice" means that the first-stage slices are the extracted layout and every
other block is its schematic with estimated wire loads. A row that stands at one
corner shows n/a at the others.

.. include:: datasheet_rows.rst

@@ROWNOTES@@

Linearity
~~~~~~~~~

.. figure:: ramp_tt.png

   @@RAMPCAPTION@@

Spectrum
~~~~~~~~

.. figure:: model_spectrum_ss.png

   @@SPECCAPTION@@

Delay against overdrive
~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: overdrive_ss.png

   @@ODCAPTION@@

Kickback
~~~~~~~~

@@KICK@@

Noise
~~~~~

@@NOISE@@

Power by block
~~~~~~~~~~~~~~

@@POWER@@

Layout
------

One first-stage slice is drawn (layout/coarse_slice.py). It is clean in DRC and LVS,
and its extracted netlist stands in every row above.

.. figure:: coarse_slice_layout.png

   The drawn first-stage slice.

The real-number model
---------------------

model/vouta_model.sv is a real-number model for your chip-level simulations. Drive
VINP and VINN as reals and connect it to ``vouta_logic`` as you would the macro. Each
comparator decides the sign of the sampled input less its threshold, its offset at
its trim code and a Gaussian noise draw, with a decision time of T0 + tau x
ln(1 V / |overdrive|). Its parameters are written by benches/model.py from block
runs at one corner and mismatch sample into vouta_model_params.svh
(scripts/model_params.py describes the format):

.. list-table::
   :header-rows: 1
   :widths: 28 50

   * - Parameter
     - Taken from
   * - TAP(0) to TAP(32)
     - an operating point of the ladder with its drive
   * - COARSE_OFFSET, FINE_OFFSET
     - searches of the seven first-stage and three second-stage slices at trim codes
       0, 15, 16, 31, 32, 47, 48 and 63 (second stage at range 4, moved by its
       measured shift at ranges 0 and 7)
   * - COARSE_T0, COARSE_TAU, FINE_T0, FINE_TAU
     - a fit to the decision times of every search step
   * - SAMPLE_TO_PHI1, DONE1_DELAY, PHI2_DELAY, DONE2_DELAY, RESET_DELAY
     - the edges of the delay deck's far conversions
   * - COARSE_NOISE, FINE_NOISE
     - .noise of the tracking networks (sampled kT/C only)

The model is calibrated by the same sequencer RTL as the macro. Its delay is
compared with the transistors on the delay deck's six near-threshold conversions
(model_delay above).

Logic implementation
--------------------

@@FLOW@@

Open items
----------

@@OPEN@@
