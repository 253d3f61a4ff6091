Design notes
============

These notes keep each design failure met while building the quantizer, with its cause
and its fix, and the run-time figures that steer the benches.

Sampling clocks inverted
------------------------

The first whole-quantizer run gave 30 code errors in 34 levels at tt. The input
capacitors of every first-stage comparator held the references, not the input. The
control block had one inverter too many after each sampling NAND, so SMP was high while
CLK was low and SMPC, the calibration path, was on whenever CAL was low. Each phase is
now one NAND and one driver, with the complement taken from the driver.

REFON equal to SMPI
-------------------

The same run showed every fine comparator following the sign of the input whatever the
range. REFON was made from SMPI through two inverters, so the bottom plates reached the
references while they tracked the input and floated afterwards. REFON is now SMPI
through one inverter, so it rises one gate after the input switches open.

PHI2 too early
--------------

With the clocks mended, the fine decisions at tt came 0.3 ns after DONE1, before the
range gates and the bottom plates had settled, and fine comparators 2 and 3 gave wrong
bits 25 to 40 mV from their thresholds. The starved node of the PHI2 delay carries
32 fF instead of 18 fF. With 50 fF the fine bits were right but PHI2 came 2.7 ns after
DONE1 and DONE2 4.1 ns after the sampling edge at tt, too slow for the slow corner.

End thresholds moved by the sampling switches
---------------------------------------------

With every clock in place, convert at tt still gave codes 3 and 28 for the levels 25 mV
inside thresholds 4 and 28, and delay gave wrong codes 12.5 mV inside them. A debug deck
made from the delay bench (inputs at +587.5 mV and -587.5 mV, tt, 1.8 V) saved the held
gates of the end comparators. Their differential moved by 22.7 mV between the sampling
edge and the decision, against the input, while comparator 4 moved by less than 1 mV.
Three faults added up:

* REFON rose one gate after SMPI fell, while the input pfets were still on, so the fine
  bottom plates shorted VINP to their taps for about 0.1 ns.
* PHI1 rose with SMPB and before SMPIB, so the tail kicked gates whose switches still
  conducted, and the kicked charge split between the 500 ohm input and the ladder
  unequally.
* The first-stage switches (nfet w=2, pfet w=6 l=0.35) were five times wider than a
  65 fF hold needs. The pfets of ten slices kicked VINP by 130 mV and the taps by 70 mV
  as they opened, and each hold cap followed its own source for as long as its pfet
  lagged.

REFON now rises from SMPIB through a NOR with the early track request, and PHI1 rises
from a NAND of SMPB, SMPIB and SMPCB, so no gate is kicked before every switch is off.
These two moved the error to 19.7 mV. The switches are now nfet w=1 and pfet w=1.5
(l=0.35, the least for the lvt pfet), which hold 65 fF to 0.3 ns at tt, and the error
fell to 3.4 mV. DONE2 came 3.74 ns after the sampling edge at tt, 1.8 V, in the same deck.

Calibration moved the first-stage thresholds
--------------------------------------------

The first ramp runs calibrated every comparator, and the fine thresholds came out
right, but the first-stage thresholds moved toward zero after calibration: threshold
28 sat at +543 to +556 mV at tt, and at ff comparator 7 ran its counter to code 0 and
set its error bit. The slices alone calibrated to 2.1 mV or better at ss in offset_coarse,
so the fault lay in the whole quantizer. In calibration the input capacitors sample the
comparator's own taps, while the input switches stay open with their bodies on VINP.
With the ramp's first level on VINP (about 0.5 V) the open pfet of comparator 7 had
its p+ drain at 1.2 V and its n-well at 0.5 V. The same holds, the other way round, for
the open calibration switches in normal conversion and for the fine slices' input and
reference switches. The junctions leak the held gates and the ladder taps, most at ff
and 85 C. Every switch body now sits on a rail. The ramp runs that gave these figures
were made while the switches were being changed, on the slices of that moment; the
ramp figures in the README come from the sign-off run after the change.
