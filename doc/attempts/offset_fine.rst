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
