Design notes
============

These notes keep each design failure met while building the quantizer, with its cause
and its fix, and the run-time figures that steer the benches.

Sampling clocks inverted
------------------------

The first whole-quantizer run gave 30 code errors in 34 levels at tt. The input
capacitors of every first-stage comparator held the references, not the input. The
control block had one inverter too many after each sampling NAND, so SMP was high while
CLK was low and SMPC, the calibration path, was on whenever CAL was low. Each phase is
now one NAND and one driver, with the complement taken from the driver.

REFON equal to SMPI
-------------------

The same run showed every fine comparator following the sign of the input whatever the
range. REFON was made from SMPI through two inverters, so the bottom plates reached the
references while they tracked the input and floated afterwards. REFON is now SMPI
through one inverter, so it rises one gate after the input switches open.

PHI2 too early
--------------

With the clocks mended, the fine decisions at tt came 0.3 ns after DONE1, before the
range gates and the bottom plates had settled, and fine comparators 2 and 3 gave wrong
bits 25 to 40 mV from their thresholds. The starved node of the PHI2 delay carries
32 fF instead of 18 fF. With 50 fF the fine bits were right but PHI2 came 2.7 ns after
DONE1 and DONE2 4.1 ns after the sampling edge at tt, too slow for the slow corner.

End thresholds moved by the sampling switches
---------------------------------------------

With every clock in place, convert at tt still gave codes 3 and 28 for the levels 25 mV
inside thresholds 4 and 28, and delay gave wrong codes 12.5 mV inside them. A debug deck
made from the delay bench (inputs at +587.5 mV and -587.5 mV, tt, 1.8 V) saved the held
gates of the end comparators. Their differential moved by 22.7 mV between the sampling
edge and the decision, against the input, while comparator 4 moved by less than 1 mV.
Three faults added up:

* REFON rose one gate after SMPI fell, while the input pfets were still on, so the fine
  bottom plates shorted VINP to their taps for about 0.1 ns.
* PHI1 rose with SMPB and before SMPIB, so the tail kicked gates whose switches still
  conducted, and the kicked charge split between the 500 ohm input and the ladder
  unequally.
* The first-stage switches (nfet w=2, pfet w=6 l=0.35) were five times wider than a
  65 fF hold needs. The pfets of ten slices kicked VINP by 130 mV and the taps by 70 mV
  as they opened, and each hold cap followed its own source for as long as its pfet
  lagged.

REFON now rises from SMPIB through a NOR with the early track request, and PHI1 rises
from a NAND of SMPB, SMPIB and SMPCB, so no gate is kicked before every switch is off.
These two moved the error to 19.7 mV. The switches are now nfet w=1 and pfet w=1.5
(l=0.35, the least for the lvt pfet), which hold 65 fF to 0.3 ns at tt, and the error
fell to 3.4 mV. DONE2 came 3.74 ns after the sampling edge at tt, 1.8 V, in the same deck.

Calibration moved the first-stage thresholds
--------------------------------------------

The first ramp runs (the ramp bench through signoff sim, before the first-stage bodies
moved) calibrated every comparator, and the fine thresholds came out right, but the
first-stage thresholds moved toward zero after calibration: threshold 28 sat at +543 to
+556 mV at tt, and at ff comparator 7 ran its counter to code 0 and set its error bit.
In offset_coarse runs of that time, at ss with two mismatch samples, the slices alone
calibrated to 2.1 mV or better, so the fault was sought in the whole quantizer. In
calibration the input capacitors sample the comparator's own taps, while the input
switches stay open with their bodies on VINP. With the ramp's first level on VINP (about
0.5 V) the open pfet of comparator 7 had its p+ drain at 1.2 V and its n-well at 0.5 V.
The same holds, the other way round, for the open calibration switches in normal
conversion and for the fine slices' input and reference switches. Such junctions leak
the held gates and the ladder taps, most at ff and 85 C, though the leakage itself was
not probed. The switch bodies of the first-stage slices now sit on the rails, and an
8-sample ramp at tt then calibrated every first- stage comparator to code 32.

The fine slices were changed the same way at first, but the ramp then ran out of its
45-minute limit at tt and ff. Four 8-sample ramps at tt located the cost: with every
body on the driving side and with only the first-stage bodies on the rails, the run
took about 7 minutes, and with the fine bodies on the rails it had not finished after
19 minutes. The fine slices keep their bodies on the driving side, so their open
switches still forward-bias when the input and the tap lie far apart. This stays open.
The first ramp runs were made while the switches were changing, partly on older slices.
With the first-stage bodies on the rails, the sign-off run meets the three ramp rows at
tt, ss and ff (3 to 5 hits a code, no reversal).

Run time
--------

The design review's R8 sets budgets of 45 minutes for the ramp, 6 minutes for an
offset run and 75 minutes for CI on 8 cores. Every figure here is wall time of one
ngspice thread, from the ``signoff run signoff/vouta.toml`` of the commit that added
this section, with up to eight runs sharing the machine.

=====================================================  ===========  ===============
Run                                                    Time         Budget
=====================================================  ===========  ===============
convert at ss, 35.6 cycles of the whole quantizer      341 s        (9.6 s a cycle)
16 cycles of the whole quantizer at ss, scaled         about 150 s
offset_coarse at ss, one sample                        145 s        6 min
offset_fine at ss, one sample                          299 s        6 min
ramp at tt, 33 calibration reads and 128 samples       1285 s       45 min
ramp at ss                                             1351 s       45 min
ramp at ff                                             1252 s       45 min
spec check of the whole sign-off run                   2356 s
=====================================================  ===========  ===============

No separate 16-cycle run was made; the figure above is the convert run scaled by its
cycles. The ramp fits its budget because calibration ends when every counter has
stopped, the trims reach the quantizer through d_cosim bridges and 2 kohm resistors,
and the deck saves only what the post script reads, with a largest step of 100 ps. The
ramp is the critical path of CI: the three ramps start about 22 minutes into the run
and end about 23 minutes later, after which the planted fault runs convert once more.
CI's own time is given in the closing note of the change that lands this.

With the drawn slice in every row, the fine bodies on the rails and the fine trim cut
to 12 devices a slice, ``.ci/run`` on a clean clone of acb53c1 took 64 min 55 s of
wall time and 305 CPU-minutes (``time`` of the run). The coarse_slice configuration
took about one minute of it. For about half an hour of that run, the three sweeps of
the next sections ran beside it on the same cores, so the wall times below are longer
than the runs alone would take. Each is the time from deck to last output of each run.

=============  ====  =================  ================
Bench          Runs  Sum of wall time   Longest run
=============  ====  =================  ================
ramp           3     121.9 min          41.9 min
offset_fine    12    87.4 min           8.4 min
offset_coarse  12    82.5 min           11.6 min
delay          12    85.3 min           9.2 min
convert        3     20.9 min           7.0 min
power          1     6.9 min            6.9 min
trim_coarse    3     2.7 min            0.9 min
trim_fine      3     1.6 min            0.6 min
=============  ====  =================  ================

ngspice reported 2409, 2500 and 2359 s of analysis time for the ramps at tt, ss and ff,
against the 45-minute limit of the bench, while they shared the cores. The planted
fault took 549 s more.

``.ci/run`` on a clean clone of 45346a6 (the decoupled first-stage taps and the
corrected coarse search), with a copy of the shared folder and an empty HOME, took
40 min 20 s of wall time and 255 CPU-minutes, with nothing else running. It ended in
SIGNOFF PASS for the slice and SIGNOFF OPEN for the quantizer, whose open rows were
only those not built. Wall time of each run, from deck to last output:

=============  ====  =================  ================
Bench          Runs  Sum of wall time   Longest run
=============  ====  =================  ================
ramp           3     75.4 min           26.4 min
offset_coarse  12    56.0 min           5.3 min
delay          12    54.5 min           4.9 min
offset_fine    12    34.4 min           3.2 min
convert        3     19.8 min           6.8 min
power          1     4.2 min            4.2 min
trim_coarse    3     2.5 min            0.8 min
trim_fine      3     1.6 min            0.6 min
=============  ====  =================  ================

ngspice reported 1455, 1582 and 1473 s of analysis time for the ramps, against the
45-minute limit of the bench. The planted fault took 366 s more. The 30-minute aim is
not reached: the ramps alone take about 26 minutes, and the offset and delay runs
fill the cores behind them.

Fine input switches on the first-stage holds
--------------------------------------------

Uncalibrated thresholds 4 and 28 lay more than 12.5 mV inward at ff, 1.71 V, 85 C, so
the delay bench gave codes 3 and 28 there. A debug deck of the whole quantizer with
trims at 32 (outside the repository) bisects thresholds 4, 28 and 16 in one transient
of three conversions, one a threshold, to 0.75 mV, and saves the held gates of
comparators 1 and 7. With the fine input switches on SMPI it gave +13.1 mV at
threshold 4 and -11.6 mV at threshold 28 (both inward), and the held differential of
comparator 1, (GIP - GIN) - (GRP - GRN), moved by 6.7 mV between tracking and the
moment its switches were off. The three fine input switches opened with the
first-stage input switches, so their charge reached VINP while the first-stage holds
still followed it, and their gates loaded SMPI and SMPIB but not SMP or SMPC.

The fine input switches now have their own clock, SMPF and SMPFB, made from OFFN (low
once SMPB, SMPIB and SMPCB are all high) and held low in CAL. REFON waits for SMPFB, so
no fine bottom plate reaches its reference while its input switch conducts. SMPI,
SMP and SMPC now carry the same gates, driver and wire. With the slice of that
commit, the same deck gave +5.6 mV and -4.1 mV, and the held differential moved by
3.0 mV.

What is left is the kick of the seven first-stage input switches on the shared VINP,
whose 500 ohm source and seven switches see about twice the disturbance of a ladder
tap with two. It moves the end thresholds inward at ff and hot, and a single-slice
bench cannot see it. Faster sampling edges leave less of it in the holds: with the
slice of the next section, doubling the six sampling drivers (wn=6, wp=12) moved
threshold 4 at ff, 1.71 V, 85 C from +7.1 mV to +4.9 mV and threshold 28 from -5.6 mV
to -2.6 mV, and the held differential of comparator 1 from 3.6 mV to 2.3 mV. With
those drivers the deck gives:

==========================  ============  =============  ======
Corner                      Threshold 4   Threshold 28   Threshold 16
==========================  ============  =============  ======

tt, 1.8 V, 27 C             +2.6          -1.9           +0.4
ss, 1.71 V, -40 C           +1.1          +0.4           -2.6
ff, 1.71 V, 85 C            +4.9          -2.6           not run
==========================  ============  =============  =============

Each figure is the error from the ideal threshold in mV, positive upward, with a
resolution of 0.75 mV. Threshold 4 at ff and 85 C meets 5 mV by the resolution of the
search alone. The delay bench at ff, 1.71 V then gives every code right, 3.46 ns at
-40 C and 3.22 ns at 85 C (schematic).

First-stage trim gain spread
----------------------------

The trim span at ss was 40.6 mV against the row's 40 mV, while the step at ff was
already 2.15 mV against the 2.2 mV that the residual budget allows. The input pair is
now w=8 l=0.225 (same gate area, nearer moderate inversion), the tails carry 100 uA
instead of 120 uA, and the trim devices are l=0.16. trim_coarse then gives 55.6, 45.6
and 63.9 mV at tt, ss and ff, with a largest step of 2.17 mV at ff. The attempts and
the figures of each position are in doc/attempts/trim_coarse.rst.

Top-plate clock skew
--------------------

TOP came from CK1 through one inverter, two gates ahead of the sampling clocks, and led
SMP by about 140 ps at ss, -40 C. It now comes from its own copy of the sampling NAND,
so it leads only by the lighter load of its line. The 50 % points at the slices, from
the first conversion of the threshold deck, are:

=================  ==================  ==================
Edge pair          ss, 1.71 V, -40 C   ff, 1.71 V, 85 C
=================  ==================  ==================
SMP after TOP      33 ps               21 ps
SMPI after TOP     61 ps               40 ps
=================  ==================  ==================

TOPB now has a path of its own, one gate shorter than TOP's, and leads SMPIB by 173 ps
at ff, 1.89 V, 85 C (section "Calibration among the first-stage slices").

SMPI falls about 20 ps after SMP although both lines carry the same gates, driver and
wire. The gate charge of the seven input switches depends on the input level (all of
them sit at the same two voltages, while the reference switches spread over the taps),
so the difference changes with the input. TOP therefore leads SMPI by more than 30 ps
at both corners (61 ps at ss, -40 C), and the datasheet must give that figure. Note
that the top-plate switches at VB open early in the TOP and TOPB edges, ahead of their
50 % points.

First-stage residual offset
---------------------------

offset_coarse left 4.875 mV at ff, sample 4. Calibration reads each slice through its
CAL switches (SMPC) and conversion through its input switches (SMPI), and SMPI then
also carried the gates of the three fine input switches, so the input edge was slower
than the calibration edge and the held inputs differed between the two modes by more
than the trim step. With the fine switches on SMPF, equal sampling lines and the
doubled drivers, ``signoff sim signoff/vouta.toml offset_coarse --corner CORNER`` gives
on the schematic:

======  ====================  =====================
Corner  Residual, 4 samples   Raw offset, 4 samples
======  ====================  =====================
tt      1.375 to 4.125 mV     10.1 to 26.1 mV
ss      2.375 to 2.875 mV     8.1 to 25.1 mV
ff      1.875 to 2.875 mV     12.1 to 28.1 mV
======  ====================  =====================

The tt figure misses the 4 mV limit in sample 2, where comparator 1 (raw +9.4 mV)
stopped at code 29 and left +4.125 mV, two tt steps. The same sample leaves 2.875 mV
at ss and ff. The cause has not been probed. A run of that sample with the sampling
drivers of the previous commit (wn=3, wp=6) would show whether the faster edges set
calibration and conversion apart at tt.

The bench no longer holds the seven output flops (168 MOSFETs), because its search
logic reads the comparator outputs directly. Their D and CLK pins stay as capacitors.
The whole-quantizer check of calibration against conversion, where the seven input
switches kick the shared VINP, has not been run. It needs the ramp bench or a deck
that calibrates the whole quantizer first.

Drawn first-stage slice
-----------------------

One coarse_slice is drawn by layout/coarse_slice.py, a klayout.db script that places
plain shapes on the kit's GDS layers, because the kit's KLayout PCells cannot be loaded
here. You build it with ``make layout`` (build/gds/coarse_slice.gds, never committed)
and sign it off with ``signoff run signoff/coarse_slice.toml``. Every device size sits
in the table at the top of the script, with its number of fingers, so a resize is an
edit of that table. The script refuses a finger count whose drawn width is off by more
than 0.5 %. ``make layout-plot`` renews doc/coarse_slice_layout.png.

Floorplan
~~~~~~~~~

The slice is 25.55 um wide and 87.6 um tall, with the substrate ring on its outline.
The rows are listed from the bottom. Each row has its S/D tracks on one side and its
gate tracks on the other, in met2. Vertical wires between rows are in met3, at fixed
places listed in the script, and the hold capacitors use met3 and met4. XA and XB rise
on met4 instead and touch met3 only at their via stacks, and their met2 tracks narrow
to 0.14 um between vias.

==================  ================================================================
Row                 Devices
==================  ================================================================
tail                XMT1 and XMT2 (4 fingers each) with XMS1 and XMS2 next to the axis
pair                XMIP, XMRP, XMIN, XMRN, 4 fingers each, in one diffusion
latch_n             XMLA, XMLB, XMOPN, XMONN, and the VALID stack at the right end
latch_p             XMKA, XMKB, reset devices, XMOPP, XMONP, XMVP1 and XMVP2 on the axis
trim_bank           XMTA0 to XMTA5 left of the axis, XMTB0 to XMTB5 right of it
driver_n, driver_p  TE drivers on the left, TD drivers on the right, bit by bit
hold_input          switches of XCIP (left) and XCIN (right), capacitors above
hold_reference      switches of XCRN (left) and XCRP (right), capacitors above
==================  ================================================================

