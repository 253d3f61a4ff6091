Slack of the output logic
=========================

The rows flow_setup_slack and flow_hold_slack ask for no negative slack at the slow
and fast corners with a 5 % derate. The flow (flow/flow.sh) uses the kit's
sky130_fd_sc_hd Liberty at ss, 100 C, 1.60 V and at ff, -40 C, 1.95 V, and
flow/vouta_logic.sdc constrains the comparator outputs from the quantizer's window:
they arrive at most 5.0 ns after CLK falls and may change 0.3 ns after CLK rises at
the pin. Every figure below is ``make flow`` (or flow/flow.sh into a run folder of its
own) on the commit named, timed on the routed block with its extracted parasitics.
The fast corner meets both rows in every attempt.

Attempts
--------

======  ==============================================================  ========  ========
Number  Logic and flow                                                  Setup     Hold
                                                                        (slow)    (slow)
======  ==============================================================  ========  ========
1       sequencer as in the ramp benches, stock flow with the window    -0.626    -0.150
        constraints (flow branch, cba2c5a); clock trees of clkbuf_1
        or clkbuf_2 only moved the miss from setup to hold
        (-0.105 and -1.075 ns, -0.272 and -0.681 ns)
2       each decision only selects between counter results prepared     -0.836    not
        from the registers (e92c804); the repair after the clock tree   (before   routed
        stalled on the path into the CAL flop, and the run was          routing)
        stopped there
3       CAL and READY taken from the registered stop flags, so CAL      -0.197    -0.151
        falls one read after the last counter stops (deb18ba); the
        same figures with the repair run on the propagated tree
        (POST_CTS_TCL) and with a clock tree of clkbuf_16 only
4       held outputs (cells/output_hold.spice) and the window           -0.167    +0.930
        measured on them: settle by 5.0 ns after CLK falls, change
        no earlier than 0.5 ns after the next falling edge
        (``make flow`` on the uncommitted tree after 4c77ab5); the
        worst path runs from coarse[3] through four gates into a
        counter register
5       the same, with each counter's next value written as a           -0.215    +0.880
        selection by its decision between two prepared results;
        ABC merged the selection back into four levels (and4b,
        o211ai, o311ai, o41ai)
6       the selection in a module of its own, ``vouta_select``,         +0.184    +1.016
        kept by synthesis (ORFS reads slang with its hierarchy
        kept and flattens every module but those marked
        keep_hierarchy), so each decision passes one multiplexer
        (``make flow`` on the uncommitted tree after 4c77ab5; fast
        corner setup +0.808 ns, hold +0.276 ns)
======  ==============================================================  ========  ========

Attempts 4 to 6 belong to the held outputs, which changed the window that the first
three attempts were judged against. Attempt 6 closes both rows at both corners.
The CI of bb60c85 (``.ci/run`` on a clean clone) ran the same flow with the early
bound of 0.15 ns that the measured window gives: setup +0.184 ns and hold +1.016 ns
at the slow corner, setup +0.808 ns and hold +0.276 ns at the fast one, with clock
latencies of 0.73 to 0.87 ns and 0.29 to 0.35 ns. Both rows are met.

Cause of the first three misses
-------------------------------

At the slow corner the clock tree adds 0.72 to 0.87 ns between the clk pin and the
flops, while a comparator output may change 0.3 ns after the pin edge. Every path from
coarse and fine to a flop therefore needs about 0.5 ns of delay to hold, and the same
inputs reach the enables of the trim counters, whose setup window closes 1.25 ns after
the latest arrival less the flops' setup time and the clock uncertainty. The repair
pads the ten input-register paths with a 1.2 ns delay cell and loses setup on them,
and it cannot pad the counter paths without losing setup there as well. In the last
attempt the worst setup path is fine[2] to its input register (-0.197 ns) and the
worst hold path is coarse[3] to its input register (-0.151 ns).

The next step is a sequencer that steps its counters from the registered decisions,
one cycle later, and moves a stopped counter back by the one code it overshot, so that
only the ten input flops see the comparator window and can take the padding. It
changes the cycle-by-cycle behaviour that the ramp and offset benches rely on, so it
was not made in this step.
