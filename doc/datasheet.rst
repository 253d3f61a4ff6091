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
   control: CLK ► sampling clocks, PHI1; VALIDs ► DONE1; range gate ► delay ► PHI2; DONE2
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
     - ladder mid tap (about 1 kohm), for the loop filter's common-mode control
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
     - first- and second-stage decisions, each held from its decision until the next
       sampling edge and cleared just after it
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

Threshold k (k = 1 to 31) lies at a differential input of (k - 16)/16 of the voltage
between the VREFP and VREFN pins, which is (k - 16) x 50 mV at 0.8 V, so a resistance
in series with either pin scales every threshold. The offset and trim rows are
referred to that division. The code is 4 x (first-stage outputs high) +
(second-stage outputs high). Inputs beyond
full scale give codes 0 and 31. While CLK is high, every comparator tracks the input;
the second stage starts to track again as soon as it has decided. The falling edge of
CLK samples it on all ten comparators. The first stage decides, the range it selects
connects the second stage's references, and DONE2 rises once the second stage has
decided, within 5.0 ns of the sampling edge at every corner. The
output register and the sequencer take C1 to C7 and F1 to F3 on the next rising edge
of CLK, and the comparators reset after it. The outputs do not follow that reset:
each holds its decision until the next sampling edge, and clears just after it. The
internal DONE1, DONE2 and range lines still return to zero.

Output timing
~~~~~~~~~~~~~

Referenced to the falling CLK edge at the pin, the outputs change no earlier than the
clear and settle no later than the last decision:

=======================================  ==========  ================================
Edge after the sampling edge             Time        Where
=======================================  ==========  ================================
Earliest change (the clear)              0.211 ns    ff, 1.71 V, 85 C
Latest decision, 12.5 mV from threshold  4.863 ns    ss, 1.71 V, -40 C
Capture edge at 80 MS/s                  6.250 ns
Next clear at 80 MS/s                    12.71 ns    ff, 1.71 V, 85 C
=======================================  ==========  ================================

A flop on the rising CLK edge therefore sees at least 1.39 ns of setup and 6.46 ns of
hold at the pin at 80 MS/s, less its clock tree's latency and its own setup. The
figures come from the window that the delay bench prints (its runs at ss and ff,
1.71 V, 80 MS/s, in ``.ci/run`` on a clean clone of 6ed5bf8 for the latest decision and
of 538035e for the clears, where the bench reads the pins with a kit flop's pins as
their load), and flow/vouta_logic.sdc uses 0.15 ns, which leaves room for the faster
clear at 1.89 V, and 5.0 ns.

The encoder counts the ones of each thermometer. A single bubble in the first-stage
thermometer therefore moves the code by at most one range (4 LSB). The convert, delay
and ramp benches read C1 to C7 and F1 to F3 at each rising CLK edge, 0.3 ns before and
after it, load each pin with the D pin of a kit flop (sky130_fd_sc_hd__dfxtp_1), count a
pin that moves inside that window as a wrong code, and count the ones in Python by the
same rule. The power bench clocks the pins into kit flops. The model and logic benches
read the code from ``vouta_logic``'s register and encoder.

Sampling skew
~~~~~~~~~~~~~

The second stage takes its sample when its top-plate switches open on TOP, and the
first stage when its input switches open on SMPI, a little later. A fast input
therefore reaches the two stages at slightly different values. The measured skews and
the largest sample difference for a -1 dBFS sine at 9.6 MHz (43 mV/ns at its steepest)
are:

======  ===============  ===============  ======================
Corner  SMP after TOP    SMPI after TOP   Largest difference
======  ===============  ===============  ======================
tt      33.8 ps          54.8 ps          2.36 mV
ss      44.4 ps          73.2 ps          3.15 mV
ff      27.1 ps          44.5 ps          1.91 mV
======  ===============  ===============  ======================

The difference acts only when the input lies within a few millivolts of a first-stage
threshold. The second stage then decides at the neighbouring range, and the code can
be off by one LSB. The figures come from ``make kickback`` (``signoff sim
benches/datasheet.toml kickback --corner tt,ss,ff`` on 23f2bf7), with the sampling
edges probed at the 50 % crossings inside the macro.

An unresolved comparator
~~~~~~~~~~~~~~~~~~~~~~~~

