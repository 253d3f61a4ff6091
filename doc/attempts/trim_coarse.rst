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
======  ===============================================  ======  ======  ======  ==========

Attempt 3 is the slice in cells/coarse_slice.spice, and its row is the run
``signoff sim signoff/vouta.toml trim_coarse --corner tt,ss,ff`` on that file. It meets the row at ss by less than 2 %, and it slows the ss
decision with 12.5 mV overdrive from 0.94 ns to 0.99 ns. A lasting fix must narrow the
spread of Id/gm across corners, for example with the input pair nearer moderate
inversion, which has not been simulated.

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