Matching
~~~~~~~~

Every row but the VALID stack and the hold rows is a mirror image about the vertical
axis, with XA, LA, OUTP and the TE nets on the left and their partners on the right.
The input row holds 16 fingers of 2 um (l=0.225) and a dummy at each end. Its contacts read
S1 XA S2 XB S1 XB S2 XA S1 XB S2 XA S1 XA S2 XB S1, so that every device has its
centroid on the axis and the XA contacts are the mirror images of the XB contacts.
The trim banks are mirror images bit by bit, and each TE driver faces its TD driver.
The four 5 um x 5 um capacitors form a 2 x 2 array with the input capacitors in the
lower row, and XCIP and XCRP (as XCIN and XCRN) lie on a diagonal. Each has its four
switches below it, drawn alike and in the same orientation. Mirror partners share a
track height where their tracks allow, and all four hold spines run up to the top
capacitor row, so that the input and reference gates carry the same length of met3.

The extraction (parasitics "c") gives these figures, from
``signoff run signoff/coarse_slice.toml -j 2`` on the commit that set the 0.52 um trim
unit. The per-net values are sums of the extracted capacitors on each net in
build/extracted/coarse_slice.spice. The first column is the drawing of the earlier
routing with the present device sizes.

=============================  ==================  ==================
Figure                         Earlier routing     Present routing
=============================  ==================  ==================
coarse_slice.area_um2          2216.8              2237.3
coarse_slice.wiring_fF         260.27              257.74
XA, XB wiring                  12.45, 13.24 fF     11.74, 11.85 fF
LA, LB wiring                  9.06, 9.15 fF       8.60, 8.65 fF
GIP, GRP, GIN, GRN wiring      20.0, 20.6, 21.3,   19.9, 20.4, 21.0,
                               20.7 fF             20.5 fF
=============================  ==================  ==================

The XA and XB load was cut in three steps: the met3 spines became met4 spines, every
met1 stub narrows to 0.14 um between its contact and its via, and the XA and XB met2
tracks narrow between vias. The XA stubs of the input row run on down to the XB lane,
because the XB lane lies one pitch further from the devices and XB carried 0.8 fF more
than XA. What remains is mostly the input row itself (tracks between the S1 and S2
tracks, 1.5 fF to each tail node), the trim bank gate track and the latch tracks next
to LA and LB.

Trim span on the drawn slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim unit is 0.52 um wide (bit i is 2^i x 0.52 um less (2^i - 1) x 0.035 um), which
is wider than the schematic alone would need, to make up for the drawn XA and XB load.
The figures below are the bench trim_coarse on the extracted slice
(``signoff run signoff/coarse_slice.toml -j 2``) and on the schematic
(``signoff sim signoff/vouta.toml trim_coarse --corner tt,ss,ff -j 2``), both on the
same commit.

======  ===============  ===============  ==============  ==============  ===============
Corner  Span, drawn      Span, schematic  Step, drawn     Step, schem.    Offset, drawn
======  ===============  ===============  ==============  ==============  ===============
tt      49.4 mV          62.1 mV          1.77 mV         2.15 mV         2.9 mV
ss      41.4 mV          51.4 mV          3.50 mV         2.00 mV         2.6 mV
ff      55.9 mV          70.4 mV          1.93 mV         2.38 mV         2.9 mV
======  ===============  ===============  ==============  ==============  ===============

The drawn slice meets the row (40 mV) at every corner, but not the 46 mV at ss that
was aimed for. A wider unit cannot give it, because the ss decision slows down.

Decision at ss limits the trim array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, -40 C and 1.71 V, positions 1 and 7 (one pair at 0.6 V, the other at 1.2 V) leave
OUTP - OUTN short of full swing when the bench reads it 1.8 ns after PHI1. With the
0.42 um unit and 64 mV overdrive the output reached 1.6 V. With a 0.61 um unit it
reached only 0.8 V, and 0.5 V at 23 mV, so the bisection read a slow decision and the
carries at positions 1 and 7 reversed (3 reversals, step_max 5.75 mV). The 0.52 um unit
is the widest that kept every code monotonic at ss, and its carries at position 7 are
still 3.5 mV. The extra trim capacitance loads XA and XB during integration, so the
array cannot grow further until the latch or the pair decides faster at ss with the
pair at 0.6 V. The run was a copy of the ss deck of
``signoff sim signoff/coarse_slice.toml trim_coarse --corner ss,ff`` that echoed
OUTP - OUTN after every transient.

The span at ss is set by position 4, whose range (-41.4 to +44.4 mV) is narrower than
at positions 1 and 7, and the whole characteristic sits about 1.5 mV positive at every
corner and position. Each attempt is in doc/attempts/trim_coarse.rst.

The schematic row offset_coarse misses at ff with the narrowed pair, whatever the trim
unit. ``signoff sim signoff/vouta.toml offset_coarse --corner ff -j 2`` gave a residual
of 5.875 mV at sample 4 (limit 4 mV) with the 0.52 um unit and the same 5.875 mV with
the 0.42 um unit of the earlier sizes, and 1.875 to 3.625 mV at ss with the 0.52 um unit.
Its cause has not been looked into.

DRC and LVS fixes
~~~~~~~~~~~~~~~~~

* The two capacitors of a row share one met3 bottom plate. Separate VSS plates must
  stand 1.2 um apart (capm.2b in the KLayout deck), and Magic wants 1.34 um between a
  capm and unrelated met3 (capm.11), so no met3 wire runs within 1.4 um of a capm.
* The end dummies of the input row first had their gates on VSS. netgen then kept them
  as a thirteenth nfet_01v8_lvt, because only a device with every terminal on one net
  is dropped. Their gates now tie to the outer S1 contact in li, so the dummies carry
  no current and need no gate track beside the hold gate tracks.
* Contacts whose centres fell between grid points were written 5 nm narrow (licon.1,
  mcon.1). The script now snaps each contact centre to the 5 nm grid.
* The first trim bank drew bit 5 in eight fingers, reached the substrate ring and
  shorted VDD to VSS through the diffusion. Its fingers are now about 3.9 um wide.
* With l=0.225 the input gates put their contact centres between grid points, and
  the contacts were written 5 nm narrow (licon.1, li.1, via.4a). The script rounds
  every gate contact centre down to the grid.

The planted fault tests/faults/trim_bits_swapped.patch wires the capacitors of bits 4
and 5 to each other's drivers, and the lvs check reports the swapped widths.
=======
Fine references joined before the range was selected
----------------------------------------------------

REFON used to close as soon as tracking ended, while no range was selected, so the fine
bottom plates joined reference lines that still held the previous range, up to 0.75 V
away. The preamplifiers saturated, and the fixed 2.3 ns PHI2 delay paid for that swing
in every conversion (4.84 ns at ss, 1.71 V, -40 C). REFON now closes on DONE1, which
rises once in every conversion and every calibration cycle, and opens on the early
track request as before. The range gates switch about two gates ahead of DONE1, so the
lines are already moving to their new taps when the plates join them. In calibration
REFON stays closed, because CAL forces range 4 and the lines never move. The bottom
plates float between the opening of the input switches and DONE1, which is harmless
because the top plates are open by then.

The lines are parked on range 4 until comparator 4 resolves (PARK is the NOR of C4 and
CB4, applied to the range-4 switch gates only), so that a new range is never more than
0.4 V away on either line. Between the release of the park and the new selection the
lines float at the range-4 levels. A short overlap of the park and another range can
occur when comparator 4 resolves late, and it only loads the ladder after the
first-stage sample.

A debug deck made from the delay bench (ss, 1.71 V, -40 C, inner nodes saved) showed
how far the plates still were from their taps when PHI2 rose.

=====================================================  ===============  =============
Circuit                                                DONE1 to PHI2    Worst delay
=====================================================  ===============  =============
REFON on DONE1, PHI2 delay unchanged, no park          2.07 ns          4.71 ns
park, fine switches on the rails, reference pfet w=10  1.27 ns          4.16 ns
reference pfet w=5                                     1.27 ns          4.18 ns
=====================================================  ===============  =============

With the first two circuits the lines settled with a time constant of 0.5 to 0.6 ns,
and the plates were still 10 mV (differential) from their taps at PHI2. The range
switches then had 5 to 6 kohm at the middle taps, and the lines carried 48 fF of
switch junctions alone. A reference pfet of w=10 put another 32 fF of channel and
junction on each line through the plates, more than its lower resistance returned.
With the pfet at w=5 the plates were within 2 mV of their final level at PHI2, so the
starving capacitor was cut from 4 x 4 um to 2.6 x 2.6 um. The PHI2 delay tracks the
bias as before.

Reference line load
-------------------

Each reference line carries eight range switches, the wire and one fine slice. A tap
passes a single level, so the range switches are now an nfet alone below 0.8 V, a pfet
alone above 1.0 V, and a transmission gate only at ranges 3 and 4 (the REFN lines use
the mirror image). The widths grow toward the middle taps, where both devices are
weakest. The capacitance of REFP1 was measured by an AC current at 100 MHz with no
range selected, at ss, 1.71 V, -40 C.

=====================================================  ==============  ==============
Circuit                                                REFON open      REFON closed
=====================================================  ==============  ==============
range switches n w=3 and p w=3 everywhere, old fine    48 fF           67 fF
specialized range switches, reference pfet w=10        30 fF           81 fF
specialized range switches, reference pfet w=5         28 fF           65 fF
=====================================================  ==============  ==============

