"""Fine plate and reference-line errors at PHI2 against their settled values."""

import numpy as np

from scripts import timing

PERIOD = 12.5e-9
FIRST_EDGE = 6.25e-9
SETTLED_BEFORE_CLK = 0.2e-9

# last cycle of each group of the probe deck, which has settled into its pattern
GROUPS = {"calibration, range 4": 5, "range 0": 9, "range 4": 13, "range 7": 17}


def value_at(time, wave, instant):
    """Linear interpolation of a wave at one instant."""
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"instant {instant:.3e} s outside the run")
    return float(np.interp(instant, time, wave))


def cycle_instants(time, clock, refon, phi2, cycle, vdd):
    """PHI2, REFON closing and the settled instant of one cycle, from its sampling edge."""
    start = FIRST_EDGE + cycle * PERIOD
    end = start + PERIOD / 2

    def first(wave, after, before):
        edges = timing.crossings(time, wave, vdd / 2, rising=True)
        edges = edges[(edges > after) & (edges < before)]
        if edges.size != 1:
            raise ValueError(f"cycle {cycle}: {edges.size} rising edges where one belongs")
        return edges[0]

    rise = first(phi2, start, end + PERIOD / 2)
    close = first(refon, start, rise)
    clock_rise = first(clock, start, start + PERIOD)
    return rise, close, clock_rise - SETTLED_BEFORE_CLK


def slot_errors(time, waves, instants):
    """Line, bottom-plate and top-plate errors of one slot at PHI2, and the plate ratio.

    waves holds REFP, REFN, BP, BN, GP and GN; each error is the difference at PHI2 less
    its settled value. The top-plate error is referred to the input by the ratio of the
    top-plate step to the bottom-plate step from REFON closing to the settled instant.
    """
    phi2, close, settled = instants
    refp, refn, bp, bn, gp, gn = waves
    line = refp - refn
    bottom = bp - bn
    top = gp - gn
    step_bottom = value_at(time, bottom, settled) - value_at(time, bottom, close - 20e-12)
    step_top = value_at(time, top, settled) - value_at(time, top, close - 20e-12)
    return {
        "line": value_at(time, line, phi2) - value_at(time, line, settled),
        "bottom": value_at(time, bottom, phi2) - value_at(time, bottom, settled),
        "top": value_at(time, top, phi2) - value_at(time, top, settled),
        "step_bottom": step_bottom,
        "step_top": step_top,
    }


def referred(errors, ratio):
    """Top-plate error referred to the input."""
    if not 0.3 < ratio < 1.0:
        raise ValueError(f"top-plate ratio {ratio:.3f} is not that of a sampling capacitor")
    return errors["top"] / ratio
