"""Model parameters from the block runs of the model bench."""

import numpy as np

from scripts import timing

CODES = (0, 15, 16, 31, 32, 47, 48, 63)


def read_blocks(path, columns):
    """Split an appended wrdata file into one (time, values) pair for each transient.

    A new block starts wherever time falls back.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable wrdata file ({error})") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    starts = np.concatenate(([0], np.nonzero(np.diff(data[:, 0]) < 0)[0] + 1, [len(data)]))
    return [(data[a:b, 0], data[a:b, 1::2]) for a, b in zip(starts[:-1], starts[1:])]


def read_trials(log_path, tag):
    """Rows 'tag code slot vin decision' that the search decks echo, in order."""
    rows = []
    with open(log_path) as log:
        for line in log:
            words = line.split()
            if words[:1] == [tag]:
                if len(words) != 5:
                    raise ValueError(f"{log_path}: garbled line {line.strip()!r}")
                rows.append((int(float(words[1])), int(words[2]), float(words[3]), float(words[4])))
    if not rows:
        raise ValueError(f"{log_path}: no '{tag}' lines")
    return rows


def thresholds(trials):
    """Final threshold of each (code, slot) search: the middle of the last bracket.

    Every trial halves the bracket, so the threshold lies between the highest input
    that read low and the lowest that read high.
    """
    high, low = {}, {}
    for code, slot, vin, decision in trials:
        key = (code, slot)
        if decision > 0:
            high[key] = min(high.get(key, np.inf), vin)
        else:
            low[key] = max(low.get(key, -np.inf), vin)
    result = {}
    for key in set(high) | set(low):
        if key not in high or key not in low:
            raise ValueError(f"search {key} never changed its decision")
        result[key] = (high[key] + low[key]) / 2
    return result


def decision_times(blocks, strobe_column, valid_columns, level):
    """Delay from the strobe's rise to each VALID's rise in every transient (inf if none)."""
    times = []
    for time, values in blocks:
        strobe = timing.crossings(time, values[:, strobe_column], level, rising=True)
        if strobe.size == 0:
            raise ValueError("a transient has no strobe edge")
        row = []
        for column in valid_columns:
            rises = timing.crossings(time, values[:, column], level, rising=True)
            rises = rises[rises > strobe[0]]
            row.append(rises[0] - strobe[0] if rises.size else np.inf)
        times.append(row)
    return np.array(times)


def fit_regeneration(overdrive, delay, smallest=1e-3, largest=0.2):
    """Fit delay = t0 + tau x ln(1 V / |overdrive|) over the trials between the bounds.

    Trials nearer than `smallest` are left out, since the search knows their overdrive
    only to its own resolution.
    """
    overdrive = np.abs(np.asarray(overdrive, dtype=float))
    delay = np.asarray(delay, dtype=float)
    use = (overdrive >= smallest) & (overdrive <= largest) & np.isfinite(delay)
    if use.sum() < 5:
        raise ValueError(f"only {int(use.sum())} trials to fit the decision time")
    slope, intercept = np.polyfit(np.log(1.0 / overdrive[use]), delay[use], 1)
    if slope <= 0:
        raise ValueError("the decision time does not grow as the overdrive falls")
    return intercept, slope


def regeneration_delay(t0, tau, overdrive):
    """Decision time of the fitted law at an overdrive in volts."""
    return t0 + tau * np.log(1.0 / np.maximum(np.abs(overdrive), 1e-12))
