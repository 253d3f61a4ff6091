First-stage residual offset
===========================

The row offset_coarse asks for a residual of at most 4 mV after calibration for every
first-stage comparator at every corner over 4 mismatch samples, with 3.2 mV as the
working aim before extraction. Every figure is the worst residual of
``signoff sim signoff/vouta.toml offset_coarse --corner CORNER`` over the four samples.

======  ===================================================  ==========  ==========  ==========
Number  Circuit                                              tt          ss          ff
======  ===================================================  ==========  ==========  ==========
0       first circuit, fine input switches on SMPI,          not kept    4.375 (4)   4.875 (4)
        schematic slice (the sign-off run of that commit)
1       fine input switches on their own late clock,         4.125 (2)   2.875       2.875
        input, reference and CAL lines equal, sampling
        drivers doubled, input pair w=8 l=0.225, tails
        100 uA, schematic slice
2       as 1 with the drawn slice (trim unit 0.52 um,        2.875       4.375 (1)   2.875
        extracted) and a 1 Tohm shunt on every node
3       as 2 with about 2 pF of MIM on each first-stage      2.875       3.625       3.125
        tap, T4 to T28 (corrected search)
======  ===================================================  ==========  ==========  ==========

Each cell gives the residual in mV and, where it misses 4 mV, the sample in brackets.
Attempt 1 moved the miss from ff to tt, where comparator 1 of sample 2 stopped two tt
steps from its threshold. Attempt 2 meets the row at tt and ff on the extracted slice.
At ss it misses in samples 1 and 2, where the trim array sized for the drawn wiring has
irregular carries (a largest step of 3.5 mV at position 7 in trim_coarse at ss, against
1.5 to 2.0 mV on the schematic), so the counter can stop up to one such step from the
threshold. The array must keep its ss span of 40 mV and regain regular carries at ss,
which needs a faster ss decision at the end positions (see the design notes, "Decision
at ss limits the trim array"). The row stayed in signoff/pending.

The residuals of attempt 2 at ss had a pattern by position that the carries do not
explain: positions 5 and 6 high in every sample, positions 2 and 3 low, positions 1, 4
and 7 near zero. It came from the first-stage taps, which the reference and
calibration switches kick as they open, and which calibration and conversion sample
differently (see the design notes, "First-stage taps kicked at sampling"). Attempt 3
decouples those taps.

While attempt 3 was checked, the coarse offset search itself turned out wrong: it
centred the input on a filtered copy of the taps that lagged them by millivolts after
every change between calibration and conversion, and it reported residuals that were
too small (see the design notes, "Coarse offset search read a lagging copy of the
taps"). The figures of attempts 0 to 2 come from that search and are kept as they were
reported. With the corrected search, the circuit of attempt 2 gives 3.625 to 6.375 mV
at ss (4fb63fe), and attempt 3 gives the figures in the table, from ``signoff sim
signoff/vouta.toml offset_coarse --corner tt`` and the first four samples of the
16-sample sweep at ss and ff, all on 91cb8e9 with the corrected search. Attempt 3
meets the row at every corner and in all 32 runs of the 16-sample sweep, with 3.875 mV
at worst there; its mismatch samples are new draws, since the capacitors take numbers
from the same random sequence. The row leaves signoff/pending. The 3.2 mV aim is missed
at ss.
