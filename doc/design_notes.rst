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