The line meets the 40 fF of the plan alone, but not with the plates joined, where the
series path through the sampling capacitor (about 37 fF with its bottom-plate
junctions and the reference gate's own channel) comes on top. The selected range
switch adds part of its channel when it conducts.

Fine switch bodies on the rails
-------------------------------

The fine input and reference switches had their bodies on the driving side, so an
open switch forward-biased its junction by up to 0.8 V whenever the input and the
reference lay apart. Every body is now on a rail. Body effect at the middle of the
range leaves the nfet almost off, so the pfet carries 0.95 V. The deck
benches/ron_fine.sp (``ngspice -b benches/ron_fine.sp``) gives, at ss, 1.71 V, -40 C:

==========================================  ========  ========  ========
Switch                                      0.5 V     0.95 V    1.3 V
==========================================  ========  ========  ========
n w=2, p w=5, bodies on the driving side    543       1876      1232
n w=2, p w=5, bodies on the rails           605       3693      1320
n w=2, p w=10, bodies on the rails          605       1846      637
==========================================  ========  ========  ========

The input gates use the last row. The reference gates keep p w=5 (3.7 kohm at 0.95 V),
because their resistance matters less than the capacitance they put on the line (see
above).

The wider input pfet returns twice the charge into VINP when it opens, while the
first-stage switches still conduct. The delay bench at ss, 1.71 V, 85 C then gave codes
28 and 3 for the inputs 12.5 mV inside thresholds 28 and 4. Two scratch runs of the same
deck gave every code right: with the input pfet at w=5 (worst delay 3.47 ns), and with
w=10 on a fine input clock that opens four gates after SMPI (3.41 ns). The fine input
switches must therefore open after every first-stage switch, as the plan has it.

Range switches of unequal strength
----------------------------------

The first offset_fine run with the circuits above (``signoff sim signoff/vouta.toml
offset_fine --corner ss``) gave a residual of 4.375 mV (sample 4). Every counter stopped
inside its range and none set its error bit. The residual at range 4, where the
comparators are calibrated, averaged +1.5 mV over the twelve comparators, and range 7
read 2 to 2.5 mV below range 4 in every sample. In calibration REFON stays closed and
the input switches stay open, but in conversion both switch every cycle, and their
charge reaches the two lines of a slice alike. The REFP and REFN switches of a range
had Ron up to 1.7 times apart (T17 through a pfet of w=10 against T15 through a gate of
n w=3 and p w=6, and T29 against T3), so the common kick settled at different rates and
left a difference at PHI2. The switches were resized so that the two of every pair
are within 10 % of each other.

Fine trim written as multiplied units
-------------------------------------

Each fine slice carried 126 trim devices (63 units of two w=1, l=12.5 devices in
series), a quarter of the quantizer's MOSFETs. Bit i is now one series pair with m and
mult set to 2^i, 12 devices a slice. The units stay long, so their current keeps
tracking the NBIAS diode and the preamplifier gm over corners, and the mismatch draw of
the kit model is divided by the square root of mult, as for 2^i separate units. Note
that the kit's own m= is honoured, unlike an m= on a subcircuit of this project. The
drawn array is unchanged. One offset_fine sample at ss took 185 to 220 s of wall time
instead of about 300 s.

Delay after these changes
-------------------------

The delay bench now puts a conversion at the far end of full scale (+/-775 mV) before
each of its six near-threshold conversions, so every measured conversion moves the
lines the longest way. It checks all twelve codes and takes the delay from the six near
ones. The figures below come from the bench deck run with ``ngspice -b`` at 1.71 V and
80 MS/s on this branch (the scratch variant with the late fine input clock is marked).

==========================================  ==========  ==================================
Corner                                      Worst       Codes
==========================================  ==========  ==================================
ss, -40 C                                   4.028 ns    all right
ss, 85 C                                    3.555 ns    28 and 3 for +/-587.5 mV
ss, 85 C, fine input clock four gates late  3.455 ns    all right
ff, -40 C                                   2.646 ns    28 and 3 for +/-587.5 mV
ff, 85 C                                    2.433 ns    28 and 3 for +/-587.5 mV
ff, 85 C, high-resistance passives          2.670 ns    28 and 3 for +/-587.5 mV
tt, -40 C                                   3.254 ns    28 and 3 for +/-587.5 mV
tt, 85 C                                    2.892 ns    28 and 3 for +/-587.5 mV
==========================================  ==========  ==================================

Every wrong code is a first-stage decision at an end threshold. The fine bits are right
in every run, so the fine references and PHI2 are in time at every corner. The end
thresholds moved inward because the wider fine input pfets opened together with the
first-stage switches. On this branch alone, a late fine input clock was tried only at
ss, 85 C, where it gave every code right.

With the fine input clock of its own (SMPF) and the drawn slice merged in, the delay
bench (``signoff sim signoff/vouta.toml delay --corner ss`` and ``--corner ff``) gives
every code right at 80 MS/s at both corners:

==========  ==========  ==========
Corner      -40 C       85 C
==========  ==========  ==========
ss, 1.71 V  4.563 ns    4.067 ns
ff, 1.71 V  3.346 ns    3.071 ns
==========  ==========  ==========

The worst, 4.56 ns at ss, -40 C, meets the 5.0 ns limit with 9 % margin, short of the
4.0 ns aimed for. Even the far conversions take 4.16 to 4.20 ns there, so the fixed
path (clock to PHI1, the first-stage decision on the drawn slice with its 12 fF on XA
and XB, the PHI2 delay and DONE2) sets it, not the reference swing. At 100 MS/s and
ss, -40 C, comparator 4 decided wrong for both inputs 12.5 mV from threshold 16 after a
far jump, so delay_100m (a stretch row) prints no figure there. The likely cause, not
probed, is the 5 ns tracking half period, which leaves the first-stage holds short of
the new input after a 775 mV step.

Run time with the fine bodies on the rails
------------------------------------------

Earlier, an 8-sample ramp with the fine bodies on the rails ran about three times
slower. The delay deck was run at tt for 170 ns with the ramp's step limit of 100 ps,
once with the present fine slice and once with its bodies moved back to the driving
side. It took 2328 accepted and 277 rejected points with the bodies on the rails, and
2316 and 271 with them on the driving side. Every 12.5 ns cycle took 167 to 173 points
in both runs. The slowdown is therefore not in the present circuit. The ramp itself has
not been run again, and its run time is the check. In offset_fine at ss, about one step
in five is rejected (6191 rejected against 25895 accepted in sample 1), which is where
to look if the ramp is slow again.

PHI2 too early for the fine lines
---------------------------------

The first sign-off run of the merged design (``.ci/run`` on a clean clone of the commit
that first simulated the drawn slice in every row) failed convert at ff with one code
error: the level of code 7 (-425 mV, 25 mV above threshold 7) read 6, so fine
comparator 3 at range 1 decided wrong with trims at 32. The same run gave offset_fine
residuals of up to 7.625 mV at tt. Both point at the reference lines, which had not
reached their taps when PHI2 fired after the starving capacitor was cut to 2.6 x 2.6 um.
In calibration REFON stays closed and the lines never move, so the trim cannot take out
what is left of the step in conversion.

The 2.6 um figures are the clean-clone run. The two larger capacitors were run by
``signoff sim`` on copies of the tree:

==================  =============  ==================  ===================================
Starving capacitor  convert at ff  delay at ss, -40 C  offset_fine residual, 4 samples
==================  =============  ==================  ===================================
2.6 x 2.6 um        1 error        4.563 ns            7.625 (tt), 5.625 (ss), 6.375 (ff)
2.9 x 2.9 um        0 errors       4.767 ns            4.375 (ff; tt and ss not run)
3.3 x 3.3 um        0 errors       5.065 ns            3.625 (tt), 4.125 (ss), 4.625 (ff)
==================  =============  ==================  ===================================

The 3.3 um capacitor meets convert and almost meets offset_fine, but it takes the delay
over 5.0 ns at ss, -40 C. The 2.9 um capacitor is in the circuit now. The delay path
outside the PHI2 delay (the far conversions take 4.2 ns at ss, -40 C) has to shrink
before the PHI2 delay can grow to what offset_fine needs.

First-stage taps kicked at sampling
-----------------------------------

On the drawn slice, offset_coarse left 4.375 mV at ss in samples 1 and 4 (the
clean-clone run of acb53c1, with the search that the next section corrects). The
residuals had a pattern by position that no mismatch sample changed: positions 5 and 6 stopped +2.4 to +4.4 mV high and positions 2 and 3
-1.4 to -1.9 mV low, while positions 1, 4 and 7 stayed within 2.4 mV
(``signoff sim signoff/vouta.toml offset_coarse --corner ss`` on the same first-stage
circuit). A pattern that follows the tap levels and flips sign between mirrored
positions points at the taps, not at the comparators.

The cause is the turn-off charge of the first-stage switches on their taps. T4 to T28
feed only the first-stage reference and calibration switches, and they were bare, with
the ladder's 0.9 to 1.9 kohm behind them. In a conversion the reference capacitor
samples a tap that its own switch and the mirrored slice's switch kick as they open,
while the input capacitor samples VINP. In calibration both capacitors of a pair sample
the same kicked tap at the same instant, so the kick is common to the pair and the
trim never sees it. The kick is mostly the pfet's charge at a tap above mid-scale and
the nfet's below, so it has opposite signs at T24 and T8, adds at positions 2 and 6,
and cancels at position 4, where T16 was already decoupled.

Four kinds of run narrowed it down, each at ss and sample 1 unless named:

* The bench's input source impedance, 50 ohm and 1.5 kohm in place of 500 ohm
  (``signoff sim ... offset_coarse --corner ss`` on copies of the deck, samples 1 and
  2), moved no residual by more than 0.75 mV, so the input side is not the cause.
* SMP and SMPC, measured in the calibration cycles, fall within 1 ps of each other, so
  the two switches on a tap open together.
* Ideal capacitors of 0.5, 1 and 2 pF on T4 to T28 cut the worst residual from 3.4 mV
  to 2.9, 2.1 and 0.9 mV. The same 2 pF behind 1 kohm, which would keep the capacitor
  away from the fine taps, gave 1.1 mV.

The runs of the second and third points were copies of the sign-off's ss deck run by
ngspice directly, without the sign-off's ngspice settings (``ngbehavior=hsa``), and
every run of this list used the search that the next section corrects, so only the
direction of each result counts, not its figure.

The ladder now has a MIM capacitor of about 2 pF (w=32 l=32) on each first-stage tap.
The fine taps stay bare: the fine offset bench, which has no first-stage slices, also
improved, probably because the decoupled neighbours lower the impedance that the fine
lines see; that has not been probed.
``signoff sim signoff/vouta.toml offset_coarse offset_fine --corner CORNER`` on 91cb8e9
gave the figures below. The offset_coarse figures are those of the corrected search of
the next section (the first search gave 0.875 to 2.625 mV on the same circuit, which
was its lag, not the comparators):

======  ==================  ==================  ==================
Corner  offset_coarse       offset_fine         Raw, coarse / fine
======  ==================  ==================  ==================
tt      2.375 to 2.875 mV   2.625 to 3.375 mV   27.6 / 19.4 mV
ss      2.125 to 3.625 mV   1.625 to 2.875 mV   29.6 / 19.4 mV
ff      2.375 to 3.125 mV   2.875 to 3.625 mV   25.6 / 23.6 mV
======  ==================  ==================  ==================

Both rows meet 4 mV at every corner over the four samples of the row, but neither
reaches the 3.2 mV aim at every corner. The kit's capacitors draw from the same random
sequence as the transistors (the MIM model carries its own mismatch term), so sample n
of this circuit is not the same draw as sample n before it. With the corrected search,
the circuit before the capacitors gives up to 6.375 mV at ss, so the capacitors halve
the pattern by position but do not remove it: comparators 5 to 7 still stop 1.5 to
3.6 mV high at ss. What is left may be the kick that the taps still take, or the
difference between the input and reference sources that the first of the runs above
found small; it has not been probed. The six capacitors take about 6100 um2 of MIM,
which the ladder, once drawn, could place above its resistors and the range switches.

Coarse offset search read a lagging copy of the taps
----------------------------------------------------

The coarse offset bench centred each comparator's input on a copy of its two taps
through a 50 ns filter, so that the kick of the reference switches would not reach the
input. The taps move by about 1 mV when the slices change between calibration and
conversion, and the filtered copy then lagged them by up to 4.5 mV for four cycles,
while the nine-step bisection ran. A debug run (tt, sample 1, on 91cb8e9, with every
decision and the input at each sampling edge printed) showed comparator 1 flipping at
+2.3 mV against its taps while the search reported +0.125 mV. Over the 16-sample sweep
of 91cb8e9, 157 of 224 raw searches and 129 of 224 residual searches ended on five or
more equal decisions, against about 14 for a comparator whose threshold stays put. The
search was reading the copy's drift, and the figures it gave were too small and
clustered on codes 255 and 256. Every offset_coarse figure before this section came
from that bench.

The bench now centres the input on the ideal division of the ladder ends at each tap
(a behavioural source on VREFP and VREFN), and releases the search logic at 80 ns
instead of 20 ns, so that the decoupled taps have settled before the first raw search.
A threshold is thus measured against the tap that an unloaded ladder would give, which
also counts the ladder's own loading and mismatch at that tap. The fine bench copies its
reference lines directly and is unchanged. With the corrected bench, 7 of 252 raw
searches ended on five or more equal decisions (about 15 expected), over the 16-sample
sweep and the tt run below. Residual searches end on code 255 in 35 of 252 runs,
against 1 and 14 at its neighbours. A calibrated comparator sits within about one trim
step (two to three search codes) of its threshold, so residual codes crowd about 256;
why they crowd at 255 rather than 256 has not been explained. It is not the taps: a
copy of this bench that wrote the taps out (ss and ff, samples 1 and 2, on cc68fa3)
shows the differential tap error of every comparator at the first residual
conversion within 0.08 mV of its value nine conversions later. The same run gives the
differential tap error against the ideal division as up to 0.4 mV at positions 1, 3, 5
and 7 (ff, sample 1), which the figures count as offset, and the same residuals as the
sweep.

The corrected bench on the circuit before the tap capacitors (4fb63fe,
``signoff sim signoff/vouta.toml offset_coarse --corner ss``) gives 3.625 to 6.375 mV,
with comparator 6 at +6.4 mV and comparator 2 at -3.4 mV in sample 1: the pattern by
position of the previous section is real and larger than the old bench showed. On
91cb8e9 with the tap capacitors it gives 2.375 to 2.875 mV at tt; the ss and ff
figures are in "Sweeps outside CI". Comparators 5 to 7 still stop 1.5 to 3.6 mV high at
ss, so part of the pattern remains.

Delay on the drawn slice against its schematic
----------------------------------------------

``signoff sim signoff/vouta.toml delay --schematic --corner ss --at temp=-40`` on
91cb8e9 (the schematic slice, without its wire loads, in place of the extracted one)
gave 4.206 ns at 80 MS/s and 4.208 ns at 100 MS/s. The clean-clone run of 45346a6,
with the same circuit and the extracted slice, gave 4.774 ns at 80 MS/s and no value at
100 MS/s at ss, -40 C, where a code is wrong after a far jump. The drawn slice thus
adds about 0.57 ns, which takes the delay row from 16 % to 4.5 % of margin. Where the
time goes (the XA and XB wiring, the hold nodes, or the outputs) has not been probed.

Memory of the previous sample
-----------------------------

The overdrive runs found the first-stage thresholds about 15 mV apart after samples at
+775 and -775 mV (see "Datasheet runs"), and the review of the built specification
traced it to first-stage tracking that does not settle and to ladder taps that keep the
previous range. The delay deck now measures it: after its twelve delay conversions it
runs, for two of its near levels, a far jump from the level's own side and then the
level twice, so that each has a conversion after a far jump of each sign and one after
itself. Until the commit that adds "Calibration against conversion" below it ran all six
near levels this way, 18 cycles in place of 6; the two kept are the middle level
(+12.5 mV), which sets the input pair's memory, and an end level (-612.5 mV), which sets
the reference pair's, and every conversion measures all seven comparators. benches/delay.py takes each first-stage comparator's held differences, GIP - GIN
and GRP - GRN, where PHI1 rises through a tenth of VDD (every sampling switch is off and
the tail has not yet kicked), and prints the largest deviation of a far-jump conversion
from the steady one, for the input pair and the reference pair apart (memory_input_mv,
memory_reference_mv and memory_mv, their larger). The project row memory asks 1.0 mV or
less at every corner at 80 MS/s, at both temperature ends. The cycles run at 80 MS/s
only, so that CI's 100 MS/s runs keep their length; ``make memory_100m`` runs them at
100 MS/s.

The deck's levels also moved in time. They used to step at the rising CLK, together
with the start of tracking; they now arrive 1.5 ns after the sampling edge before them,
once the first stage has sampled and before it decides, as a continuous input would
have moved by then. An early track from DONE1 can only help if the input has moved
before it, which the old timing never let happen. On the circuit of main this moved
the delay row at ss, -40 C from 4.777 ns (``.ci/run`` on a clean clone of 538035e) to
4.796 ns (the same on ce6d010), and model_delay at ss from 4.975 to 5.375 %, since the
model bench runs the same deck's first 13 cycles. tests/test_memory.py checks that the
deck's hand-written sources give the levels that benches/delay.py checks.

Unless named otherwise, every figure in this section is the delay deck at ss, 1.71 V,
-40 C and 80 MS/s (``signoff sim signoff/vouta.toml delay --corner ss --at temp=-40 --at
vdd=1.71 --at fs=8e7``) on an uncommitted copy of the tree with one attempt's change,
numbered as in doc/attempts/memory.rst; the debug figures come from copies of such a
run's deck with more nodes written out, run by ngspice directly.

Timing of a conversion
~~~~~~~~~~~~~~~~~~~~~~

The timing table of the plan, brought up to date for each step. Times are from the
sampling edge, at ss, 1.71 V, -40 C, 80 MS/s: for attempt 6 from the debug copies of
its delay run (30 conversions), for attempt 10 from a debug copy of its delay deck cut
to seven conversions, with the delay row's range from its full run. The circuit of main
is attempt 6 without the early track: its input switches close at the rising CLK, and
its lines park on range 4 from the first-stage reset.

==================================================  ================  ================
Event                                               Attempt 6         Attempt 10
==================================================  ================  ================
PHI1 rises (every sampling switch off)              0.88 ns           0.88 ns
DONE1 (all seven first-stage decisions)             2.40 to 3.05 ns   2.42 to 2.92 ns
First-stage input switches close (early track)      DONE1 + 0.32 ns   DONE1 + 0.32 ns
REFON closes, range selected                        DONE1 + 0.26 ns   DONE1 + 0.26 ns
PHI2                                                DONE1 + 1.45 ns   DONE1 + 1.46 ns
DONE2 (delay row, near levels)                      4.34 to 4.87 ns   4.35 to 4.88 ns
REFON opens                                         rising CLK +      DONE2 + 0.27 ns
                                                    0.4 ns
Lines leave their range                             DONE2 + 0.07 ns,  DONE2 + 0.44 ns
                                                    to range 4        (EN falls)
Lines shorted in pairs                              no                DONE2 + 0.67 ns
Fine top-plate switches close                       rising CLK        DONE2 + 0.83 ns
Fine input switches close                           rising CLK +      DONE2 + 0.95 ns
                                                    0.8 ns
Rising CLK, reference and CAL switches close        6.23 ns           6.23 ns
First-stage input track before the next edge        9.1 to 9.8 ns     9.3 to 9.8 ns
==================================================  ================  ================

The delay row's margin is the gap between DONE2 and 5.0 ns; the project's aim is 4.5 ns
on the extracted slice, which neither column reaches: the end thresholds (codes 3, 4, 27
and 28) take 4.75 to 4.88 ns, the middle ones 4.35 ns.

Input pair
~~~~~~~~~~

The first-stage input switches used to track from the rising CLK, 6.25 ns at 80 MS/s.
Measured on the held nodes, a 1.55 V step left the sampled input of every comparator
10.7 mV off (attempt 0 of doc/attempts/memory.rst), and 10.9 mV on attempt 7's circuit
with that clock restored (attempt 8). The tracking network (500 ohm source, the VINP
wire, ten slices on 0.81 pF, each switch into its 50 fF) thus settles with an effective
time constant near 1.3 ns at ss, -40 C (ln(1550 / 10.7) = 5.0 time constants in about
6.3 ns), so 6.25 ns cannot reach 0.5 mV. In attempts 6, 7 and 9 to 12 the input switches close
again 0.32 ns after DONE1, once every first-stage comparator has decided, which gives 9.3 to 9.8 ns
of track: the input pair's memory fell to 2.0 mV, and to 1.35 to 1.37 mV once the fine
bottom plates stopped kicking VINP late in the track (below). The reference and CAL
switches keep the rising CLK: with them on DONE1 too (attempt 2), offset_coarse missed
4 mV in all twelve runs of its CI (4.6 to 7.1 mV), so calibration and conversion then
differed.

The rest needs a faster network: 0.5 mV of a 1.55 V step in 9.3 ns needs a time
constant of 1.16 ns or less, and at 100 MS/s, with about 7 ns of track, 0.9 ns. That
means wider first-stage input switches and a redrawn slice, with the kick on the shared
VINP that R26 warns of; it is not done here.

Fine bottom plates on VINP
~~~~~~~~~~~~~~~~~~~~~~~~~~

A debug copy of the attempt-6 run wrote VINP, VINN, REFON, SMPF and the bottom plates of
fine slice 1 around each rising CLK. REFON opened 0.3 to 0.5 ns after CLK rose and SMPF
closed 0.8 ns after it, and in between the floating bottom plates moved by up to 0.3 V
as TOP reset the top plates. When SMPF closed they dropped onto VINP and VINN, which
jumped by +77 and -127 mV when a sample at +775 mV was followed by one at -612.5 mV,
5.5 ns before the next sampling edge. The first-stage holds, tracking VINP since DONE1, carried a few millivolts of that
kick to the edge. From attempt 7 on, the fine slices go back to tracking at DONE2
(REFON opens, then TOP and the fine input switches close), so the same kick comes about
7 ns before the edge.

Reference pair: the lines and the ladder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same debug run wrote the first-stage taps. Against each tap pair's median, the
difference T8 - T24 at each sampling edge followed the previous sample almost alone: a
least-squares fit over 28 of the conversions gives 0.42 - 2.40 mV x (previous input / 775
mV), with 0.43 mV of scatter, and T4 - T28 and T12 - T20 follow in the ratio 0.7 : 1 :
0.8. Through the cycle the difference moved in three steps that depend on the range:
when the lines joined their range after DONE1, when they parked on range 4 after DONE2,
and at the rising CLK. In the first two the lines drew the charge of their own swing
from the ladder; in the attempt-6 variant REFON stayed closed until the rising CLK, so
the park at DONE2 dragged the three fine bottom plates of each side along with the
lines, and the charge on the middle taps (tens of fC by estimate, not measured) had
7.5 ns to spread over taps decoupled by 2 pF each. That left 5.3 mV of reference memory.

Three changes remove most of it:

* REFON opens at DONE2, before the lines leave their range, so the lines move alone
  (attempt 7: 2.8 mV).
* The lines no longer park on range 4. From DONE2 until comparator 4 resolves in the
  next conversion, each REFPj is shorted to its REFNj. The two sit at mirrored levels,
  so they meet near VCM with no charge from the ladder, and the next range is still at
  most four ranges away (attempt 9: 1.25 mV).
* The short is taken from EN, so it closes only once the range switches are off and
  opens before any range switch closes, and DONE2 reaches range select six inverters
  late, after REFON has opened (attempt 10: 0.55 mV). In attempt 9 the short and the
  range switches' opening came from the same delayed DONE2, the short one gate sooner,
  so it could join two taps for a moment.

What remains of the reference pair, 0.22 to 0.55 mV, is the charge that the lines draw
from their new range after DONE1, about 10 ns before the next edge, and the hold
capacitors' own part: comparator 4, whose reference pair is VCM on both sides, shows
0.53 mV, since the decision kicks its hold capacitors and they track again only from
the rising CLK.

What landed
~~~~~~~~~~~

The memory row and its deck landed; the circuit did not. Attempt 10 met the row at tt
and ff and at ss, 85 C (0.22 to 0.46 mV) and missed it at ss, -40 C with 1.37 mV, but
it and attempts 9, 11 and 12 each left offset_fine above 4 mV at one or two of the
twelve mismatch runs, 4.125 to 4.625 mV (13.375 mV in attempt 9, whose sample drew a
raw offset past the trim's reach). The circuit of main gives 1.625 to 3.625 mV with its
own draws. Every circuit, main included, carries the second stage's systematic
difference between calibration and conversion (R23, +1.2 to +2.7 mV at range 4 on
average), and any change of control or range select draws new fine-slice samples, so
these changes cannot land until that systematic is lowered. doc/attempts/memory.rst
gives every run, and doc/attempts/memory_attempt10.patch keeps attempt 10 for that
step. Attempt 7's control, which attempts 9 to 12 share, gave offset_coarse 1.125 to
3.375 mV at tt, ss and ff with its own draws; attempt 6's gave 2.125 to 4.625 mV.

The memory row on the circuit of main is in signoff/pending with the figures of
``.ci/run`` on a clean clone of ce6d010: 10.714 mV at ss, -40 C (input pair; reference
pair 5.637 mV), 5.857 mV at ss, 85 C, 4.018 and 4.418 mV at tt and 2.742 and 3.039 mV at
ff (-40 and 85 C), with the reference pair setting it everywhere but at ss, -40 C. That
run took 48 min 59.6 s and 321.6 CPU-minutes, rows 2463 s and faults 456 s: the delay
runs at 80 MS/s, 31 cycles in place of 13, took 320 to 376 s of analysis each, about 22
CPU-minutes more in all, which takes CI past its 45 minutes and 300 CPU-minutes
(doc/attempts/ci_time.rst; signoff/pending, ci_time).

Calibration against conversion
------------------------------

The search steps each counter up from code 0 and keeps the first code that reads low,
so where a calibration read agrees with conversion the residual lies between zero and
one step above the threshold. Two changes make the reads agree and then centre the
window. Unless named otherwise, every figure in this section is ``signoff sim`` on the
working tree that was committed as 46caed9, with the command given beside it.

What calibration runs
~~~~~~~~~~~~~~~~~~~~~

Each fine bottom plate has a calibration switch from its own reference line, an nfet
of w=2 and a pfet of w=10 like its input switch, clocked by SMPFC and SMPFCB. These
come from the fine input clock's OFFN through a NAND with CAL, so the calibration
switches open on the same edge, with the same driver and load, as the input switches
do in conversion. REFON now opens on the early track request from a NAND of its own
and closes on DONE1 in both modes. In calibration the plates therefore track the
range-4 lines, float once SMPFC opens, take that switch's charge and join the lines at
DONE1 + 0.26 ns, which is the conversion sequence with the line in place of the input.
The input, reference and CAL phases keep their gates, and their NAND outputs now carry
equal loads, since the track request that used to hang on the input phase's NAND has
a NAND of its own.

The first stage already ran the conversion sequence in calibration.

Half-step unit
~~~~~~~~~~~~~~

Each trim has one more unit that acts only while CAL is high, on the side that a
rising code moves:

- the first-stage slice has a bit-0 trim capacitor (nfet_01v8 w=0.52 l=0.16) on XA whose
  plate is CAL inverted, with its mirror on XB held depleted at VDD, and an inverter
  like bit 0's driver;
- the second-stage slice has a current unit of four l=12.5 devices in series, half a
  unit's current by length, steered to KP while CAL is high and to KN otherwise.

Calibration thus reads every code half a step higher. The counter stops half a step
early, and conversion sees the stop code's threshold within half a step either way of
the input. A shift present in both modes would be absorbed by the search, which is why
the unit is off in conversion. The real-number model reads its trim tables at the code
plus one half in calibration, and the logic bench expects each counter to stop at the
first code whose calibration read, half a step up, flips. The drawn first-stage slice
carries the unit (layout/coarse_slice.py, 25.55 x 88.77 um, 2267.9 um2 by signoff's
extraction). ``signoff run signoff/coarse_slice.toml`` on 46caed9 ended in SIGNOFF PASS:
DRC clean, LVS match, the planted layout fault caught, and trim_coarse 49.375, 41.375
and 55.875 mV at tt, ss and ff on the extracted slice.

The residuals now straddle zero:

=================================================  ==========================  ===================
Run (four samples)                                 Signed residual             Mean of the runs
=================================================  ==========================  ===================
offset_coarse at tt (schematic slice)              -2.625 to +1.125 mV         -0.59 to +0.05 mV
offset_coarse at tt (drawn slice, samples 1, 2)    -0.875 to +0.375 mV         -0.05 to +0.02 mV
offset_coarse at ss (drawn slice)                  -2.875 to +3.625 mV         -0.27 to +0.23 mV
offset_coarse at ff (drawn slice)                  -1.375 to +2.625 mV         -0.34 to +0.80 mV
offset_fine at range 4, ss                         -0.375 to +1.125 mV
offset_fine at range 4, ff                         -1.375 to +0.875 mV
=================================================  ==========================  ===================

The range-4 residual of the second stage averaged +1.15 mV at ss and +2.22 mV at ff in
``make offset_sweep`` on a clean clone of 25fe3ea; it is now within about one search
code of zero on average. The first-stage runs are ``signoff sim signoff/vouta.toml
offset_coarse --corner tt --schematic``, ``--corner tt --samples 2`` and ``--corner
ss,ff``; the second-stage runs are ``signoff sim signoff/vouta.toml offset_fine --corner
ss,ff``. Both offset benches print every
comparator's signed residual and the signed extremes and mean of the run
(residual_min_mv, residual_max_mv, residual_mean_mv), and the trim that each
comparator was calibrated to. The post script used to print the code of the last
residual search in its place, because one variable held both.

Range lines in the second-stage offset bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset_fine bench held its range lines static through each range's trials, so the
lines never left their range. They now rise and clear with the coarse VALIDs, as the
first-stage outputs do: the lines park on range 4 while the first stage resets and
move to the range under search after each decision, at the moment DONE1 follows. Each
input follows the ladder taps of the range under search, picked by the search logic's
static range code, because the lines themselves now sit on range 4 at the sampling
edge. The other row benches are unchanged.

That sequence costs the row at every corner, on the old circuit as much as on the new
(doc/attempts/offset_fine.rst, "Moving range lines"): the worst residual over the four
samples is 18.4, 9.6 and 26.6 mV at tt, ss and ff on the circuit of 25fe3ea, and 17.1,
9.6 and 25.9 mV on 46caed9, against 3.625 mV with static lines. The range-4
residuals stay centred. At range 0 every comparator reads +3 to +26 mV high and at
range 7 -2 to -13 mV low, which the range-4 calibration cannot see.

A fine threshold at range 0 or 7 is set by a first-stage comparator that decides last,
since the input then lies 50 to 150 mV from threshold 4 or 28 and further from every
other one. The lines therefore leave the park when DONE1 follows, in the quantizer as in
the bench, and the error is the quantizer's own. The ramp does not show it, because a
code there is four samples of 12.5 mV and its rows allow two to six.

Plate probe
~~~~~~~~~~~

benches/plate_probe.sp runs the control block, range select,
the ladder and the three fine slices at trim code 32 for 18 cycles with the lines
returning to zero as above: conversion at range 4, four calibration cycles, then four
cycles each at ranges 0, 4 and 7, with each input on its own taps. The slices' latches
are held idle, so nothing kicks the top plates, and the control block's PHI2 marks the
decision. benches/plate_probe.py reads, in the last cycle of each group, the lines'
difference, the bottom plates' difference and the top plates' difference (GP - GN, referred to
the input by the plates' measured ratio of 0.84) at PHI2, each against its value
0.2 ns before the next rising CLK, with the latch idle. ``make plate_probe`` on 46caed9
gave:

=================================  ===============  ===============  ===============
Worst top-plate error at PHI2      tt               ss               ff
=================================  ===============  ===============  ===============
calibration, range 4               0.10 mV          0.17 mV          0.34 mV
range 0                            14.9 mV          8.3 mV           21.3 mV
range 4                            0.12 mV          0.10 mV          0.56 mV
range 7                            10.1 mV          5.5 mV           14.2 mV
=================================  ===============  ===============  ===============

The line difference makes up nearly all of it: at range 0, slot 3 at tt, the line is
14.2 mV off and the top plates 14.9 mV. The plates' own charge, which a static bench
saw as the pattern by range, is a small part. A copy of the probe deck with the taps
saved (T1, T3, T4, T28, T29 and T31, slot 3, range 0 at ff, run by ``signoff sim`` from
a scratch copy) gave the mechanism. At PHI2 REFN3 is 12.3 mV low, of which its own tap
T29 is 7.8 mV and the decoupled tap T28 9.4 mV: the three REFN lines draw their 0.4 V
swing from the taps T29 to T31, the 2 pF on T28 gives most of that charge, dips by
14.5 mV and recovers with a time constant near 1.1 ns. The other 4.5 mV comes from the
bottom plate, which floats about 0.3 V above its level at 1.225 V from the input pfet's
turn-off charge and empties that charge into the line when REFON closes, 0.8 ns before
PHI2. REFP3 shows the same on the low side (+7.4 mV, T4 +8.5 mV). In calibration the
lines stay on range 4, so none of this is calibrated out.

The experiments in doc/attempts/offset_fine.rst changed one thing each and ran this
probe. Larger tap capacitors (8 or 16 pF) or a resistor between each capacitor and
its ladder node halve the error, but leave 7.5 to 11.7 mV at ff. Wider range switches
draw more charge from the same capacitors and lose at ss. Dummy gates on the plates and
narrower plate switches made it worse. None of them is in the circuit. Closing the
pattern needs the reference network changed: lines whose swing does not come from the
first-stage tap capacitors, and plates that do not float onto their lines with their
switch charge. offset_fine is in signoff/pending with these figures, and R23 stays open.
The model bench takes its second-stage offsets at ranges 0 and 7 from searches with
static references, so the real-number model does not carry this error either.

Trim carries
~~~~~~~~~~~~

Both trim benches now search both sides of every carry (codes 0, 7, 8, 15, 16, 23,
24, 31, 32, 39, 40, 47, 48, 55, 56 and 63), and step_max_mv takes the largest carry
and the largest mean step inside each run of seven codes. The step at each carry, in
mV, from the runs' logs:

================================  =====================================  ==============
Run, position or threshold        Carries 7/8 to 55/56                   Largest step
================================  =====================================  ==============
trim_coarse tt, 1 / 4 / 7         1.25 to 1.75                           1.75
trim_coarse ss, 4                 1.0 to 1.5                             1.5
trim_coarse ss, 1                 2.75, 0, 0, 1.25, 2.75, 2.5, 2.5        2.75
trim_coarse ss, 7                 1.25, 1.5, 3.75, 3.5, 1.25, 1.5, 1.5    3.75
trim_coarse ff, 1 / 4 / 7         1.25 to 1.75                           1.93 (mean)
ss, 85 C, high RC (both trims)    1.5 to 1.75                            2.0
ff, -40 C, low RC (both trims)    1.0 to 2.0                             2.0
ff, 85 C, low RC (both trims)     1.5 to 2.25                            2.29 (mean)
ff, 85 C, high RC (both trims)    1.25 to 2.25                           2.25
ss, -40 C, low RC, trim_fine      1.25 to 1.5                            1.5
ss, -40 C, low RC, trim_coarse 4  1.0 to 1.25                            1.39 (mean)
ss, -40 C, low RC, trim_coarse 1  1.5, 0, 0, 0, 0.25, 0, 0               1.75 (mean)
ss, -40 C, low RC, trim_coarse 7  1.25, 1.5, 1.5, 3.5, 3.75, 3.75, 4.0   4.0
================================  =====================================  ==============

The tt, ss and ff rows of trim_coarse are ``signoff run signoff/coarse_slice.toml`` on
46caed9 (SIGNOFF PASS, span 49.375, 41.375 and 55.875 mV, the drawn slice); the
crossings are ``signoff sim benches/crossings.toml trim_coarse trim_fine --corner
ss_hot,ff_cold,ff_hot,ss_low_rc,ff_high_rc`` on the same tree (``make crossings``, first
command), with spans of 41.1 to 53.9 mV for the first stage and 43.6 to 64.4 mV for the
second. Every carry of the second stage at these crossings, and of position 4
everywhere, is between 1.0 and 2.25 mV; the second stage's tt, ss and ff runs are those
of CI.
At ss, -40 C the end positions 1 and 7 are not: position 1 shows no change at several
carries and position 7 steps of 3.5 to 4.0 mV, with 2 reversals at ss and 5 at ss with
low RC. Those are the end comparators whose decision is slowest at that corner (the
delay's end thresholds), and the bench reads their sign 1.8 ns after PHI1; whether a
slow decision or the units' weights cause it was not traced. No unit was resized.

Local step at the stop code
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep's decks (benches/offset_coarse_step.sp and benches/offset_fine_step.sp,
written by scripts/make_offset_decks.py with the offset top built with LOCAL_STEP=1)
search once more at range 4 with every trim one code below its calibrated code, and
print each comparator's step there as the residual less that offset. They draw the
same mismatch samples as the rows' decks: at tt, samples 1 and 2, both give the same
raw offsets and residuals (``signoff sim benches/offset_step.toml offset_coarse_step
offset_fine_step --corner tt --samples 2`` against ``signoff sim signoff/vouta.toml
offset_coarse --corner tt --samples 2`` and the offset_fine run above).

In that run the second stage's steps were 1.75 to 2.0 mV. The first stage's were 2.5,
3.75 and 2.75 mV at comparators 1 to 3 in both samples, at different codes, and 0.25
to 1.75 mV at comparators 4 to 7, while trim_coarse at tt steps by 1.25 to 1.75 mV at
every carry. At the same time 13 of the 14 first-stage residuals lie within 0.25 mV of
zero. A read that depends on the decisions before it would do both, since the residual
search follows the calibration's last reads and the search one code below follows the
residual search; the first-stage taps' capacitors, which keep each decision's kick for
nanoseconds, are one candidate. The reads were not traced one by one.

Reads after forced decisions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make offset_history`` builds the offset top with HISTORY=1 (its command ran with -j 4
on the tree of fb286fc for the figures below): after
calibration it searches each comparator's threshold at range 4 twice, with every trial
one cycle after a decision forced high (+32 mV), then forced low (-32 mV), and prints
both. On the rows' four samples at tt, ss and ff the two differ by at most 0.5 mV (two
search codes) in both stages, so a read does not depend on the one decision before it.

The second stage's thresholds from these searches agree with the plain residual
searches of the same samples within 0.25 mV. The first stage's do not: with the same
calibrated codes, plain less forced differs by -1.5 to +2.0 mV at tt (0.83 mV on
average), -1.5 to +1.1 mV at ss and -1.75 to +1.0 mV at ff (the plain searches of
``signoff sim ... offset_coarse --corner tt --samples 2`` and of the sweep). A
first-stage read therefore depends on more than the decision before it: a plain
bisection reads the same side for up to eight cycles in a row, near one level, while
the forced searches alternate between +/-32 mV and the trial. That is also why the
plain residual searches at tt end within 0.25 mV of zero and the search one code below
finds steps up to twice trim_coarse's. Which node keeps those cycles (the first-stage
tap capacitors, which hold each decision's kick for nanoseconds, or the input network)
was not traced.

The sweep
~~~~~~~~~

``make offset_sweep`` on 46caed9 (64 runs, 67 minutes of wall time with other runs
beside it) ran both step decks over 16 mismatch samples at ss and ff. Samples 1 to 4
are the rows' own draws. A residual more than half its local step and one search code
from zero is a read where calibration and conversion disagree.

====================  ======================  ==============  ================  ================
Stage, corner         Signed residual         Mean            Over 3 / 4 mV     Local steps
====================  ======================  ==============  ================  ================
first, ss             -3.375 to +3.875 mV     -0.13 mV        3 / 0 of 16       0 to 3.0 mV
first, ff             -2.125 to +2.625 mV     +0.17 mV        0 / 0 of 16       0.25 to 3.75 mV
second, ss, range 4   -6.125 to +1.625 mV     -0.09 mV        3 / 1 of 16       1.25 to 1.75 mV
second, ss, range 0   +0.625 to +9.875 mV     +5.28 mV        16 of 16
second, ss, range 7   -8.375 to -0.625 mV     -4.42 mV        16 of 16
second, ff, range 4   -1.875 to +1.125 mV     -0.62 mV        0 / 0 of 15       1.5 to 2.25 mV
second, ff, range 0   +7.625 to +25.875 mV    +17.03 mV       15 of 15
second, ff, range 7   -16.375 to -5.875 mV    -10.80 mV       15 of 15
====================  ======================  ==============  ================  ================

The first stage's runs are all within 4 mV; at ss samples 4, 9 and 13 reach +3.625,
+3.875 and -3.375 mV (comparators 7, 7 and 2), each two to three times its local step
from zero, and 46 of the 112 first-stage residuals at ss (21 at ff) lie outside half a
step. The centring moved the mean but not these disagreements. The second stage at
range 4 is centred, with three exceptions at ss: sample 8's comparator 2 (raw +38.9 mV)
ran out of trim at code 0 with its error bit set and left -3.875 mV (the sweep's post
printed a step of 0 for it, since no code lies below 0; the post now reports none
there, and the table leaves it out), sample 9's
comparator 2 (raw +28.1 mV, code 8) left -3.875 mV, and sample 14's
comparator 3 stopped at code 32 and left -6.1 mV at range 4 and about 6 mV below the
others at ranges 0 and 7, the signature that ss sample 16 showed at code 16 on 25fe3ea.
Both stop codes are the carries of the two largest bits. At ff sample 8 gave no
figure: its comparator 2's raw search at range 0 ran past the +64 mV of the search. The
ranges 0 and 7 carry the line error of the probe above, so every second-stage run
misses 4 mV.

Timing of a conversion with the calibration switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The changes were put in the timing table before they were built. None of them moves an
edge of the conversion sequence: SMPFC and SMPFCB stay low in conversion, and REFON
keeps its conversion edges. They add load:

====================================================  =======================================
Line of the table                                     Change
====================================================  =======================================
First-stage decision (XA, XB)                         half-step unit and its dummy, about
                                                      0.3 fF each when depleted by
                                                      estimate, against some 40 fF on
                                                      each node
REFON closes, range selected (DONE1 + 0.26 ns)        unchanged
Fine lines settle to PHI2                             8 to 10 fF more on each reference line
                                                      from the calibration switches' pfet
                                                      junction (probe attempt 5: 13.6
                                                      against 14.9 mV at tt, range 0)
PHI2 (DONE1 + 1.45 ns)                                unchanged
====================================================  =======================================

The delay row went from 4.796 ns (``.ci/run`` on a clean clone of ce6d010) to 4.824 ns
at ss, 1.71 V, -40 C on the drawn slice (``signoff sim signoff/vouta.toml delay
--corner ss --at temp=-40,85 --at vdd=1.71 --at fs=8e7``), which keeps 0.176 ns to
5.0 ns, more than the 0.1 ns of margin that the project holds, and misses the 4.5 ns
aimed for. The end thresholds still set it (codes 3 and 28 at 4.77 to 4.82 ns, codes
15 and 16 at 4.34 and 4.62 ns). The same runs gave the memory row 11.197 mV at -40 C
(input pair; reference pair 6.796 mV) and 6.916 mV at 85 C (reference pair), against
10.714 and 5.857 mV on ce6d010 with all six levels. The reference pair grew by about
1.1 mV, probably from the calibration switches' load on the lines; the two causes (that
load and the fewer levels) were not run apart.

``.ci/run`` on a clean clone of 6ed5bf8 repeated every row's figure above: offset_coarse
3.625 mV (ss, sample 4), offset_fine 25.875 mV (ff, sample 3, range 0), delay 4.824 ns,
memory 11.197 mV, trim_coarse and trim_fine 41.375 mV at ss, no code error in convert,
3 to 5 hits and no reversal in every ramp, SNDR 30.859 dB and model_delay 10.313 % at
worst. The second stage's smaller trim span (41.375 against 41.875 mV) is probably the half-step
unit's current, which sits on KN in conversion. Power rose to 1.20317 mW, past the
1.2 mW stretch row, and CI took 50 min 24.9 s and 351.3 CPU-minutes
(doc/attempts/ci_time.rst).

Reference lines on the plates
-----------------------------

The plate probe above put the second stage's range error in the reference lines, which
left their park on range 4 after each decision and drew up to 0.4 V of charge from the
ladder, and in the floating plates, which took their switch charge onto the lines at
REFON. This is an architecture change, reviewed in doc/design_review.rst (R37 to R40),
and it replaces the REFON sequence of the sections above. Unless named otherwise, every
figure in this section is ``signoff sim`` on an uncommitted working tree of 8fcf453 with
the change as far as it had then been built, in the order of the subsections.

The change
~~~~~~~~~~

- The fine bottom plates are the reference lines. cells/fine_slice.spice has no REFON
  switch: each capacitor's bottom plate is its REFP or REFN port, the input switches
  connect it to the input, and the calibration switches to its range-4 tap (new ports
  CALP and CALN, T(16 + j) and T(16 - j) for slot j).
- No range is selected while the first stage resets (cells/range_select.spice), so each
  plate and its line track the input together, float at the sampling edge with the
  input switch's charge, and join the taps of their range when that range's gate closes.
  A line therefore moves only from its sampled input to its own tap. The park on range
  4 is gone.
- In calibration, range 4 is selected once comparator 4 has decided, so its gate closes
  and returns to zero as a conversion's does; the calibration switches track the
  range-4 taps and open on SMPFC's edge.
- The REFP and REFN gates of ranges 3 and 4 are alike (nfet w=3 and pfet w=7 on both
  lines), where REFP used a pfet alone at range 4 and REFN at range 3. Their channels
  take charge from the middle taps when they close, and unequal gates took unequal
  charge, which the ladder's 2 kohm there recovers slowly.
- Every range gate opens once the second stage has decided (DONE2), and the fine input
  and calibration switches close again seven gate stages later, with TOP, where they
  used to close with the first-stage switches at the rising CLK. Where DONE2 never rises
  they still close then.
- The control block loses REFON and REFONB and their gates. PHI2 still follows DONE1
  by the starved delay.
- The trim cascodes are w=8, l=1 in place of w=2, l=0.15 (below).
- The ladder's segments are 125 ohm (200 uA, the most that the plan allows for
  settling) in place of 250 ohm (below).