Every output is cleared just after the sampling edge, before any comparator decides,
so an output that has not been set by the rising CLK edge reads low and never repeats
the previous sample. A first-stage comparator that has not decided by that edge
leaves both of its internal outputs low. No range gate then turns on, because range r
needs C(r) high and CB(r+1) high. DONE1 and PHI2 do not fire in that cycle, the
second-stage outputs stay cleared, and the code is 4 x (first-stage outputs high), up
to four LSB (one range) below the right code. In calibration such a comparator reads
low. The reset after the edge clears the comparator, so the next conversion is not
affected. The logic bench checks this case: a level on comparator 4's calibrated trip
point, after a sample that set every output, gives code 12.

This needs an input within a fraction of a microvolt of a threshold. At ss, 1.71 V,
-40 C the delay rises by 0.5 to 0.56 ns a decade of overdrive between 125 and 12.5 uV
and reaches 5.37 to 5.45 ns at 12.5 uV, every code right (see the figure under Performance).
Extrapolated, the decision reaches the capture edge at 80 MS/s (6.25 ns) at 0.2 to
0.4 uV of overdrive, well inside the input-referred noise. For an input spread evenly over full scale,
windows of +/-0.4 uV about the seven first-stage thresholds cover about 3.5 parts in a
million of the range, and each such conversion costs at most one range.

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

While cal is high every comparator runs its conversion sequence with its references
in place of the input: the first-stage holds sample their own reference lines, and the
second-stage bottom plates, which are that stage's reference lines, sample their
range-4 taps, through switches like the input ones, on the same edges. Each
trim also has a half-step unit that acts only while cal is high, so calibration reads
every code half a step higher than conversion does. The counter therefore stops where
the threshold in conversion lies within half a step either way of zero, not between
zero and one step above it. Calibration runs at range 4. PHI2 follows the range
gate that joins the second stage's plates to their taps, so the plates settle for the
same time before the latch fires in calibration and in conversion, and the top-plate
pfets open before any first-stage switch. On offset_fine_top, the bench with the seven
first-stage slices in place, the second stage's thresholds at ranges 0 and 7 follow
range 4's within 0.33 mV on average over its twelve comparators at tt, ss and ff. The
comparator whose input carries the first-stage input switches reads 0.88 mV lower at
range 7 than at range 4 on average at ff, and within 0.75 mV at the other corners
(``signoff sim`` on 618f2cb; design notes, "Reference lines on the plates" and
"Calibration among the first-stage slices").

Performance
-----------

The table gives the worst figure of every row of the specification at each corner,
over the mismatch samples that the row names (4 samples, fixed seeds). The corners
are tt (1.80 V, 27 C), ss (1.71 V, -40 C, high-resistance passives) and ff (1.89 V,
85 C, low-resistance passives). The delay rows run at 1.71 V at both -40 and 85 C.
"Drawn slice" means that the first-stage slices are the extracted layout and every
other block is its schematic with estimated wire loads. A row that stands at one
corner shows n/a at the others.

The figures come from ``.ci/run`` on a clean clone of 36124ff, whose circuits the
release keeps. The logic rows stand in the tt column: their
figures are the flow's worst over its own slow and fast corners, or the RTL
simulation's. "No value" means that a run gave no finite figure, as delay_100m does
at ss, -40 C, where a conversion after a far jump gave a wrong code. Its other runs in
the same CI gave 4.388 ns at ss, 85 C, 4.101 ns at tt, -40 C and 3.594 ns at ff, -40 C.
The project row offset_fine_top, which the table leaves out, gave 1.625 mV at ff
(sample 3) in the same CI, against its 4.0 mV.

.. include:: datasheet_rows.rst

The power and power_stretch figures count the macro, the ladder, the bias and ten
output flops (the kit flops that the power bench clocks from C1 to C7 and F1 to F3),
and not the rest of ``vouta_logic``.

