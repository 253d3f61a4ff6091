Second-stage residual offset
============================

The row offset_fine asks for a residual of at most 4 mV after calibration at every
corner over 4 mismatch samples, with 3.2 mV as the working aim. Every figure below is
``signoff sim signoff/vouta.toml offset_fine --corner ss`` on the schematic.

Attempts
--------

======  ==========================================================  ===========  ==========
Number  Circuit                                                     Worst (ss)   Sample
======  ==========================================================  ===========  ==========
0       REFON right after the input switches, bodies on the         4.875 mV     3
        driving side, 126 trim devices a slice
1       REFON on DONE1, lines parked on range 4, fine switch        4.375 mV     4
        bodies on the rails (input pfet w=10), trim as
        multiplied pairs, specialized range switches
2       as 1, with the REFP and REFN range switches of each         4.625 mV     4
        range matched in Ron within 10 %
======  ==========================================================  ===========  ==========

In attempts 1 and 2 every counter stopped inside its range without an error bit. The
residual has the same pattern in all twelve comparators: +1.5 mV on average at range 4,
where calibration is made, about 1 mV more at range 0 and 2 to 2.5 mV less at range 7.
Attempt 2 shows that unequal line impedance is not the cause.

The likely cause, not yet probed, is the charge of the input switches. They open onto
bottom plates that then float until REFON closes, and that charge reaches the reference
lines only at REFON, 0.85 ns before PHI2 at ss. The two plates of a slice sit at
different levels (50 mV apart at range 4, 0.7 V at ranges 0 and 7), so the pfet of w=10
leaves them different charges, and the lines have not fully recovered at PHI2. In
calibration the input switches never move, so the trim cannot take it out. The next
steps are a debug deck of the plates and lines in calibration and in conversion at
ranges 0, 4 and 7, then either dummy switches on the bottom plates or a PHI2 delay that
scales with the range step.

With the first-stage changes and the drawn slice merged (the commit that lists this
row with its figures in signoff/pending), ``signoff sim signoff/vouta.toml offset_fine
--corner ff`` gave 4.125 to 6.375 mV over the four samples (6.375 mV in sample 4), with
raw offsets of 14.9 to 37.4 mV. Every ff sample misses 4 mV, so the difference between
calibration and conversion grows at ff, as the charge of the wider input pfet would.
The row stays in signoff/pending.

Attempt 3 lengthened the PHI2 delay, whose starving capacitor attempt 1 had cut to
2.6 x 2.6 um (see the design notes, "PHI2 too early for the fine lines"). With
3.3 x 3.3 um the residual fell to 3.625 mV at tt, 4.125 mV at ss and 4.625 mV at ff,
but the delay at ss, -40 C rose to 5.065 ns. The circuit keeps 2.9 x 2.9 um, which
gives 4.375 mV at ff (sample 4) and a delay of 4.767 ns. Every figure of this attempt
is ``signoff sim`` on a copy of the tree with that capacitor.

Attempt 4 came from the first stage: about 2 pF of MIM on each first-stage tap, T4 to
T28, which took out a difference between calibration and conversion in the first
stage (see the design notes, "First-stage taps kicked at sampling"). The fine bench has
no first-stage slices, and its residual fell all the same, probably because each fine
tap now has decoupled taps one to three segments away, which lowers the impedance that
the fine lines see while they settle before PHI2. That has not been probed. With the
2.9 x 2.9 um starving capacitor, ``signoff sim signoff/vouta.toml offset_fine --corner
CORNER`` on the commit that adds the capacitors gave 2.625 to 3.375 mV at tt, 1.625
to 2.875 mV at ss and 2.875 to 3.625 mV at ff (worst in samples 1, 2 and 4 at ff).
Every corner meets 4 mV, with less than 0.4 mV of margin at ff, and the 3.2 mV aim is
missed at tt and ff. Its mismatch samples are new draws, since the capacitors take
numbers from the same random sequence as the transistors. The row leaves
signoff/pending.

Over 16 samples at ss and ff (``make offset_sweep`` on 91cb8e9), attempt 4 misses 4 mV
in 3 of 32 runs: 5.625 mV in ss sample 16 and 4.125 and 4.375 mV in ff samples 7 and 9,
all on comparator 3 (design notes, "Sweeps outside CI"). Those misses stand in
signoff/pending as the sweep's, not the row's.