Measured
~~~~~~~~

The probe now reads the plates themselves: benches/plate_probe.py takes each slot's
plate difference and top-plate difference at PHI2 against their values 0.2 ns before
the next rising CLK, and refers the top plates to the input by the ratio of their steps
from the floating plates (0.3 ns after SMPF or SMPFC opens) to the settled instant, in
the cycle whose plates step furthest. ``signoff sim benches/datasheet.toml plate_probe
--corner tt,ss,ff --schematic`` gave the worst top-plate error at PHI2:

=================================  ===============  ===============  ===============
Worst top-plate error at PHI2      tt               ss               ff
=================================  ===============  ===============  ===============
calibration, range 4               0.02 mV          0.03 mV          0.06 mV
range 0                            0.32 mV          0.17 mV          0.26 mV
range 4                            0.08 mV          0.04 mV          0.13 mV
range 7                            0.32 mV          0.17 mV          0.26 mV
=================================  ===============  ===============  ===============

against 14.9, 8.3 and 21.3 mV at range 0 on 8fcf453. Before the ladder went to 200 uA
the same probe gave 0.35, 0.24 and 0.34 mV at worst. With the inputs on their taps, the
settled top-plate difference was within 0.06 mV of zero at every range at tt (on the
circuit before the release on DONE2 and the ladder change). The probe holds the fine
latches idle, so DONE2 never rises there and the plates track from the rising CLK.

