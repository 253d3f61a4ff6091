Memory of the previous sample
=============================

The project row memory asks that a first-stage comparator's held difference, input
pair and reference pair apart, lie within 1.0 mV of the same level's steady state after
a far jump, at every corner (design notes, "Memory of the previous sample"). The
figures below are the delay deck at ss, 1.71 V, -40 C and 80 MS/s, the worst corner for
tracking, with the memory cycles of the row.

Attempts on a branch that was lost
----------------------------------

Attempts 0 to 5 were run on a working branch that a machine restart lost before it was
committed; only their figures, noted at the time, remain. Each was the delay deck,
``signoff sim signoff/vouta.toml delay --corner ss --at temp=-40 --at vdd=1.71 --at
fs=8e7``, on a copy of the tree with the change.

=======  ===================================================  ==========  ==========  ========
Attempt  Change                                               Input       Reference   Delay
=======  ===================================================  ==========  ==========  ========
0        the circuit of main                                  10.73 mV    5.64 mV     4.777 ns
1        input, reference and CAL switches track from         2.88 mV     5.83 mV     4.836 ns
         DONE1
2        1, and the fine lines park on range 4 from DONE2     2.05 mV     5.34 mV     4.857 ns
3        2, with 0.5 pF in place of 2 pF on each              2.05 mV     1.37 mV     4.890 ns
         first-stage tap
4        2, with each REFP line shorted to its REFN line      2.95 mV     0.59 mV     4.858 ns
         while comparator 4 resets, 2 pF taps
5        4, with the short from DONE2 through a delayed NOR   2.96 mV     1.75 mV     4.896 ns
=======  ===================================================  ==========  ==========  ========

At 100 MS/s, attempt 2 gave 7.55 mV (input) and 7.54 mV (reference). Attempt 2 was run
through ``.ci/run`` on a clean clone. offset_coarse then missed 4 mV in all 12 runs
(4.625 to 7.125 mV), so the early reference and CAL switches change what calibration
sees. The memory row gave 3.375 and 4.097 mV at tt, 5.343 and 6.125 mV at ss and 1.862 and
2.277 mV at ff (at -40 and 85 C). offset_fine stayed at 2.875 mV or less, convert had no
error, the ramps passed, and the run took more than 45 minutes.

Attempt 3 shows that the reference memory is the ladder's slow mode, and also that a
smaller tap capacitor brings back the first-stage tap kick that the 2 pF was placed
for (design notes, "First-stage taps kicked at sampling"); its offset_coarse was not
run. Attempt 4 removes most of the reference memory without a faster ladder, but was
not run through offset_coarse before the branch was lost.

Attempts of this session
------------------------

Each was ``signoff sim signoff/vouta.toml delay --corner ss --at temp=-40 --at vdd=1.71
--at fs=8e7`` on a copy of the tree with the change, over 8 cores shared with other runs.

=======  ===================================================  ==========  ==========  ========
Attempt  Change                                               Input       Reference   Delay
=======  ===================================================  ==========  ==========  ========
6        input switches alone track from DONE1, the           1.98 mV     5.26 mV     4.865 ns
         reference and CAL switches from the rising CLK;
         lines park on range 4 from DONE2
7        6, with REFON opening at DONE2 before the park,      1.37 mV     2.81 mV     4.874 ns
         and the fine input and top-plate switches
         closing after it
8        7, with the input switches back on the rising        10.91 mV    3.05 mV     none
         CLK                                                                          (a wrong
                                                                                      code)
9        7, with the lines shorted in pairs (REFPj to         1.35 mV     1.25 mV     4.881 ns
         REFNj) from DONE2 until comparator 4 resolves,
         in place of the park on range 4
10       9, with the short closing two inverters after EN     1.37 mV     0.55 mV     4.882 ns
         falls and opening as EN rises, an nfet alone,
         and DONE2 six inverters late into range select
11       10, with the short only until the first stage        1.37 mV     0.84 mV     4.879 ns
         resets and the park on range 4 from then until
         comparator 4 resolves, as before
12       10's control with the range select of main (park     1.36 mV     5.72 mV     4.862 ns
         on range 4 from the first-stage reset)
