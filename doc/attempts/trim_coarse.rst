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

On the drawn slice
------------------

These figures are the row trim_coarse of ``signoff run signoff/coarse_slice.toml``,
which simulates the extracted slice (parasitics "c"). The shift is the bench's
sys_offset_mv, the largest centre of the trim range over the three positions.

======  ===============================================  ======  ======  ======  =========
Number  Drawn slice                                      tt      ss      ff      Shift, ss
======  ===============================================  ======  ======  ======  =========
1       first DRC-clean and matching drawing             26.1    20.6    30.9    15.4 mV
2       mirror partners on one track height, input       27.6    21.6    33.6    15.4 mV
        contacts strapped in met1 at the stub only
3       PHI1 track between LA and LB, PHI1 spines on     36.9    28.9    44.9    8.1 mV
        both sides, VALID stack moved to the row end
4       end dummies tied in li, hold gate lanes in       39.1    30.4    48.1    7.1 mV
        mirror order, hold spines of equal length
5       trim diffusions lined up on the gate side,       39.9    31.6    48.9    6.4 mV
        input S/D tracks 1 um apart
6       reference spines moved off the hold gate         40.9    32.6    49.4    5.6 mV
        spines
7       output spines moved away from XA and XB          42.6    32.6    51.1    2.9 mV
======  ===============================================  ======  ======  ======  =========

Attempt 7 is the drawing in layout/coarse_slice.py. Its trim range at ss is 75 mV at
position 1 and 69 mV at position 4, so it would miss 40 mV at ss even with no shift.
The XA and XB wiring (about 14 fF each) must be matched by a wider trim array.

With the narrowed input pair
----------------------------

These attempts start from the input pair w=8 l=0.225, tails w=20 and trim l=0.16. The
figures are the span, the largest step (step_max_mv) and the shift (sys_offset_mv) of
the bench on the extracted slice. Attempt 8 is ``signoff run signoff/coarse_slice.toml
-j 2``, attempts 9 to 11 are ``signoff sim signoff/coarse_slice.toml trim_coarse
--corner tt,ss,ff`` (ss and ff only for 10 and 11), and attempt 12 is the full run again.

======  ==============================  ============  ============  ============  ========
Number  Drawn slice                     tt            ss            ff            XA, XB
======  ==============================  ============  ============  ============  ========
8       new sizes, earlier routing,     43.1 / 1.55   35.4 / 1.50   48.6 / 1.70   12.5,
        0.42 um unit                    / 2.6         / 1.9         / 2.9         13.2 fF
9       XA and XB spines on met4,       44.6 / 1.60   37.1 / 1.40   50.9 / 1.75   11.4,
        stubs narrowed to 0.14 um       / 1.6         / 1.6         / 1.9         11.9 fF
10      XA stubs run to the XB lane,    not run       44.9 / 5.75   59.9 / 2.05   11.9,
        narrow XA and XB tracks,                      / 4.6         / 3.1         12.0 fF
        0.61 um unit
11      as 10, 0.55 um unit             not run       42.6 / 4.25   57.4 / 1.97   11.8,
                                                      / 3.1         / 3.1         11.9 fF
12      as 10, 0.50 um unit             not run       40.4 / 2.75   54.9 / 1.90   11.7,
                                                      / 2.9         / 2.9         11.8 fF
13      as 10, 0.52 um unit             49.4 / 1.77   41.4 / 3.50   55.9 / 1.93   11.7,
                                        / 2.9         / 2.6         / 2.9         11.9 fF
======  ==============================  ============  ============  ============  ========

Each cell reads span / step_max / shift in mV. Attempt 10 had 3 reversed carries at ss,
attempts 11 and 12 one each, and attempt 13 none. At ss the decision at positions 1 and
7 is still settling when the bench reads it, so a wider unit buys span at position 4
and loses monotonic carries at the end positions (see the design notes). Attempt 13 is
the drawing in layout/coarse_slice.py. It meets the 40 mV row at every corner and the
2.2 mV step at ff, and misses the 46 mV aimed for at ss by 4.6 mV. Its schematic gives
62.1, 51.4 and 70.4 mV at tt, ss and ff.