Timing with the plates as lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The timing table's lines that the change moves, written before the delay was run:

====================================================  =======================================
Line of the table                                     Change
====================================================  =======================================
Fine input switches open (SMPF)                       unchanged; the plates float from here
REFON closes, range selected (DONE1 + 0.26 ns)        gone: each plate joins its taps when
                                                      its range's gate closes, on the two
                                                      first-stage decisions that select it,
                                                      at or before DONE1
Fine plates settle to PHI2                            from the sampled input and switch
                                                      charge (about 0.1 to 0.3 V) through
                                                      one gate, in place of the lines' 0.4 V
                                                      swing from the park and then the
                                                      plates' step through REFON
PHI2 (DONE1 + 1.45 ns)                                unchanged
Preamplifier outputs                                  about 2 fF more on AP and AN from the
                                                      longer cascodes' drains
Range gates open                                      DONE2 + three gate stages, where
                                                      they opened at the first-stage reset
                                                      (rising CLK + about 0.3 ns)
TOP, SMPF and SMPFC close, plates track again         DONE2 + about ten gate stages, where
                                                      SMPF closed at rising CLK + 0.48 ns
                                                      (probe at tt), about as the first-
                                                      stage reset opened the gates
====================================================  =======================================

The second line from the bottom was the first built. With only the gates' return to zero
at the first-stage reset, the plates, now carrying their lines' junctions, started to
track at rising CLK + 0.5 ns, inside the first stage's track, and kicked VINP harder:
the delay row at ss, -40 C, 1.71 V gave code 15 for the +12.5 mV level after a -775 mV
jump, and the memory row rose from 11.197 to 17.224 mV (doc/attempts/offset_fine.rst,
"Plates as lines"). The release on DONE2 puts that kick where every first-stage switch
is open.

Preamplifier memory
~~~~~~~~~~~~~~~~~~~

With the plates as lines but the old trim cascodes, the row's bench still missed at tt:
every comparator read about 3.5 mV low at range 0 and 2.5 mV high at range 7 against
range 4, in all four samples, though the probe saw 0.46 mV at most. A debug copy of the
bench's sample-1 run, run by ngspice with the plates, top plates and preamplifier
outputs written out, found the top plates right at PHI2 at every range, and the
comparator flipping at a top-plate difference of -0.30 mV at range 4, +2.47 mV at range
0 and -2.15 mV at range 7. The probe with the preamplifier's nodes saved gave the cause:

- while the plates float, the input switch's charge lifts a plate at 1.225 V far more
  than one at 0.575 V, so at ranges 0 and 7 the top plates stand about 100 mV apart
  for 0.8 ns and the preamplifier's outputs about 0.4 V apart; at range 4 and in
  calibration both plates sit near 0.9 V and the excursion is 12 mV;
- with cascodes of w=2, l=0.15 the trim nodes KP and KN followed that swing, and the
  trim units' drains recovered over nanoseconds: at PHI2 KP - KN was +4.1, -1.7 and
  -6.0 mV and AP - AN +6.1, -2.1 and -9.4 mV at ranges 0, 4 and 7, with the top plates
  within 0.1 mV of their settled values.

Cascodes of w=8, l=1 hold KP and KN still, and the pattern falls below half a mV
(doc/attempts/offset_fine.rst, "Plates as lines", attempts 38 to 40). Half-size dummy
switches cut the excursion to 4 to 8 mV but slowed the plates and left a 1.7 mV pattern.

Ladder at 200 uA
~~~~~~~~~~~~~~~~

With the cascodes of w=8, l=1 and the ladder at 100 uA, the row's bench left the
thresholds at range 0 0.58 mV below range 4's on average at ff (``signoff sim
signoff/vouta.toml offset_fine --corner ff``; +0.06 / +0.23 mV at tt and +0.13 / +0.08 mV
at ss, range 0 / range 7). Each plate gives the taps of its range the charge it carries
from its input and its switch, and the taps return it through the ladder; at 125 ohm a
segment the same bench gave -0.48 / +0.10 mV at ff on a copy of the tree. The plan
allows the ladder 200 uA where settling needs it, and the power row at tt rose from
1.20317 to 1.36636 mW (``signoff sim signoff/vouta.toml power --corner tt``), inside its
2.0 mW and further past the 1.2 mW stretch. Cascodes of w=16, l=2 in place of the
ladder current made it worse (-4.02 / +1.40 mV at ff, 4.375 mV at worst), and were not
taken.

The row's bench, four samples at each corner, from ``.ci/run`` on a clean clone of
1690c24 (see the CI record in doc/attempts/ci_time.rst):

==========  ========================  ======================  ======================
Corner      Signed residuals          Range 0 less range 4    Range 7 less range 4
==========  ========================  ======================  ======================
tt          -1.125 to +0.875 mV       +0.23 mV                +0.04 mV
ss          -0.625 to +0.875 mV       +0.10 mV                -0.02 mV
ff          -1.875 to +1.375 mV       -0.48 mV                +0.10 mV
==========  ========================  ======================  ======================

The range columns are the means over the twelve comparators of each one's residual at
that range less its residual at range 4, all within the 0.5 mV that the project aims
for, on a search code of 0.25 mV. The worst residuals are 1.125, 0.875 and 1.875 mV,
against 17.1, 9.6 and 25.9 mV on 8fcf453.