Moving range lines
------------------

The bench's range lines now return to zero every cycle, as the first-stage outputs
do, so that the lines park on range 4 while the first stage resets and leave the park
after each decision (design notes, "Calibration against conversion"). With that
sequence the row misses at every corner, on the circuit of 25fe3ea and on that of
46caed9 alike. With static lines, 25fe3ea's circuit met it with 3.625 mV at worst
(``.ci/run`` on a clean clone of ce6d010, whose circuit is the same). The figures below
are ``signoff sim signoff/vouta.toml offset_fine --corner CORNER`` over the row's four
samples, in mV, the first row on a copy of 25fe3ea with only the bench changed.

==========================================  ===================  ===================  ===================
Circuit, moving lines                       tt                   ss                   ff
==========================================  ===================  ===================  ===================
25fe3ea                                     15.875 to 18.375     8.125 to 9.625       22.875 to 26.625
46caed9                                     13.375 to 17.125     7.375 to 9.625       19.375 to 25.875
==========================================  ===================  ===================  ===================

The residual at range 4 is centred in the last row (-1.375 to +1.125 mV at ss and ff),
and nearly all of what is left lies at ranges 0 and 7: +3 to +26 mV at range 0 and
-2 to -13 mV at range 7. The probe of the design notes traces it to the reference
lines at PHI2. Attempts 5 to 16 below changed one thing each on an uncommitted copy of
the tree of 46caed9 and were judged by that probe alone (``signoff sim benches/datasheet.toml
plate_probe --corner CORNER --schematic``, the worst top-plate error at PHI2 against its
settled value, referred to the input, at range 0 and range 7, in mV).

=======  ======================================================  ============  ============  ============
Attempt  Change                                                   tt            ss            ff
=======  ======================================================  ============  ============  ============
base     46caed9                                                  14.9 / 10.1   8.3 / 5.5     21.3 / 14.2
5        no calibration switches on the fine plates               13.6 / 9.5
6        no capacitors on the first-stage taps                    8.7 / 5.7
7        every range switch three times as wide                                 19.3 / 12.8
8        range 0, 1, 6 and 7 switches three times as wide                       8.9 / 6.3
9        first-stage tap capacitors of 8 pF (MIM 64 x 64 um)      6.3 / 4.7     2.8 / 2.1     10.2 / 7.3
10       as 9, and every range switch three times as wide                       5.2 / 3.5
11       first-stage tap capacitors of 16 pF (MIM 90 x 90 um)     4.5 / 3.6     1.8 / 1.4     7.5 / 5.8
12       as 9, with half-size dummy gates on each bottom plate                  6.1 / 5.1     20.0 / 15.6
         for the input and calibration switches
13       the dummies of 12 alone                                                12.0 / 8.9    31.6 / 23.2
14       input and calibration pfets of w=4 in place of w=10      17.0 / 12.6   9.0 / 6.4     24.5 / 18.0
15       as 14, with the capacitors of 9                          8.1 / 6.7     3.5 / 2.8     13.0 / 10.5
16       each first-stage tap capacitor behind 1 kohm of          7.6 / 5.1     3.4 / 2.1     11.7 / 7.4
         res_high_po, off the ladder node
=======  ======================================================  ============  ============  ============

Each run took 30 to 75 s. The range-4 figure of the probe stayed within 0.6 mV in every
attempt but 12 and 13 (1.0 to 2.0 mV), and calibration at range 4 within 0.5 mV. A
seventeenth attempt slowed the fine input and calibration clocks to 0.42 um drivers, so
that the switch charge would leave through the input; it made tt 16.2 / 12.8 mV, since
the switches were still conducting when REFON closed, and was stopped before its other
corners finished.

No attempt meets the row. The largest share is the first-stage tap capacitors: the
lines draw their 0.4 V swing from the fine taps between them, the 2 pF capacitors
give most of that charge, and they recover through the ladder with a time constant
near 1.1 ns, so the taps themselves are still 3 to 9 mV off at PHI2. Capacitors of 8 and
16 pF (attempts 9 and 11) or a resistor between each capacitor and the ladder (attempt
16) halve that, but leave the ff corner near 8 to 12 mV, where the floating bottom
plates add the rest: the input pfet's turn-off charge lifts the plate at 1.225 V by
about 0.3 V while it floats, and that charge reaches the line when REFON closes, 0.8 ns
before PHI2. Wider range switches draw more charge from the same capacitors and lose at
ss (attempts 7 and 10). Meeting 4 mV therefore needs the reference network itself
changed, not a size: lines whose swing is not drawn from the first-stage taps, and
plates that do not float onto their lines with the switch charge. offset_fine stays in
signoff/pending with these figures.