The offset rows use the sequencer's own search on single-comparator benches. Over 16
mismatch samples at ss and ff (``make offset_sweep`` on the tree committed as 73fc687,
before PHI2 followed the range gate), offset_coarse stays within 3.375 mV and
offset_fine within 1.875 mV at ranges 0, 4 and 7. The project row offset_fine_top runs
the second stage among the seven first-stage slices, calibrated with them, at ff; at tt
and ss (``make offset_fine_top`` on 618f2cb) it stays within 1.875 and 1.375 mV. In the
whole quantizer, calibrated by the sequencer through its pins, the second stage's
residual at ranges 0, 4 and 7 stays within 2.125 mV at ff over 4 samples (``make
fine_residual`` on the release's circuits; design notes, "Residual in the whole
quantizer"). The delay row's inputs lie 0.25 LSB from
thresholds 4, 16 and 28, each after a jump from the far end of full scale.

Linearity
~~~~~~~~~

.. figure:: ramp_tt.png

   Code histogram and DNL of the 128-sample ramp after calibration at tt (``make
   ramp_plot``, ``signoff sim signoff/vouta.toml ramp --corner tt`` on 4a4410a, before
   CAL moved one read later, a change that leaves every trim code as it was). Every code has 3 to 5
   hits, and the DNL lies within 0.25 LSB, the histogram's resolution.

Spectrum
~~~~~~~~

.. figure:: model_spectrum_ss.png

   Spectrum of the model's 4096-point record of a -1 dBFS sine at 9.59 MHz, with the
   parameters of ss, mismatch sample 1, after a calibration by the sequencer (``make
   spectrum_plot``, ``signoff sim signoff/vouta.toml model --corner ss --samples 2`` on
   93cb876). SNDR 30.86 dB against the ideal 30.86 dB of a 5-bit quantizer 1 dB below
   full scale.

Delay against overdrive
~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: overdrive_ss.png

   Sampling edge to DONE2 against the input's distance from first-stage thresholds 12
   and 16 at ss, 1.71 V, -40 C, with the trims at code 32 and a jump from the far end of
   full scale before each level (the threshold runs of benches/datasheet.toml on
   23f2bf7 and its overdrive runs on ca9ac68, which ``make overdrive`` chains). The capture edge at 80 MS/s is the
   line at 6.25 ns. Every code was right.

Memory of the previous sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project row memory gives, for each first-stage comparator, the largest deviation of
its held difference after a far jump (+/-775 mV) from the same level's steady state, for
the input pair and the reference pair apart, at 80 MS/s and 1.71 V (``.ci/run`` on a
clean clone of 618f2cb). The limit asked is 1.0 mV; it is met at tt and ff and missed
at ss.

==========  ==========================  ==========================
Corner      -40 C (input / reference)   85 C (input / reference)
==========  ==========================  ==========================
tt          0.589 / 0.267 mV            0.191 / 0.276 mV
ss          9.934 / 0.504 mV            2.193 / 0.385 mV
ff          0.221 / 0.219 mV            0.125 / 0.177 mV
==========  ==========================  ==========================

At ss the input pair sets it: the first stage tracks for only 6.25 ns, too short for
its input network there. The reference pair, 2.7 to 5.9 mV before the second stage's
plates became its reference lines, is within 0.51 mV everywhere. The design notes
describe both and the attempts.

Kickback
~~~~~~~~

Each conversion returns charge into the input source. With 500 ohm a side and a
constant input, the largest disturbance at VINP and VINN and the peak-to-peak charge
in one cycle are:

======  ============================  ============================
Corner  Largest step, VINP / VINN     Charge a cycle, VINP / VINN
======  ============================  ============================
tt      153.9 / 156.9 mV              73.7 / 64.7 fC
ss      96.5 / 100.3 mV               61.3 / 53.9 fC
ff      204.7 / 208.0 mV              87.8 / 78.2 fC
======  ============================  ============================

The largest step comes 0.7 to 0.8 ns after the sampling edge, after every first-stage
and top-plate switch is open, and settles within about 0.4 ns. It falls on the input
that sits near 1.2 V, and it comes when the second stage's input switches open and
PHI1 rises. The step when tracking starts is 22 to 60 mV. The mean current is up to
1.2 uA (15 fC a conversion). A loop filter that drives the input must settle these
steps before the next sampling edge. The figures come from ``make kickback`` on
23f2bf7, before the second stage's plates became its reference lines and started to
track on DONE2; that run was not repeated, so they do not show the second stage's
track, which now comes before the rising CLK.

Noise
~~~~~

The noise is an estimate. ngspice has no periodic noise analysis and its devices
are silent in a transient, so the figure is the sampled kT/C noise of the hold
capacitors from .noise of the tracking networks at the corner: 0.316 mV rms input
referred for a first-stage comparator (four capacitors) and 0.465 mV for a
second-stage comparator (two top plates) at ss, -40 C, from the model bench at ss on
d55c649. The comparators' own device noise is not included, because a StrongARM has
no small-signal operating point during its decision. The model draws its noise from
these figures.

Power by block
~~~~~~~~~~~~~~

At tt, 1.80 V, 80 MS/s with a full-scale sine, ``make power_blocks`` (``signoff sim
benches/datasheet.toml power power_blocks --corner tt`` on 23f2bf7) gave, with each
block on a supply of its own in a copy of the top netlist:

===========================  ==========  =========================================
Block                        Power       Note
===========================  ==========  =========================================
Ladder                       182.1 uW    101.2 uA from VREFP, counted at VDD
Bias (IBIAS)                 18.0 uW
Control                      302.1 uW    clock drivers, DONE logic, PHI2 delay
Seven first-stage slices     318.4 uW    44 to 47 uW each, 0.57 pJ a cycle
Range select                 31.1 uW
Three second-stage slices    304.6 uW    56.3 to 56.5 uA each
Output flops (bench)         23.9 uW
Sum                          1.180 mW    the whole circuit gives 1.180 mW
===========================  ==========  =========================================

The logic's own power is not included. The table predates the hold latches of
C1 to C7 and F1 to F3 (cells/output_hold.spice). They add about 17 uW: the power row
gave 1.19764 mW with them (``.ci/run`` on a clean clone of bb60c85) against 1.1806 mW
without them (``signoff sim signoff/vouta.toml power --corner tt`` on 4c77ab5 with
the power deck's present step limit). The calibration switches and half-step units add
another 5.5 uW: the power row gave 1.20317 mW in ``.ci/run`` on a clean clone of
6ed5bf8, which misses the 1.2 mW stretch row. The ladder now runs at 200 uA, which
the second stage's plates need to settle onto their taps (design notes, "Ladder at
200 uA"): the power row gave 1.36636 mW at tt (``signoff sim signoff/vouta.toml power
--corner tt`` on the tree committed as 73fc687); the ladder's share is about twice the 182 uW above.

Layout
------

One first-stage slice is drawn (layout/coarse_slice.py), 25.55 x 88.77 um with its
half-step unit, 2267.9 um2 as signoff extracts it. It is clean in DRC and LVS, and its
extracted netlist stands in every row above.

.. figure:: coarse_slice_layout.png

   The drawn first-stage slice.

The real-number model
---------------------

model/vouta_model.sv is a real-number model for your chip-level simulations. Drive
VINP and VINN as reals and connect it to ``vouta_logic`` as you would the macro. Each
comparator decides the sign of the sampled input less its threshold, its offset at
its trim code and a Gaussian noise draw, with a decision time of T0 + tau x
ln(1 V / abs(overdrive)). Its parameters are written by benches/model.py from block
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

The model is calibrated by the same sequencer RTL as the macro. In calibration it
reads each trim table at the code plus one half, as the half-step unit does. Its delay is
compared with the transistors on the delay deck's six near-threshold conversions
(model_delay above).

Logic implementation
--------------------

``vouta_logic`` (99 flip-flops) goes through the kit's stock OpenROAD flow on
sky130_fd_sc_hd with flow/flow.sh (``make flow``, about 4 minutes on one core). The
flow times the routed block with its extracted parasitics at the Liberty corners ss,
100 C, 1.60 V and ff, -40 C, 1.95 V with a 5 % derate. flow/vouta_logic.sdc gives the
comparator outputs the macro's window (see Output timing): they settle at most 5.0 ns
after CLK falls and change no earlier than 0.15 ns after the next falling edge, with
the clock tree's latency propagated. Each decision drives only the select of a
multiplexer (``vouta_select``, kept as a module of its own in synthesis) in front of
its comparator's counter registers.

The routed block has no routing or antenna violation and meets setup and hold at both
corners: setup +0.184 ns and hold +1.016 ns at the slow corner, setup +0.808 ns and
hold +0.276 ns at the fast one (the flow run of ``.ci/run`` on a clean clone of
bb60c85; 538035e gave the same setup and hold slack rows).

Open items
----------

These items are open in this release:

- One first-stage comparator of the 16-sample sweep (ss sample 2, comparator 2) is
  left 3.375 mV from its threshold, past the 3 mV that the project aims for, where its
  local step is 1.25 mV; the read that disagrees is not traced.
- On 23f2bf7 the uncalibrated first-stage thresholds at ss moved by about 15 mV
  between a conversion after a sample at +775 mV and one after a sample at -775 mV
  (thresholds 12 and 16, trims at code 32). The present circuit moves threshold 16 by
  more, by a measurement outside the project's benches; no run here gives the figure.
  Calibration does not remove this memory.
  The memory row measures it on the held differences instead: up to 9.9 mV at ss,
  against the 1.0 mV it asks (see "Memory of the previous sample").
- The stretch rows: delay_100m has no value at ss, -40 C.
- The model gives every near-threshold conversion the same first-stage decision time,
  while the transistors at the end positions decide about 0.4 ns later.