Delay, memory and power with the plates as lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of 09d449a gave:

- delay 4.806 ns at ss, -40 C, 1.71 V (4.824 ns on 6ed5bf8), inside the 4.9 ns that the
  project keeps and past the 4.5 ns it aims for; the end thresholds still set it;
- the memory row met at tt and ff and missed at ss: 9.938 and 2.200 mV at -40 and 85 C,
  both on the input pair. The reference pair is 0.177 to 0.506 mV at every corner and
  temperature, where it was 2.7 to 6.8 mV. Its plates no longer swing the lines from a
  park through the ladder, and their track no longer kicks VINP inside the first
  stage's track;
- delay_100m: no value at ss, -40 C (code 15 for the +12.5 mV level after a far jump,
  from the input pair's memory), 4.256 ns at ss, 85 C;
- power 1.36636 mW at tt;
- trim_fine 44.625 mV at ss;
- offset_coarse 3.375 mV (ss, sample 2).

Sweep with the plates as lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make offset_sweep`` on the tree committed as 73fc687 (64 runs, 36 minutes of wall time, one run beside it
for a while) ran both step decks over 16 mismatch samples at ss and ff:

====================  ======================  ==============  ================  ================
Stage, corner         Signed residual         Mean            Over 3 / 4 mV     Local steps
====================  ======================  ==============  ================  ================
first, ss             -3.375 to +2.875 mV     -0.18 mV        1 / 0 of 16       0.5 to 2.5 mV
first, ff             -2.125 to +2.625 mV     +0.05 mV        0 / 0 of 16       1.0 to 3.0 mV
second, ss            -0.875 to +0.875 mV     +0.09 mV        0 / 0 of 16       1.25 to 1.5 mV
second, ff            -1.875 to +1.875 mV     +0.02 mV        0 / 0 of 16       1.5 to 2.25 mV
====================  ======================  ==============  ================  ================

The second stage's rows are over ranges 0, 4 and 7. Its pattern by range over the 48
comparators of each corner is +0.19 / +0.05 mV at ss and -0.50 / +0.09 mV at ff (range
0 / range 7 less range 4), and no comparator ran out of trim or stopped on a wide
carry. The first stage's one run above 3 mV is ss sample 2, comparator 2 (-3.375 mV,
local step 1.25 mV); ff sample 14's comparator 1 has the largest local step, 3.0 mV, at
code 41. The first-stage slice itself is unchanged; its bench sees the new control
block and the ladder at 200 uA, and has one run past 3 mV where 46caed9 had three.

Calibration among the first-stage slices
----------------------------------------

The offset_fine bench drives its range lines and DONE1 from a fixed pulse 1.45 ns
after the sampling edge, in calibration and in conversion alike, and has no
first-stage slice. benches/offset_fine_top.sp carries the seven first-stage slices as
cells/vouta.spice has them, on the shared clocks, IBIAS, ladder and VCM, on the input
of slot 2, calibrated with the second stage by the same sequencer. The range lines,
DONE1 and PHI2 then come from the first-stage decisions, and the search refers every
level to the ladder's division of the voltage between the VREFP and VREFN pins. The
project row offset_fine_top runs it at ff over the row's four samples. One run takes
about 25 minutes, against about 6 for offset_fine.

On the circuit before this change (``signoff sim signoff/vouta.toml offset_fine_top
--corner ff --samples 4`` on a copy of 98ea01c with the bench added) the row read
2.125 mV at worst, inside 4 mV, but slot 2, whose input carries the seven first-stage
input switches, read +1.125 to +2.125 mV at range 0 and -0.625 to -1.625 mV at range
7 in all four samples, where slots 1 and 3 stayed within 1.125 mV at every range. The
misses of up to 4.59 mV that the whole quantizer showed at ff were not reproduced by
this bench on its four samples.

Two differences between calibration and conversion were found, on 98ea01c's circuits, in a debug copy of the
bench's sample-1 run, with the trims held at code 32, the levels on each slot's ideal
thresholds, and the top plates, preamplifier outputs, trim nodes, range gates and
clocks written out at ff:

- PHI2 followed DONE1, which waits for the slowest first-stage comparator. In
  calibration every first-stage comparator samples its own references and sits near
  balance, so DONE1 came at 2.17 ns against 1.63 ns in a conversion at range 4, while
  range 4's gate closes on comparator 4 alone. The plates had 1.29 ns from their gate
  to PHI2 in calibration and 0.90, 1.00 and 0.97 ns in conversion at ranges 4, 0 and
  7. The preamplifier is still recovering from the plates' float when PHI2 fires (its
  output moved 2.5 mV in the last 0.1 ns at range 4), so calibration trimmed a
  comparator that had settled further than the one that converts. The trims at code
  32 left 0.8 mV of this at the preamplifier's output (about 0.25 mV at the input) on
  slots 2 and 3; the settling grows with the excursion of the floating plates.
- TOPB was the inverse of TOP and rose with SMPIB (19 ps after it at ff), so the
  top-plate pfets still conducted while the first-stage input switches opened and
  dropped their level-dependent charge on VINP. At range 0, slot 2's VINP - VINN moved
  by -9.5 mV at TOP's mid-point and -54 mV 50 ps later (+9.7 mV at range 4), and its
  top-plate difference at PHI2 stood 1.4 mV above range 4's, against -0.3 mV on the
  other slots. The first-stage input switches rest in calibration, so the trim never
  sees it.

The fixes:

- range_select gives RANGED, the OR of the eight range gates (two NOR4 and a NAND2),
  and the starved delay in control starts on RANGED instead of DONE1. Calibration and
  conversion at range 4 use the same gate, so the plates get the same time in both.
  The starving capacitor went from 2.9 to 2.6 um, because RANGED comes about 0.12 ns
  after the gate. The gates open again on DONE2, so STARVE is precharged only while
  PHI1 is low (a second pfet in series); from RANGED alone PHI2 fired three times a
  cycle, the plates joined the ladder while tracking, and the delay row at ss, -40 C
  gave a wrong code with memory at 16.4 mV.
- TOPB has its own path from CLK (inverter, NAND2 with DONE2B, inverter), three gates
  where TOP has four, so the top-plate pfets open 92 ps before the nfets and 173 ps
  before SMPIB at ff, 1.89 V, 85 C (50 % points in the same debug deck).
- RANGED also waits for comparator 4 to decide (an AOI21 of the two NOR4 outputs and
  WAIT4 in place of the NAND2). Ranges 3 and 4 need comparator 4 anyway, and at the
  other ranges its overdrive is large, so it decides before the comparators that bound
  the range. Without it, a range selected while the first stage resets strobes the
  second stage, DONE2 releases the gate, and the gate closes again: in ``.ci/run`` on a
  clean clone of 618f2cb the planted fault tests/faults/range_in_track.patch, which
  selects range 4 in the track, left the convert run at tt in that loop: its operating
  point failed, the run had not finished after 30 minutes, and the fault check failed
  with it (exit 2 after 7360 s).

The same debug deck on the circuits of 82efe2f (new mismatch draws, since control and
range_select gained devices) gave 1.02 ns from the gate to PHI2 in calibration and
1.02, 0.99 and 1.05 ns in conversion at ranges 4, 0 and 7, one PHI2 a cycle, and a
difference between calibration and conversion at range 4 that the top plates explain
together with the half-step unit: after the top plates' share and the half step, the
preamplifier outputs agree within 0.2 mV (about 0.05 mV at the input) on all three
slots.

On the circuits of 82efe2f, ``signoff sim signoff/vouta.toml offset_fine_top --corner ff
--samples 4`` gave:

=========================  ======================  ======================
                           Before                  After
=========================  ======================  ======================
Worst residual             2.125 mV (sample 4)     1.625 mV (sample 4)
Signed residuals           -1.625 to +2.125 mV     -1.625 to +1.125 mV
Slot 2, range 0 less 4     +1.25 mV                +0.38 mV
Slot 2, range 7 less 4     -1.44 mV                -0.88 mV
All slots, range 0 less 4  -0.02 mV                -0.06 mV
All slots, range 7 less 4  -0.27 mV                -0.25 mV
=========================  ======================  ======================

The range rows are means over the four samples of each comparator's residual at that
range less its residual at range 4 (twelve comparators in the last two rows). Slot 2
still reads lower at range 7, where its input's first-stage nfets sit at 1.25 V and
open early in SMPI's edge, about as TOP's nfets do.

The same bench at tt and ss (``signoff sim signoff/vouta.toml offset_fine_top --corner
tt`` and ``--corner ss``, four samples each, as ``make offset_fine_top`` runs them) and
the offset_fine bench (``signoff sim signoff/vouta.toml offset_fine --corner
tt,ss,ff --samples 4``), both on the circuits of 82efe2f, gave:

=======================  ===========  ======================  ======================
Bench, corner            Worst        Signed residuals        Range 0 / 7 less 4
=======================  ===========  ======================  ======================
offset_fine_top, tt      1.875 mV     -1.125 to +1.875 mV     +0.33 / +0.12 mV
offset_fine_top, ss      1.375 mV     -0.875 to +1.375 mV     -0.21 / -0.12 mV
offset_fine_top, ff      1.625 mV     -1.625 to +1.125 mV     -0.06 / -0.25 mV
offset_fine, tt          1.375 mV     -1.375 to +1.375 mV     +0.00 / +0.42 mV
offset_fine, ss          0.875 mV     -0.875 to +0.875 mV     -0.44 / +0.02 mV
offset_fine, ff          1.125 mV     -0.875 to +1.125 mV     +0.00 / +0.10 mV
=======================  ===========  ======================  ======================

Slot 2 of offset_fine_top reads +0.75 / -0.13 mV at tt and +0.06 / -0.31 mV at ss
(range 0 / range 7 less range 4). These runs were made before RANGED waited for
comparator 4 (the last of the fixes above). With that gate, and the new mismatch draws that its two devices
give every slice after range_select, ``signoff sim signoff/vouta.toml offset_fine_top
--corner ff --samples 4`` gave 1.625 mV at worst (sample 3), signed residuals -1.625 to
+1.125 mV and +0.12 / -0.25 mV by range (slot 2 +0.50 / -0.88 mV), and ``signoff sim
signoff/vouta.toml offset_fine --corner ff --samples 4`` 1.375 mV at worst with +0.02 /
0.00 mV by range. ``signoff sim signoff/vouta.toml power --corner tt``
gave 1.37296 mW, against 1.36636 mW before.

``signoff sim signoff/vouta.toml delay --corner ss`` on the circuits of 82efe2f gave:

==========================  ===========  ===========
1.71 V                      -40 C        85 C
==========================  ===========  ===========
delay                       4.817 ns     4.310 ns
delay at 100 MS/s           no value     4.355 ns
memory, input pair          9.934 mV     2.193 mV
memory, reference pair      0.504 mV     0.385 mV
==========================  ===========  ===========

against 4.806 ns, no value and 4.256 ns for the delays and 9.938 and 2.200 mV for the
input pair in ``.ci/run`` on a clean clone of 09d449a. The middle thresholds take up to
4.562 ns at -40 C, where PHI2 now waits for the range gate, and the end thresholds
still set the row.

Residual in the whole quantizer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make fine_residual`` (benches/fine_residual.sp, logic rtl/vouta_residual_top.sv)
measures the second stage's residual in the whole quantizer, every block on
transistors and the first-stage slices extracted, as no row does. The sequencer
calibrates all ten comparators through the quantizer's own CAL and trim pins with the
input at mid-scale. The logic then bisects each second-stage threshold 4r + j at ranges
4, 0 and 7 on the quantizer's one input, 0.25 mV a code, reading that comparator's own
output pin, with the input referred to the ladder's division of the voltage between the
VREFP and VREFN pins. Each trial runs DWELL conversions (1 unless the make call sets
it) and only the last is read. One run takes about 31 minutes at ff on one core with
DWELL=1. Raw searches run before calibration, but they are not read, since with the
first stage untrimmed a trial can cross a first-stage threshold and read another
range's comparator.

``signoff sim benches/datasheet.toml fine_residual --corner ff --samples 4``, with one
conversion a trial (the logic before its DWELL parameter, which at 1 leaves every
cycle as it was), gave on the release's circuits (7065f7f) and on the circuits of
98ea01c, before PHI2 followed the range gate and TOPB had its own path:

=======  ========  =========  ==================================================
Circuit  Sample    Worst      Residuals at ranges 4, 0, 7: F1; F2; F3 (mV)
=======  ========  =========  ==================================================
7065f7f  1         1.375 mV   -0.125 +0.625 +0.375; -0.375 +0.125 +0.375; +1.125 +1.375 +0.375
7065f7f  2         1.375 mV   -0.875 -0.625 -1.375; -0.625 -0.375 -0.875; +0.375 +0.125 -0.875
7065f7f  3         1.375 mV   -1.125 -1.125 -1.125; -0.875 -1.375 -0.875; +0.625 +0.625 +0.625
7065f7f  4         2.125 mV   -1.125 -0.875 -2.125; -0.375 +0.125 -0.625; +0.125 +1.375 -0.125
98ea01c  1         1.625 mV   -1.125 -0.625 -1.625; +0.625 +0.625 -0.125; -0.125 +0.125 -1.125
98ea01c  2         0.875 mV   -0.375 +0.125 -0.875; -0.375 +0.125 -0.125; +0.875 +0.625 -0.375
98ea01c  3         0.875 mV   -0.875 -0.375 -0.875; +0.875 -0.125 +0.125; +0.875 +0.625 +0.125
98ea01c  4         1.875 mV   +0.375 +1.625 -0.125; -1.375 -1.125 -1.875; -0.375 +1.125 -0.625
=======  ========  =========  ==================================================

The two trees draw different mismatch, since control and range_select gained devices.
On the release, ranges 0 and 7 differ from range 4 by +0.27 and -0.25 mV on average
over the twelve comparators, and by 1.25 mV at most; on 98ea01c by +0.31 and -0.54 mV,
and by 1.5 mV at most. Neither tree shows the misses of up to 4.59 mV that a
bisection outside the project's benches found at ff on 98ea01c. That bisection read
every code of every comparator in calibration with the input still and ran the
sequencer's rule on those reads afterwards, read each residual trial after two to four
conversions at the same level, and drew its own mismatch samples; this bench runs the
sequencer itself and, with DWELL=1, reads every trial after one conversion.

At ss on the release's circuits (``signoff sim benches/datasheet.toml fine_residual
--corner ss --samples 4``, the logic again before DWELL, one run about 41 minutes on a
busy machine) the worst residuals of samples 1 to 4 were 0.875,
0.625, 0.625 and 1.125 mV, signed -0.875 to +1.125 mV at ranges 0, 4 and 7.

With three conversions at each trial, as that bisection dwelt (``make fine_residual
DWELL=3`` on 495dcd2, one run about 83 minutes at ff beside other runs), the release
read 1.125, 1.375, 1.375 and 2.125 mV at worst in samples 1 to 4, on the same trims as
with one conversion, and no residual moved by more than 0.5 mV from its one-conversion
figure. The dwell therefore does not explain the difference either. The dwell was not
run on 98ea01c.

Sweeps outside CI
-----------------

Three make targets hold the longer sweeps: ``make crossings`` (benches/crossings.toml,
which adds the crossing corners ss_hot, ff_cold, ff_hot, ss_low_rc and ff_high_rc to
the quantizer's configuration), ``make common_mode`` (the ramp with cm_error at -10 and
+10 mV, at ss and ff) and ``make offset_sweep`` (16 mismatch samples of both offset
benches at ss and ff).

