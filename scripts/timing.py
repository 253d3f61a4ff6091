"""Edge times and conversion delays from sampled waveforms."""

import numpy as np


def crossings(time, wave, level, rising):
    """Times where wave crosses level in the given direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal, non-trivial vectors")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def conversion_delays(clock_falls, done_rises, period):
    """Delay from each sampling edge to the first DONE rise within the same period.

    A conversion whose DONE does not rise before the next sampling edge gets inf.
    """
    done_rises = np.asarray(done_rises, dtype=float)
    delays = []
    for edge in clock_falls:
        after = done_rises[(done_rises > edge) & (done_rises < edge + period)]
        delays.append(after[0] - edge if after.size else np.inf)
    return np.array(delays)


def output_window(time, pins, clock, level):
    """Edges of the held outputs against each sampling edge, as seen at the CLK pin.

    For each falling CLK edge with a rising edge after it, returns the earliest and the
    latest output edge after the sampling edge, both before that capture edge (nan where
    no output moved), and counts the output edges that fall between a capture edge and
    the next sampling edge, where the outputs must hold.
    """
    time = np.asarray(time, dtype=float)
    pins = np.asarray(pins, dtype=float)
    if pins.ndim != 2 or pins.shape[0] != time.size or pins.shape[1] == 0:
        raise ValueError("pins must hold one column a pin, one row a time point")
    falls = crossings(time, clock, level, rising=False)
    rises = crossings(time, clock, level, rising=True)
    edges = np.sort(np.concatenate([crossings(time, pins[:, n], level, rising)
                                    for n in range(pins.shape[1]) for rising in (True, False)]))
    earliest, latest, moved_in_hold = [], [], 0
    for fall in falls:
        captures = rises[rises > fall]
        if captures.size == 0:
            break
        capture = captures[0]
        inside = edges[(edges > fall) & (edges < capture)] - fall
        earliest.append(inside.min() if inside.size else np.nan)
        latest.append(inside.max() if inside.size else np.nan)
        following = falls[falls > capture]
        end = following[0] if following.size else time[-1]
        moved_in_hold += int(np.count_nonzero((edges > capture) & (edges < end)))
    return np.array(earliest), np.array(latest), moved_in_hold
