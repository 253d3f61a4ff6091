"""Datasheet measurements from sampled waveforms and histograms."""

import numpy as np

from scripts import timing


def delay_trend(overdrives, delays):
    """Least-squares fit of delay against log10(overdrive): (seconds a decade, intercept).

    The slope is positive when the delay grows as the overdrive shrinks.
    """
    overdrives = np.asarray(overdrives, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if overdrives.shape != delays.shape or overdrives.size < 2:
        raise ValueError("need at least two overdrives, each with its delay")
    if np.any(overdrives <= 0) or not np.all(np.isfinite(delays)):
        raise ValueError("overdrives must be positive and delays finite")
    if np.unique(overdrives).size < 2:
        raise ValueError("overdrives must differ")
    slope, intercept = np.polyfit(np.log10(overdrives), delays, 1)
    return -slope, intercept


def overdrive_for_delay(trend, delay):
    """Overdrive at which the fitted trend reaches delay."""
    per_decade, intercept = trend
    if per_decade <= 0:
        raise ValueError("the delay does not grow as the overdrive shrinks")
    return 10 ** ((intercept - delay) / per_decade)


def window(time, start, stop):
    """Index mask of start <= time <= stop; fails on an empty or out-of-range window."""
    time = np.asarray(time, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the simulated time")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise ValueError("fewer than two points in the window")
    return mask


def peak_deviation(time, wave, reference, start, stop):
    """Largest |wave - reference| between start and stop, and the time it occurs."""
    mask = window(time, start, stop)
    deviation = np.abs(np.asarray(wave)[mask] - np.asarray(reference)[mask])
    index = int(np.argmax(deviation))
    return float(deviation[index]), float(np.asarray(time)[mask][index])


def charge_swing(time, current, start, stop):
    """Steady current and peak-to-peak charge of a current between start and stop.

    The steady part is the mean current of the window, removed before the charge is
    summed, so the swing is the charge that flows in and back within the window.
    """
    mask = window(time, start, stop)
    t = np.asarray(time, dtype=float)[mask]
    i = np.asarray(current, dtype=float)[mask]
    if not np.all(np.isfinite(i)):
        raise ValueError("current that is not finite")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    steady = charge[-1] / (t[-1] - t[0])
    charge -= steady * (t - t[0])
    return steady, float(charge.max() - charge.min())


def falling_skew(time, first, second, level, start, stop):
    """Time from first's falling crossing of level to second's, both between start and stop."""
    edges = []
    for wave in (first, second):
        falls = timing.crossings(time, wave, level, rising=False)
        falls = falls[(falls >= start) & (falls <= stop)]
        if falls.size != 1:
            raise ValueError(f"expected one falling edge in the window, found {falls.size}")
        edges.append(falls[0])
    return edges[1] - edges[0]


def dnl(hits):
    """DNL in LSB of codes 1 to 30 from a ramp histogram, the end codes left out."""
    hits = np.asarray(hits, dtype=float)
    if hits.ndim != 1 or hits.size < 4:
        raise ValueError("a histogram needs at least four codes")
    inner = hits[1:-1]
    if inner.sum() <= 0:
        raise ValueError("no hits inside the end codes")
    return inner / inner.mean() - 1.0
