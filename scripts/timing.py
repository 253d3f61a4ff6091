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
