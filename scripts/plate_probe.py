"""Fine plate errors at PHI2 against their settled values.

The fine bottom plates are the reference lines, so one wave a side serves both.
"""

import numpy as np

from scripts import timing

PERIOD = 12.5e-9
FIRST_EDGE = 6.25e-9
SETTLED_BEFORE_CLK = 0.2e-9
# the plates float with their switch charge this long after the input switches open,
# before any range gate closes
FLOAT_AFTER = 0.3e-9
# smallest plate step from which the top-plate ratio is taken
MIN_STEP = 0.02

# last cycle of each group of the probe deck, which has settled into its pattern
GROUPS = {"calibration, range 4": 5, "range 0": 9, "range 4": 13, "range 7": 17}


def value_at(time, wave, instant):
    """Linear interpolation of a wave at one instant."""
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"instant {instant:.3e} s outside the run")
    return float(np.interp(instant, time, wave))


def cycle_instants(time, clock, smpf, phi2, cycle, vdd):
    """PHI2, the floating plates and the settled instant of one cycle, from its sampling edge."""
    start = FIRST_EDGE + cycle * PERIOD
    end = start + PERIOD / 2

    def first(wave, rising, after, before):
        edges = timing.crossings(time, wave, vdd / 2, rising=rising)
        edges = edges[(edges > after) & (edges < before)]
        if edges.size != 1:
            raise ValueError(f"cycle {cycle}: {edges.size} edges where one belongs")
        return edges[0]

    rise = first(phi2, True, start, end + PERIOD / 2)
    release = first(smpf, False, start, rise)
    clock_rise = first(clock, True, start, start + PERIOD)
    return rise, release + FLOAT_AFTER, clock_rise - SETTLED_BEFORE_CLK


def slot_errors(time, waves, instants):
    """Plate and top-plate errors of one slot at PHI2, and their steps.

    waves holds REFP, REFN, GP and GN; each error is the difference at PHI2 less its
    settled value. The steps run from the floating plates to the settled instant.
    """
    phi2, floating, settled = instants
    refp, refn, gp, gn = waves
    plate = refp - refn
    top = gp - gn
    return {
        "plate": value_at(time, plate, phi2) - value_at(time, plate, settled),
        "top": value_at(time, top, phi2) - value_at(time, top, settled),
        "step_plate": value_at(time, plate, settled) - value_at(time, plate, floating),
        "step_top": value_at(time, top, settled) - value_at(time, top, floating),
    }


def plate_ratio(cycles):
    """Top-plate to plate ratio, from the cycle whose plates step furthest."""
    widest = max(cycles, key=lambda errors: abs(errors["step_plate"]))
    if abs(widest["step_plate"]) < MIN_STEP:
        raise ValueError(f"no plate step of {MIN_STEP * 1e3:.0f} mV to take the top-plate ratio from")
    return widest["step_top"] / widest["step_plate"]


def referred(errors, ratio):
    """Top-plate error referred to the input."""
    if not 0.3 < ratio < 1.0:
        raise ValueError(f"top-plate ratio {ratio:.3f} is not that of a sampling capacitor")
    return errors["top"] / ratio
