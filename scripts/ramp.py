"""Ramp histogram and calibration status."""

import numpy as np

CODES = 32


def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns time and a dictionary of the named columns.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable wrdata file ({error})") from error
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no vector names in the first line")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(missing)}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, {name: data[:, header.index(name)] for name in names}


def first_rise(time, wave, level):
    """Time of the first upward crossing of level; fails if wave never crosses it."""
    above = np.asarray(wave) > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise ValueError("the signal never rises through its threshold")
    i = index[0]
    t0, t1 = time[i], time[i + 1]
    v0, v1 = wave[i], wave[i + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, wave, instant):
    """Value of wave at instant, which must lie inside the simulated time."""
    if instant < time[0] or instant > time[-1]:
        raise ValueError(f"instant {instant:.4g} s lies outside the simulated time")
    return float(np.interp(instant, time, wave))


def histogram(codes):
    """Hits of every code 0..31; a code outside that range fails."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty sequence")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be integers")
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError(f"a code lies outside 0..{CODES - 1}")
    return np.bincount(codes, minlength=CODES)


def hit_range(codes):
    """Fewest and most hits of any code, a missing code counting as zero hits."""
    hits = histogram(codes)
    return int(hits.min()), int(hits.max())


def reversals(codes):
    """Number of code decreases from one sample to the next."""
    histogram(codes)
    return int(np.sum(np.diff(np.asarray(codes)) < 0))


def calibration_reads(cal_rise, ready_rise, period):
    """Reads between the CLK edge that raised CAL and the one that raised READY."""
    if ready_rise <= cal_rise:
        raise ValueError("READY rose before CAL")
    return int(np.floor(ready_rise / period) - np.floor(cal_rise / period))