Plates as lines
---------------

Attempts 18 to 42 changed the reference network itself, each on an uncommitted copy of
the tree of 8fcf453, and were judged first by the probe (``signoff sim
benches/datasheet.toml plate_probe --corner CORNER --schematic``) and then by the row's
bench (``signoff sim signoff/vouta.toml offset_fine --corner CORNER``). Attempts 18 to 28
keep the bottom plates apart from the lines, as on 8fcf453; the probe figures are the
worst top-plate errors at PHI2 at range 0 and range 7, in mV, as in the table above.

=======  ======================================================  ============  ============  ============
Attempt  Change                                                   tt            ss            ff
=======  ======================================================  ============  ============  ============
18       ladder segments of half the resistance (200 uA)          11.0 / 7.2
19       ladder segments of a quarter (400 uA)                    7.4 / 4.6
20       as 19, no capacitors on the first-stage taps             3.1 / 2.4     1.0 / 0.8     5.3 / 4.0
21       as 20, REFON switches twice as wide                      22.8 / 22.2
22       as 20, range switches twice as wide                      1.7 / 0.8     0.2 / 0.1     5.4 / 2.2
23       as 20, range switches three times as wide                4.5 / 1.6                   18.5 / 6.7
24       as 22, REFON pfets of w=2.5                              0.3 / 1.0                   3.0 / 0.4
25       as 20, input pfets of w=5                                5.0 / 4.4
=======  ======================================================  ============  ============  ============

A stiffer ladder and wider range switches shorten the lines' settling, but the plates
still float onto their lines with their switch charge and take it there at REFON, so
ff stays at 2 to 5 mV, and the REFON switch's own charge grows with its width
(attempt 21). The lines' swing itself is the cost: any line that leaves a park to reach
its range draws up to 0.4 V of charge from the ladder.

From attempt 26 on, the bottom plates are the lines: no REFON switch, no park, no range
selected while the first stage resets, so each plate and its line track the input
together, float at the sampling edge and join the taps of their range when its gate
closes. The calibration switches go to each slot's range-4 taps, and calibration selects
range 4 once comparator 4 has decided. The probe figures below are the plates'
difference at PHI2 at ranges 0, 4 and 7 less that of the calibration cycle, the largest
of the three slots, in mV: what calibration at range 4 cannot take out.

=======  ======================================================  ====================  ====================  ====================
Attempt  Change (plates as lines)                                 tt (r0 / r4 / r7)     ss                    ff
=======  ======================================================  ====================  ====================  ====================
26       plates as lines, circuit otherwise as 8fcf453            +0.88 / -0.29 / +1.50  +0.35 / -0.15 / +0.69  +1.92 / -0.39 / +2.43
27       as 26, ladder of half the resistance                                                                +1.21 / -0.21 / +1.58
28       as 26, ladder of a quarter                                                                          +0.58 / -0.12 / +0.84
29       as 26, first-stage tap capacitors behind 1.3 kohm                                                   +1.08 / -0.29 / +1.47
30       as 29, ladder of half the resistance                                                                +0.72 / -0.18 / +0.94
31       as 26, input pfets of w=5, range switches half as wide                                              +0.29 / -0.15 / +1.33
32       as 29, ladder of a quarter, input pfets of w=5                                                      +0.48 / -0.12 / +0.63
33       as 26, input pfets of w=5, range 3 and 4 gates alike                                                +0.99 / -0.11 / -0.54
34       as 26, range 3 and 4 gates alike on both lines           -0.46 / -0.18 / +0.45  -0.29 / -0.10 / +0.23  -0.29 / -0.18 / +0.38
35       as 34, ladder of half the resistance                                                                -0.19 / -0.06 / +0.28
36       as 34, tap capacitors behind 1.3 kohm, ladder of half    -0.07 / -0.01 / +0.10  -0.08 / +0.02 / -0.04  -0.10 / -0.03 / +0.14
37       as 34, ladder of a quarter                                                                          -0.13 / -0.01 / +0.19
=======  ======================================================  ====================  ====================  ====================

