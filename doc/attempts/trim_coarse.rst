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
