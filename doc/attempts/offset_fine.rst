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