The first attempts at all three were started beside the clean-clone run of acb53c1
and stopped after half an hour, because they took half of every core from it and its
ramps neared their 45-minute limit; their partial results were not kept. A second
start, on 4fb63fe, was stopped when the first-stage taps were decoupled (see
"First-stage taps kicked at sampling"). Every figure below is on commit 91cb8e9, the
circuit with the decoupled taps, except the trim crossings: the trim benches hold no
ladder, so the tap capacitors do not reach them, and their figures from 9ea779f stand.
Each command ran with ``-j`` set so that no more than eight ngspice runs shared the
eight cores.

``make crossings`` on commit 9ea779f gave these trim figures,
each the row's figure over positions 1, 4 and 7 or the three fine slices, with the
largest step and the largest systematic offset. trim_coarse simulates the drawn slice.
Every run is at 1.71 V.

=============================  ==================  ==================
Crossing                       trim_coarse         trim_fine
=============================  ==================  ==================
ss, 85 C, high RC              53.4 / 1.97 / 2.4   53.1 / 1.75 / 1.1
ff, -40 C, low RC              41.6 / 1.50 / 2.6   51.9 / 2.00 / 1.4
ff, 85 C, low RC               53.6 / 1.88 / 2.6   64.1 / 2.25 / 1.9
ss, -40 C, low RC              40.9 / 3.50 / 2.9   44.1 / 1.50 / 0.9
ff, 85 C, high RC              53.9 / 1.87 / 2.1   61.1 / 2.25 / 1.9
=============================  ==================  ==================

Each cell reads span / largest step / systematic offset, in mV. Every crossing meets
the 40 mV rows, with no reversed carry. Two cases are close to the limits: the first
stage at ff, -40 C (41.6 mV, where the pair's gain is lowest) and at ss with low RC
(40.9 mV, with the 3.5 mV carry of the ss corner). The fine step reaches 2.25 mV at ff,
85 C.

The second command of ``make crossings`` (``signoff sim benches/crossings.toml delay
--corner ss_low_rc,ff_high_rc``, 2779 s of wall time on one core) gave the delay with
the passives against the transistors:

=========================  ===========  ===========  ======================
Crossing                   -40 C        85 C         At 100 MS/s, -40 C
=========================  ===========  ===========  ======================
ss, 1.71 V, low RC         4.467 ns     3.995 ns     4.472 ns
ff, 1.71 V, high RC        3.760 ns     3.420 ns     3.751 ns
=========================  ===========  ===========  ======================

Both meet 5.0 ns. The ss corner with high RC, which the delay row runs, stays the worst
(4.774 ns). With low RC at ss the stretch figure at 100 MS/s (4.0 ns) is missed, but
it has a value, unlike the high-RC corner.

``make offset_sweep`` ran in two parts on 91cb8e9: offset_fine with the bench as it
stands (``signoff sim signoff/vouta.toml offset_coarse offset_fine --corner ss,ff
--samples 16``, 2060 s; its offset_coarse half used the lagging search and is not
kept), and offset_coarse again with the corrected search (``signoff sim
signoff/vouta.toml offset_coarse --corner ss,ff --samples 16``, 1954 s). Samples 1 to 4
of each are the samples of the rows.

=================  ======================  ======================  ==================
Bench, corner      Residual, 16 samples    Misses of 4 mV          Raw, 16 samples
=================  ======================  ======================  ==================
offset_coarse, ss  1.375 to 3.875 mV       none                    10.4 to 34.9 mV
offset_coarse, ff  1.375 to 3.875 mV       none                    7.9 to 34.6 mV
offset_fine, ss    1.625 to 5.625 mV       sample 16 (5.625 mV)    5.4 to 28.6 mV
offset_fine, ff    2.375 to 4.375 mV       samples 7 (4.125 mV)    5.6 to 38.9 mV
                                           and 9 (4.375 mV)
=================  ======================  ======================  ==================

offset_coarse meets 4 mV in all 32 runs, but with 0.125 mV to spare at worst (ss,
sample 14, and ff, sample 5). offset_fine misses in 3 of 32. In ss sample 16, fine
comparator 3 (raw +15.6 mV) stopped at trim code 16 and left -4.9, -5.6 and -4.6 mV at
ranges 4, 0 and 7. The same error at every range suggests that the counter stopped one
step past the threshold and that the step there is wider than 5 mV, such as a carry
into bit 4 of that draw's trim. In
ff samples 7 and 9, comparator 3 stops +4.1 and +4.4 mV high at range 4 and within
2.7 mV at ranges 0 and 7, the pattern by range of doc/attempts/offset_fine.rst. Neither
cause has been probed further. The three misses stand in signoff/pending.

``make common_mode`` (``signoff sim signoff/vouta.toml ramp --corner ss,ff --at
cm_error=-0.01,0.01``, 1865 s of wall time, ngspice analysis 1722 to 1856 s a run) gave:

=======================  ==========  ==========  ==========  ====================
Run                      hits_min    hits_max    reversals   Codes off 3 to 5
=======================  ==========  ==========  ==========  ====================
ss, common mode -10 mV   2           6           0           2 at 3, 7, 28;
                                                             6 at 4, 8, 27
ss, common mode +10 mV   3           5           0           none
ff, common mode -10 mV   3           5           0           none
ff, common mode +10 mV   3           5           0           none
=======================  ==========  ==========  ==========  ====================

Each code has 4 samples of the ramp when its width is 50 mV, so a code of 2 or 6
samples is between 12.5 and 37.5 mV off its width. Every run meets the three ramp
rows, but the ss run with the common mode 10 mV low reaches both limits: thresholds 4
and 8 move down and threshold 28 up, so the end codes narrow. The likely cause, not
probed, is the lower pair of those comparators (gates at 0.6 or 0.7 V, less 10 mV),
which at ss, -40 C is close to cut-off, so that its own tail no longer holds its gain
equal to the upper pair's: the finding of the second plan review, smaller with
separate tails but not gone. The ramp cannot resolve the shift
better than one 12.5 mV step. A bench that searches thresholds 4 and 28 with the
common mode moved would measure it, and has not been built. For comparison, the same
ramp with the common mode at its nominal level (``signoff sim signoff/vouta.toml
ramp`` on 91cb8e9, 1804 s) gave hits from 3 to 5 and no reversal at tt, ss and ff.

The real-number model and its bench
-----------------------------------

The model (model/vouta_model.sv) is calibrated by the sequencer RTL and encoded by
``vouta_logic``, as the macro is. Its bench (benches/model.py) takes every parameter
from block runs at the corner and mismatch sample of the run, on the netlists that
signoff supplies, so that the first-stage slices are the extracted layout:

- the ladder's taps from an operating point with the bench's 20 ohm drive;
- the seven first-stage and three second-stage slices searched side by side in 9
  steps over 256 mV at trim codes 0, 15, 16, 31, 32, 47, 48 and 63, the second stage
  at range 4 and at code 32 alone at ranges 0 and 7 (its table at those ranges is the
  range-4 table moved by the difference at code 32);
- the decision time of every search step against its overdrive, fitted to T0 + tau x
  ln(1 V / overdrive) over overdrives from 1 to 200 mV;
- the stage delays (CLK to PHI1, the last first-stage VALID to DONE1, DONE1 to PHI2,
  the last second-stage VALID to DONE2, CLK to the reset) from the delay deck's six
  far conversions, whose overdrives are large;
- the sampled noise of the hold capacitors from .noise of the tracking networks.

The delay deck's six near-threshold conversions are then compared with the model's,
so the fit and the comparison use different conversions. The noise is an estimate of
the sampled kT/C only. ngspice has no periodic noise analysis and its devices are
silent in a transient, and a StrongARM in its decision has no small-signal operating
point for .noise, so the comparators' own noise is not included.

The bench at ss without mismatch (``signoff sim signoff/vouta.toml model --corner ss
--samples 0`` with the bench of d55c649, 8 min 33 s beside four other jobs) gave an
SNDR of 30.865 dB and these delays:

==========  =============  =================  ===========
Conversion  Code           Transistors (ns)   Model (ns)
==========  =============  =================  ===========
2           3              4.762              4.539
4           16             4.396              4.535
6           27             4.762              4.534
8           4              4.696              4.534
10          15             4.332              4.537
12          28             4.774              4.540
==========  =============  =================  ===========

The largest error is 4.9 %, at conversion 12. The fitted laws were T0 1.428 ns and tau
24.3 ps for the first stage (from PHI1), and T0 0.101 ns and tau 86.4 ps for the
second (from PHI2). The stage delays were 0.831 ns to PHI1, 0.221 ns to DONE1, 1.468 ns
to PHI2 and 0.097 ns to DONE2. The noise estimate was 0.316 mV rms for a first-stage
and 0.465 mV for a second-stage comparator. The model gives every near conversion
nearly the same delay, while the transistors are 0.4 ns slower next to the end
thresholds 4 and 28 than next to 16: the model has one decision law for all seven
first-stage positions, and the end positions decide more slowly.

At tt and ff (``signoff sim signoff/vouta.toml model --corner tt,ff --samples 0`` on
93cb876) the largest errors were 9.1 % and 10.1 %, both at a conversion next to
threshold 16, where the transistors are 0.3 to 0.4 ns faster than at the end
thresholds and the model is not. A decision law fitted for each first-stage position,
which the searches already measure, would remove most of this error, and has not been
built. The mismatch samples at ss gave SNDRs of 30.860 and 30.856 dB (the same command
at ss with ``--samples 2``). At a sample the delay deck's near levels can fall on the
wrong side of the uncalibrated offsets, so the bench prints no delay error there, as
the model_delay row holds no mismatch.

The first version of the bench capped the searches' time step at 10 ps, as the trim
benches do, and took 11 min 39 s at ss. A 20 ps cap took the first-stage search from
3 min 14 s to 1 min 50 s. Of the 56 first-stage offsets, one moved by 1.5 mV (C1 at
code 32) and the others by none. The delay deck keeps its own 10 ps cap.

Sequencer timing against the comparator window
----------------------------------------------

The flow constrains the comparator outputs from the quantizer's window: at most
5.0 ns after CLK falls and no sooner than 0.3 ns after CLK rises at the pin, with the
clock tree's latency propagated. The sequencer used each decision in the cycle in
which it arrived, through the stop logic of all ten counters into CAL and READY, and
missed setup at the slow corner by 0.626 ns. Two changes followed, neither of which
moves a trim code:

- the decisions only select between counter results prepared from the registers;
- CAL and READY follow the registered stop flags, so that CAL falls on the read after
  the last counter stopped instead of on that read. The extra read is ignored, and a
  calibration still ends on the 64th read at the latest.

Setup and hold still miss at the slow corner, by 0.197 and 0.151 ns, because the
clock tree's 0.8 ns of latency at that corner is wider than the comparators' 0.3 ns
hold window. doc/attempts/flow_slack.rst keeps the three attempts, and the rows stand
in signoff/pending.

Datasheet runs
--------------

The datasheet's transistor figures come from benches/datasheet.toml, outside CI, on
the configuration's netlists with the extracted first-stage slice.

Delay against overdrive. Each threshold was first bisected on the whole quantizer with
the trims at code 32, a far conversion at +/-775 mV before every step, 16 halvings
of +/-30 mV (``signoff sim benches/datasheet.toml overdrive --corner ss --at
threshold=16,12`` on 23f2bf7, about 38 minutes). The result depends on the previous
sample:

=========  ==========================  ==========================
Threshold  After a sample at +775 mV   After a sample at -775 mV
=========  ==========================  ==========================
16         -6.153 mV                   +9.798 mV
12         +4.951 mV                   +19.569 mV
=========  ==========================  ==========================

About 15 mV for a 1.55 V step of the previous sample, 1 %. A level 12.5 mV above
threshold 12 after a low jump would read code 11. Calibration, whose reads follow one
another at one level, cannot remove it. Its causes were traced later (see "Memory of the
previous sample"); this threshold deck has not been run on the circuit that followed. It stands
in signoff/pending. The overdrive runs then placed every level from the threshold of
its own jump direction (the overdrive runs of benches/datasheet.toml on ca9ac68, with
the bisected offsets as parameters). Every code was right down to 12.5 uV, and the
delay reached 5.37 ns (threshold 16) and 5.45 ns (threshold 12). ``make overdrive``
chains a separate threshold deck (benches/threshold.sp) and these runs. That threshold
deck was split out of the run above and has been run only for its first step, which
matched, so the target has not run whole.

Kickback and sampling skew, from ``signoff sim benches/datasheet.toml kickback
--corner tt,ss,ff`` on 23f2bf7: the datasheet gives the tables. SMPI now lags TOP by
73 ps at ss and 45 ps at ff, more than the 61 and 40 ps of the earlier skew run
("Top-plate clock skew") and more than the plan's 30 ps, so the datasheet states the
sample difference, 3.15 mV at most.

Power by block, from ``signoff sim benches/datasheet.toml power power_blocks --corner
tt`` on 23f2bf7: scripts/split_supplies.py gives every block instance of a copy of
cells/vouta.spice its own supply. The blocks add up to the 1.18017 mW of
benches/power.sp in the same run. Each first-stage slice takes 0.57 pJ a cycle against
the plan's 0.4 pJ a decision.

The ramp histogram of the datasheet is ``signoff sim signoff/vouta.toml ramp --corner
tt`` on 4a4410a: 33 calibration reads, no error bit, 3 to 5 hits a code.

Planted faults of the model and the logic
-----------------------------------------

tests/faults/ladder_segment_length.patch gives the ladder segment between T19 and T20
a length of 31 um for 3.1 um. Calibration trims every comparator against its own taps
and cannot see it, and the model reads the taps. On a copy of 87f9eca with the patch
applied, ``signoff sim signoff/vouta.toml model --corner ss --samples 2`` gave SNDRs of
22.081 and 22.095 dB against the row's 28.5 dB, and 30.860 and 30.856 dB without it.

tests/faults/error_returns_to_32.patch sends a comparator that is out of trim range
back to code 32. The logic bench reports 16 failures with it and none without it
(``python3 benches/logic.py`` on a copy of 94d9385).

Run time with the model, the logic and the flow
-----------------------------------------------

``.ci/run`` on a clean clone of 94d9385, with a copy of the shared folder beside it and
an empty HOME, took 65 min 50 s of wall time and 397 CPU-minutes, against 41 min 27 s
and 267 CPU-minutes before the model, logic and flow rows. It ended in SIGNOFF PASS for
the drawn slice and SIGNOFF OPEN for the quantizer, open only on the two slack rows.
The quantizer's rows took 2844 s and its three planted faults 1016 s, the ladder fault
rerunning the model at ss for four samples. Each model run took 440 to 484 s with
eight runs sharing the machine, inside the 10 minutes set for one run at ss, and the
three ramps 1748 to 1857 s against their 45 minutes. The flow took 219 s, and
the logic bench 0.73 s when run alone. CI stays inside its 75-minute budget, and its
30-minute aim is not reached.

Held outputs
------------

The comparator outputs returned to zero when PHI1 fell, 0.3 ns after the rising CLK
edge, while the logic's clock tree adds 0.72 to 0.87 ns at the slow corner. Setup and
hold could not both be met (doc/attempts/flow_slack.rst, attempts 1 to 3).

cells/output_hold.spice now puts a set-clear latch behind each comparator's OUTP. The
pins C1 to C7 and F1 to F3 are the latch nodes. CLR is the NOR of the CLK pin and
PHI1, buffered, so it is high from the sampling edge until PHI1 rises, while every
comparator is still in reset. A decision high sets its pin, and a decision low leaves
it cleared, so OUTN needs no input. Range select, DONE1 and DONE2 still take the
return-to-zero nodes. The pin therefore holds each decision until just after the next
sampling edge rather than until the next decision. The clear is what gives a
comparator that has not decided by the capture edge a defined value (R30), and it
still leaves the logic half a period of hold at the pin.

The first version was a NOR latch set by OUTP and reset by OUTN or CLR, with an
inverter to the pin and 100 um of pin wiring. It cost 51 uW: power at tt was 1.2315
mW against 1.1806 mW without it (``signoff sim signoff/vouta.toml power --corner tt``
on the uncommitted tree after 4c77ab5, both with the step limits of "Run time against 45 minutes").
Each output that is high toggles twice a cycle, once at the clear and once at its
decision, and its three nodes, the clear line and the pin wiring all switch. Without
the reset input and the inverter, and with the pin on the latch node, the latch has
eight devices and cost 24.5 uW (1.2051 mW). The pins were then given the 20 um from
latches at the macro's output edge, in place of the 50 um first estimated (1.2009 mW),
and the clear line is now driven by the NOR itself, with the pull-up pair of each
latch at w=0.65: 1.1976 mW. The clear then comes one gate sooner, 0.205 ns after the
sampling edge at ff, 85 C, which the logic's hold window takes easily.

The window, printed by the delay bench on the held pins at 1.71 V and 80 MS/s (the
delay runs of ``.ci/run`` on a clean clone of bb60c85; the same figures came from
``signoff sim`` runs of the uncommitted tree before that commit):

================  ======================  ======================  ===============
Corner            Earliest change         Latest decision         Changes between
                  after the sampling      after the sampling      capture and
                  edge (the clear)        edge                    sampling
================  ======================  ======================  ===============
tt, -40 C         0.257 ns                4.088 ns                0
tt, 85 C          0.243 ns                3.663 ns                0
ss, -40 C         0.317 ns                4.813 ns                0
ss, 85 C          0.299 ns                4.232 ns                0
ff, -40 C         0.216 ns                3.529 ns                0
ff, 85 C          0.205 ns                3.215 ns                0
================  ======================  ======================  ===============

Operating point with the clock low
----------------------------------

With the first hold latch in place, the delay at ss, 1.71 V, -40 C rose from 4.774 to
4.846 ns on a 10 ps step, and every conversion was 50 to 80 ps slower. Saving PHI1,
PHI2, DONE1 and a VALID showed PHI1 on time but the coarse decisions, DONE1 and PHI2
later. The initial solution in the run log gave the cause: VCM at 0.935 V and T24 at
1.005 V against 0.900 and 1.099 V. The bench clock started low, so the operating point
had to solve every StrongARM latch in the middle of a decision, and the solution that
gmin stepping reached with ten more latches had taps up to 90 mV off. The decoupled taps
(slowest mode near 13 ns) had not settled by the measured conversions. The bench clock
now starts high, with the same edges after time zero, so the operating point finds
every comparator in reset. The delay at that corner is 4.7707 ns with the held
outputs, against 4.7743 ns before them.

The sequencer in the ramp bench then never calibrated. Its asynchronous reset in
Icarus acts on an edge, and with the clock high from the start neither a rising CLK
nor a falling RST_N came before START, so every register stayed unknown. RST_N now
starts high and falls at 1 ns. A deck of the bench's digital part alone shows codes of
32 after the reset and CAL rising on the START edge, as with the old clock.

Run time against 45 minutes
---------------------------

A clean-clone CI of 4c77ab5 took 89 min 34 s and 575 CPU-minutes (R24). Most decks
without a co-simulated sequencer gave ngspice no step limit, so it took their print
step as one. The delay deck at ss, 1.71 V, -40 C accepted 17209 time points in 170 ns,
exactly one every 10 ps, and none was rejected: the step limit, not the circuit, set
its cost. The same deck with a limit instead of the print step (``signoff sim
signoff/vouta.toml delay --corner ss`` at -40 C and 80 MS/s, on the uncommitted tree after 4c77ab5 with
the first hold latch, four runs sharing the machine):

==========================  ===========  =========  =================
Step limit and tolerance    Time points  Delay      Analysis time
==========================  ===========  =========  =================
10 ps (the print step)      17209        4.846 ns   568 s (old circuit)
50 ps, trtol 7              3712         4.897 ns   172 s
100 ps, trtol 7             2259         4.897 ns   131 s
200 ps, trtol 7             1769         4.914 ns   127 s
100 ps, trtol 1             4736         4.846 ns   271 s
200 ps, trtol 1             4395         4.847 ns   261 s
==========================  ===========  =========  =================

With the default truncation tolerance (trtol 7), a step limit of 50 ps or more moved
the delay by 50 ps, because the edges that define it were taken in steps too long for
their curvature. A tolerance of 1 keeps the edges as fine as the 10 ps limit did, at a
quarter of the points. The delay, convert and power decks, and the copy of the delay
deck in the model bench, now run with a 100 ps limit and trtol 1. Power at tt on the
circuit without the hold latches was 1.1806 mW this way against 1.180 mW with the
20 ps print step.

The offset decks and the ramp run the sequencer through d_cosim, whose output delay
must exceed the largest step. Their step limit was 100 ps with 200 ps of delay. The
offset decks now take 250 ps with 500 ps of delay, which moves the sequencer's outputs
0.3 ns later in a tracking phase of 6.25 ns. At ss, samples 1 and 2, the offsets were
unchanged (residuals 3.375 to 3.625 mV first stage and 1.625 to 2.875 mV second stage,
raw offsets within one search code), and offset_fine took 261 and 271 s of analysis
against 371 and 355 s. A third of its time points are rejected (7850 of 31657), most at
the bridges that sense the comparators.

The ramp keeps its 100 ps limit and 200 ps delay. Two ramps at tt with 250 and 100 ps
limits took 1769 and 1871 s of analysis with four runs on the machine, a gain of 5 %,
but both ran with the reset fault of "Operating point with the clock low" and never
calibrated, so the longer step is not proven on the ramp. The model bench's slice
searches now take a 100 ps limit with trtol 1 in place of the 20 ps print step. At ss,
1.71 V, -40 C the first-stage search took 105 s against 177 s, and SNDR and
model_delay moved from 30.865 to 30.868 dB and 4.969 to 4.961 % (``signoff sim
signoff/vouta.toml model --corner ss --samples 0`` on the uncommitted tree after 4c77ab5, both ways).

``.ci/run`` on a clean clone of bb60c85, with a copy of the shared folder beside it, an
empty HOME and nothing else running, took 45 min 16 s of wall time and 300.1
CPU-minutes (``time -v`` of the run: 17901 s user, 108 s system). It ended in SIGNOFF
PASS for both configurations, with every row of the quantizer met and all four
planted faults caught. The drawn slice's configuration took about a minute before the
quantizer's, whose rows took 2235 s and whose three faults took 399 s. Each run's time
from deck to last output:

=============  ====  =================  ================
Bench          Runs  Sum of wall time   Longest run
=============  ====  =================  ================
ramp           3     91.6 min           31.7 min
offset_coarse  12    58.6 min           6.3 min
offset_fine    12    37.1 min           3.4 min
delay          12    32.3 min           3.3 min
model          7     28.6 min           4.3 min
convert        3     17.4 min           6.4 min
power          1     5.0 min            5.0 min
flow           1     3.6 min            3.6 min
trim_coarse    3     2.6 min            0.9 min
trim_fine      3     1.7 min            0.6 min
=============  ====  =================  ================

The ramps took 1769 to 1894 s of analysis against 45 minutes, so they still run at
two thirds of their limit rather than half: their cost is in the edges of each cycle,
which no step limit removes. The ladder fault reran the model at ss in two rounds of
two samples (188 to 209 s each), and the REFON fault the convert bench at tt (324 s).
offset_fine at ff, sample 2 gave 3.875 mV, one search code above the 3.625 mV of the
earlier record, with the 250 ps step limit and the restructured sequencer.
The next commit, 172099a, gave the ramp the offset decks' 250 ps limit and 500 ps
sequencer delay, and ran the drawn slice's sign-off beside the quantizer's. Its
clean-clone ``.ci/run``, under the same conditions, took 47 min 18 s and 307.7
CPU-minutes (18349 s user, 113 s system). It ended in SIGNOFF PASS for both
configurations, with a values.csv equal to bb60c85's. The ramps gave the same hits (3
to 5, no reversal) in 1782, 1880 and 1678 s of analysis at tt, ss and ff, 0 to 89 s
less than before. The quantizer's rows took 2258 s and its faults 557 s, and the
ladder fault's model runs took 258 to 296 s each against 188 to 209 s, with nothing
else running, so the two runs differ by about two minutes for reasons outside the
change. Running the slice's sign-off alongside gave no gain that shows at this
spread. Both runs sit at the 45 minutes and 300 CPU-minutes set for CI, the first 16 s
and 0.1 CPU-minutes over, the second 2.3 minutes and 7.7 CPU-minutes over, so CI time
stays in signoff/pending (ci_time), with the runs in doc/attempts/ci_time.rst. A third
run, of 932d695 with the same decks, took 51 min 17 s and 350.2 CPU-minutes, all rows
met, which shows how far the machine alone moves these figures. The
ramps and the first-stage offset runs are now the largest shares, and neither has
time to spare that a step limit can take.

Where a cycle of the co-simulated decks goes
--------------------------------------------

Measured before changing anything (plain ``ngspice -b`` runs of copies of the ramp's
run deck at tt from the clean-clone CI of 932d695, stopped at 300 ns, inside
calibration, several side by side; ``rusage all`` for the counts):

==============================================  ===========  ========  ==========
Deck                                            Time points  Rejected  Analysis
==============================================  ===========  ========  ==========
as in CI                                        8867         2435      221.5 s
no sequencer, bridges or trim lanes             3614         767       68.3 s
as above, with one adc_bridge on VSS alone      9167         2484      138.1 s
as above, with one adc_bridge on CLK alone      9159         2473      139.0 s
sense bridges kept, no sequencer                9206         2516      129.8 s
sense bridges and sequencer, trims held         9206         2516      178.2 s
as in CI, device bypass (``bypass=1``)          8834         2430      158.7 s
as in CI, without the ten bench flops           8986         2503      205.9 s
  (against 244.8 s for the deck as in CI in the same batch)
==============================================  ===========  ========  ==========

A single XSPICE device, even a bridge on a node that never moves, costs 2.5 times the
time points. The run log says why: "Reducing trtol to 1 for xspice 'A' devices".
ngspice sets the truncation tolerance to 1 in any deck with an ``A`` device, so the ramp
and both offset benches have always run at trtol 1, as the delay, convert and power
decks do by their own option. The control variable ``xtrtol`` restores 7. At 7 the
convert bench at tt, which has no XSPICE device, gave one wrong code, 6 for 7 at
-425 mV, a level 25 mV from every threshold, and the second-stage offset search at
ff, sample 1 ran into the end of its range (``signoff sim`` on the uncommitted tree
after 70fe483). The circuit needs trtol 1, so every bench keeps it.

Device bypass took a quarter off the calibration window but only 7 % off a whole ramp
(1655 s of analysis at tt, 3 to 5 hits, no reversal), where the input moves every
device. It also moved the results: the delay at ss, 1.71 V, -40 C by 11 ps, the
second-stage raw offsets by up to three search codes (0.75 mV) and one trim code,
which took the residual at ff, sample 2 from 3.875 to 1.625 mV. A saving of that size
does not pay for results that move with a solver setting, so no bench uses it.

The sequencer's own cost was tried with Verilator in place of Icarus (d_cosim with a
library from ngspice's vlnggen): with the trims held, 204.4 s of user time against
199.7 s with Icarus, side by side, and 155 against 157 s on a second-stage offset run.
The cost of the ``A`` devices is in the time points and the event handling, not in the
RTL simulator, so Icarus stays.

The ten kit flops that captured the codes cost a sixth of the ramp's time in the table,
and a quarter of the delay deck's (108 against 143 s at ss, 1.71 V, -40 C, side by
side): at trtol 1 every clock edge through their internal clock inverters is taken in
small steps. They are not part of the IP. The convert, delay and ramp benches now load
each output pin with a kit flop's D pin (1.68 fF) and CLK with ten CLK pins (17.9 fF),
as the offset benches already did, and read the held pins 0.3 ns before and after each
rising CLK edge (``pin_bits`` in scripts/quantizer_codes.py). A pin that moves inside
that window gives no code and counts as wrong, as a flop that missed it would. The power
bench and the datasheet benches still clock the pins into kit flops
(benches/output_register.inc), so the power row measures the same circuit as before.
With the pins read this way (``signoff sim`` on the uncommitted tree after 70fe483):
delay 4.7768 ns at ss, 1.71 V, -40 C against 4.7707 ns, and 3.1926 against 3.1912 ns at
ff, 85 C; the held-output window 0.330 to 4.842 ns at ss and 0.211 to 3.227 ns at ff;
convert 0 errors at tt; power 1.19764 mW, unchanged; model at ss 30.868 dB and 4.975 %
against 30.868 dB and 4.961 %.