Attempt 26 leaves range 4 as the worst case, since its pfet-only REFP gates and
two-type REFN gates draw unequal channel charge from the middle taps at turn-on, which
the ladder's 2 kohm there recovers slowly. Gates of both types alike on both lines of
ranges 3 and 4 (attempt 34) remove that, with no change to the ladder or the power.
Attempts 35 to 37 gain a further 0.1 to 0.3 mV with 100 to 300 uA more in the ladder
or a resistor per first-stage tap capacitor, which would move the first-stage taps'
kick (design notes, "First-stage taps kicked at sampling"); they were not taken.

On attempt 34's circuit the row's bench still missed at tt (4.125 mV), though the probe
saw 0.46 mV at most: every comparator read 3.5 mV low at range 0 and 2.5 mV high at
range 7 against range 4, in all four samples. A debug copy of sample 1's run, with the
plates, the top plates and the preamplifier outputs written out, found the top plates
right at PHI2 at every range (within 0.13 mV of a line through the range-4 trials),
but the preamplifier outputs not: at PHI2 AP - AN stood 6.1 mV at range 0, -2.1 mV at
range 4 and -9.4 mV at range 7 in the probe with the inputs on their taps, and KP - KN
4.1, -1.7 and -6.0 mV. While the plates float, the switch charge lifts a plate at
1.225 V far more than one at 0.575 V, so at ranges 0 and 7 the top plates sit about
100 mV apart for 0.8 ns and the preamplifier's outputs 0.4 V apart. The trim cascodes
(w=2, l=0.15) then let KP and KN follow, and the trim units' drains recover over
nanoseconds. Attempts 38 to 40 are judged by the row's bench at tt, over its four
samples: the mean of each comparator's residual at range 0 (and at range 7) less its
residual at range 4, and the worst residual.

=======  ======================================================  ====================  ===================
Attempt  Change (on attempt 34)                                   r0 / r7 less r4       Worst residual
=======  ======================================================  ====================  ===================
34       none                                                     -3.50 / +2.46 mV      4.125 mV
38       half-size dummies of the input and calibration switches  +1.71 / 0.00 mV       3.875 mV
39       trim cascodes of w=4, l=0.5                              -0.48 / +0.75 mV      1.875 mV
40       trim cascodes of w=8, l=1                                +0.19 / +0.33 mV      0.875 mV
=======  ======================================================  ====================  ===================

The dummies cut the plates' excursion from about 100 mV to 4 to 8 mV but add some 30 fF
to each plate, which slows its settling (probe: 0.95 and 1.08 mV at ranges 0 and 7 at
tt). The longer cascodes keep KP - KN within 1.2 mV of each other at every range
(attempt 39 in the probe). A forty-first attempt added quarter-size dummies to attempt
40; at ff it gave +0.23 / +0.90 mV and 2.375 mV at worst, against -0.52 / +0.48 mV and
1.625 mV without them, and was not taken.

Attempt 40 then failed the delay row: ``signoff sim signoff/vouta.toml delay --corner
ss --at temp=-40 --at vdd=1.71 --at fs=8e7`` gave code 15 for the +12.5 mV level after a
-775 mV jump, so no delay, and the memory row's input pair rose from 11.197 to 17.224 mV
(reference pair 8.519 mV). Each plate now carries its line's switch junctions, so the
plates and lines together kick VINP harder when they start to track at the rising CLK
+ 0.5 ns, inside the first stage's track. In the forty-second attempt, which landed,
every range gate opens once the second stage has decided (DONE2), and the fine input
and calibration switches close seven gate stages later, with TOP, so the kick lands
while every first-stage switch is still open. The same run then gave 4.818 ns, every
code right, and memory 9.944 mV (input pair; reference pair 0.673 mV). It costs 20 to 35 %
more time points in every deck with the second stage in it (doc/attempts/ci_time.rst,
run 9). A forty-third attempt released only the range gates on DONE2 and left the
plates' track at the rising CLK: it kept the time points (6434 accepted and 2181
rejected in the same delay run, against 7025 and 2671) but gave code 15 for the same
level (memory 11.854 mV, reference pair 0.441 mV), and was not taken.