=======  ===================================================  ==========  ==========  ========

Attempt 6 also ran offset_coarse at tt, ss and ff: 2.125 to 4.625 mV, three of twelve
runs above 4 mV (4.125 at tt sample 1 and ss sample 1, 4.625 at ss sample 4). The same
bench on the circuit of main gave 1.625 to 3.625 mV at ss. The offset deck has no range
select and no fine slices, so only the control change reaches it, and a changed control
block also draws a different mismatch sample for every slice after it, so sample n is
not the same draw in the two runs. Attempt 7, whose control is that of attempt 9, gave
1.125 to 3.375 mV over all twelve runs (``signoff sim signoff/vouta.toml offset_coarse
--corner tt,ss,ff``).

Attempt 8 shows that the input pair's memory comes from the short track, not from the
fine bottom plates: with the early track gone it returns to the 10.9 mV of the old
circuit.

Attempt 9 ran offset_fine at tt, ss and ff (``signoff sim signoff/vouta.toml
offset_fine --corner tt,ss,ff``): 2.625 to 3.875 mV in ten runs, 4.125 mV at ff sample 3,
and 13.375 mV at ss sample 3, where fine comparator 2 drew a raw offset of -55 mV, past
the trim's reach (counter error bit set). In the debug copy of attempt 7 the lines
began to leave their range while REFON was still at 1.2 V, and attempt 9's short closed
from the same delayed DONE2 as the range switches' opening, one gate sooner, so it could
join two taps for a moment. Attempt 10 takes the short from EN with break-before-make on
both edges, and DONE2 two inverters later. The changed device count of range select draws a new mismatch
sample for every fine slice, so attempt 10's offset_fine is its own lottery; its run is
in the design notes.

Attempt 10, with one dead gate of the park left out, is the best of them: at 80 MS/s
and 1.71 V its memory row gave 0.30 and 0.33 mV at tt (-40 and 85 C), 1.37 and 0.46 mV
at ss and 0.22 and 0.24 mV at ff (``signoff sim signoff/vouta.toml delay --corner
tt,ss,ff --at vdd=1.71`` on its copy, with attempt 10's circuit before the dead gate was
left out; ss, -40 C is the run in the table). It misses the row's 1.0 mV only at ss,
-40 C, by 0.37 mV on the input pair, which needs a faster tracking network (wider
first-stage input switches and a redrawn slice). Its reference pair is at 0.22 to 0.55
mV; comparator 4, whose two references are both VCM, shows 0.53 mV of it, the hold
capacitors' own kick from the decision.

None of attempts 9 to 12 landed, because each missed offset_fine at one or two
mismatch samples (``signoff sim signoff/vouta.toml offset_fine --corner tt,ss,ff`` on
each copy):

=======  ==================  ==================  ==================
Attempt  tt                  ss                  ff
=======  ==================  ==================  ==================
main     2.375 to 3.375 mV   1.625 to 2.875 mV   3.125 to 3.625 mV
9        2.875 to 3.875 mV   3.375 to 13.375 mV  2.625 to 4.125 mV
10       3.375 to 4.125 mV   1.875 to 3.875 mV   2.875 to 4.625 mV
11       3.125 to 3.875 mV   1.875 to 3.125 mV   3.125 to 4.375 mV
12       2.375 to 3.875 mV   2.125 to 3.125 mV   2.125 to 4.625 mV
=======  ==================  ==================  ==================

The main row is the committed circuit's own draws (the same run, on a clone of main).
Every circuit, main included, carries the second stage's systematic difference between
calibration and conversion (R23): averaged over the runs of a corner, the residual at
range 4, where calibration runs, is +1.2 to +2.7 mV, with the range-0 and range-7
columns up to 2.8 mV from it. Each change of control or range select draws a new
mismatch sample for every fine slice, so with that systematic a draw near the trim's
step lands above 4 mV in some circuits and not in others; attempt 12, whose range
select and fine bench are those of main, still missed at ff. The circuit therefore
stays as it was, the memory row and its bench land, and attempt 10 is kept as a patch
(doc/attempts/memory_attempt10.patch) for the step after R23, which has to lower the
second stage's systematic first.