The offset decks had their clock start low, so the operating point solved the
comparators mid-decision, and the first-stage search waited 80 ns for the taps. Their
clock now starts high, as the quantizer benches' does, and the first-stage search is
released at 20 ns, as the second stage's was: at ss, samples 1 and 2, the residuals
(3.375 and 3.625 mV) and raw offsets (29.625 and 21.375 mV) were those of the CI, one
slot's residual and another's raw offset differing by one and three search codes, and
the searches ended 50 ns sooner. The second-stage deck's three kit flops, which only
loaded F1 to F3, are pin loads too: at ff, samples 1 and 2, 3.375 and 3.625 mV residual
against 3.625 and 3.875 mV, with the same trim codes.

The ladder fault ran the model at ss for four mismatch samples on two cores, seven to
eight minutes after every row had ended. 538035e aimed it at convert_typical instead,
which sees a ladder error directly: on a copy with the patch applied, the convert bench
at tt gave 19 code errors. That was a design failure: the specification asks one of the
two circuit faults to move a figure of the model, and the ladder fault was the one that
did, so with it aimed at convert_typical no circuit fault reached the model. e7c2bae aims
it at sndr again, and the fault phase is back to running the model at ss.

``.ci/run`` on a clean clone of 538035e, with a copy of the shared folder beside it, an
empty HOME and nothing else running, took 43 min 7 s of wall time and 290.1
CPU-minutes (``time -v``: 17296 s user, 112 s system), against 45 min 16 s and 300.1
CPU-minutes for bb60c85. It ended in SIGNOFF PASS for both configurations, every row
of the quantizer met and all four planted faults caught. The quantizer's rows took
2293 s and its three faults 272 s (399 s before), with the ladder fault then aimed at
convert_typical (reverted in e7c2bae, above). Each run's time from deck to last output:

=============  ====  =================  ================
Bench          Runs  Sum of wall time   Longest run
=============  ====  =================  ================
ramp           3     86.2 min           30.1 min
offset_coarse  12    62.7 min           5.9 min
offset_fine    12    36.3 min           3.4 min
model          7     31.5 min           4.7 min
delay          12    30.0 min           2.8 min
convert        3     18.6 min           6.4 min
power          1     6.3 min            6.3 min
flow           1     4.4 min            4.4 min
trim_coarse    3     3.3 min            1.1 min
trim_fine      3     2.0 min            0.7 min
=============  ====  =================  ================

With eight runs sharing the machine the gains measured side by side mostly did not
show: the ramps took 1624 to 1797 s of analysis (1360 s for the same deck at tt in the
``signoff sim`` run above, most of it with fewer runs beside it), and the offset runs
took as long as before. Most of the saving was in the fault phase, which e7c2bae gives
back. The budget of 45 minutes and 300 CPU-minutes is met in this run with 1.9
minutes and 9.9 CPU-minutes to spare, which is less than the 4 to 6 minutes by which
the machine alone moved the earlier runs. The ramps still take 27 to 30 of their 45
minutes, which stays in signoff/pending (ramp_time). The rows' figures are those of
bb60c85 except where the benches changed: delay 4.7768 ns at ss, 1.71 V, -40 C;
offset_fine 3.625 mV at ff, sample 2; model_delay 9.937 % at ff; the held-output window
0.211 to 4.842 ns.
