First-stage trim span at ss
===========================

The row trim_coarse asks for a trim span of at least 40 mV on the smaller side of zero
at every corner. Every figure below is the bench trim_coarse (positions 1, 4 and 7,
bisection to 0.25 mV) run through ``signoff sim`` on the schematic of the slice named.

Why the span falls at ss
------------------------

A capacitance step on XA or XB moves the threshold by about (Id/gm)(dC/C). The input
pair (w=12, l=0.15, about 50 uA a device) is in weak inversion, so Id/gm follows kT/q.
It measured gm/Id of 23.8 /V at ss, -40 C and 17.3 /V at ff, 85 C, and the span at ff
is 1.65 times the span at ss. The trim capacitors themselves stay inverted through the
decision at ss, so the swing of XA and XB does not limit them.

Attempts
--------

======  ===============================================  ======  ======  ======  ==========
Number  Slice                                            tt      ss      ff      Step, max
======  ===============================================  ======  ======  ======  ==========
1       first cut: switches w=2 and 6, trim l=0.15       38.1    28.9    43.6    1.75 mV
2       switches w=1 and 1.5 (made for the end           41.6    30.9    51.1    2.00 mV
        thresholds, see the design notes)
3       trim devices l=0.21, bit i narrowed by           53.6    40.6    65.4    2.17 mV
        (2^i - 1) x 0.035 um so the carries stay
        near one step
4       input pair w=8 l=0.225, tails 100 uA, trim       55.6    45.6    63.9    2.17 mV
        devices l=0.16 (below)
======  ===============================================  ======  ======  ======  ==========

Attempt 3 meets the row at ss by less than 2 %, and it slows the ss decision with
12.5 mV overdrive from 0.94 ns to 0.99 ns. Extraction will add wiring to XA and XB and
scale every step down, and the residual budget needs the step at ff to stay at 2.2 mV
or less, so the ratio of the ss span to the largest ff step (18.9 in attempt 3) has to
reach about 21 before the array is sized for 46 mV.

Narrowing the gain spread
-------------------------

Attempt 4 changed the input pair and the tails first, keeping the trim array of
attempt 3, and compared the ratio of the ss span to the largest ff step. Each line is
the trim bench run by hand on a copy of the slice (the deck of ``signoff sim`` with the
slice replaced). The decision time is from PHI1 to VALID at position 1 with 12.5 mV of
overdrive, at ss, -40 C, 1.71 V, from a deck made from the same bench.

==========================================  ========  ========  =====  ===========
Input pair, tail (each), trim unit length   ss span   ff step   Ratio  Decision
==========================================  ========  ========  =====  ===========
w=12 l=0.15, 120 uA, l=0.21 (attempt 3)     40.6      2.15      18.9   1.23 ns
w=6 l=0.15, 120 uA, l=0.21                  56.4      2.80      20.1   1.04 ns
w=6 l=0.3, 120 uA, l=0.21                   77.9      3.82      20.4   1.07 ns
w=6 l=0.15, 180 uA, l=0.21                  61.4      3.38      18.1   0.74 ns
w=6 l=0.3, 80 uA, l=0.21                    70.6      3.13      22.5   1.53 ns
w=4 l=0.3, 120 uA, l=0.21                   94.1      4.50      20.9   1.02 ns
w=4 l=0.3, 100 uA, l=0.21                   89.6      4.07      22.0   1.19 ns
w=8 l=0.225, 100 uA, l=0.21                 58.1      2.67      21.8   1.31 ns
w=8 l=0.225, 100 uA, l=0.17                 47.9      2.27      21.1
w=8 l=0.225, 100 uA, l=0.16                 45.6      2.17      21.1   1.20 ns
==========================================  ========  ========  =====  ===========

Two things narrow the spread: a pair nearer moderate inversion, and a smaller tail
current, which raised the span at ss more than the step at ff in every pair tried.
The second was measured and not modelled. The tail current cannot fall further
without slowing the end positions, which set the delay. A narrow pair also takes less
capacitance off XA, so the trim gets stronger and the array must shrink, and the unit
is already at the least width. The pair w=8 l=0.225 keeps the gate area of attempt 3
(1.8 um2), so the raw offset does not grow, and its decision time at ss stays at
1.20 ns with the smaller array.

Attempt 4 is the slice now in cells/coarse_slice.spice: input pair w=8 l=0.225,
tails w=20 l=1 (100 uA), trim devices l=0.16 with the widths of attempt 3. The run
``signoff sim signoff/vouta.toml trim_coarse --corner tt,ss,ff`` gives:

======  ============  ============  ============  =========
Corner  Position 1    Position 4    Position 7    Row
======  ============  ============  ============  =========
tt      57.6 / 1.95   55.6 / 1.80   57.9 / 1.95   55.6 mV
ss      50.6 / 1.75   45.6 / 1.75   50.6 / 2.00   45.6 mV
ff      63.9 / 2.17   64.1 / 2.08   63.9 / 2.17   63.9 mV
======  ============  ============  ============  =========

Each cell gives the span and the largest step in mV. The ff step meets 2.2 mV, and the
ss span of 45.6 mV misses the aim of 46 mV by 0.4 mV. Position 4 limits it: at ss its
gain is 12 % below that of the end positions, against 3 % at ff. Biasing the middle
positions apart from the ends through the slice's bias port, with less tail current
at positions 3 to 5 whose decisions are faster anyway, is the next step that this
points to. It has not been simulated.
