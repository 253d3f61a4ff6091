"""Memory of the previous sample in the first-stage holds.

Each first-stage comparator holds four nodes: GIP and GIN from the input, GRP and GRN from
the ladder taps. Its decision is on (GIP - GIN) - (GRP - GRN). The memory of a pair is how
far its held difference, after a far jump, lies from the same level's steady state, where
the level follows itself as in calibration.
"""

import numpy as np

from scripts import timing

# PHI1 at a tenth of VDD: every sampling switch is off, and the tail has not yet kicked
# the gates.
STROBE_FRACTION = 0.1


def sampled_differences(time, phi1, holds, sampling_edges, vdd):
    """Input and reference pair differences of every comparator at each conversion's strobe.

    holds has four columns a comparator, GIP, GIN, GRP and GRN. Returns two arrays,
    conversions by comparators, in volts. A conversion without a strobe before the next
    sampling edge raises ValueError.
    """
    time = np.asarray(time, dtype=float)
    holds = np.asarray(holds, dtype=float)
    if holds.ndim != 2 or holds.shape[1] % 4 or holds.shape[0] != time.size:
        raise ValueError("holds must have four columns a comparator and one row a time point")
    rises = timing.crossings(time, phi1, STROBE_FRACTION * vdd, rising=True)
    edges = np.asarray(sampling_edges, dtype=float)
    period = np.inf if edges.size < 2 else np.min(np.diff(edges))
    instants = []
    for edge in edges:
        after = rises[(rises > edge) & (rises < edge + period)]
        if after.size == 0:
            raise ValueError(f"no PHI1 strobe within a period of the sampling edge at {edge * 1e9:.3f} ns")
        instants.append(after[0])
    values = np.array([np.interp(instants, time, holds[:, n]) for n in range(holds.shape[1])]).T
    inputs = values[:, 0::4] - values[:, 1::4]
    references = values[:, 2::4] - values[:, 3::4]
    return inputs, references


def memory(differences, steady_rows, jump_rows):
    """Largest deviation of the jump rows from their steady row, for each comparator.

    steady_rows[n] is the steady conversion of level n and jump_rows[n] its conversions
    after far jumps.
    """
    differences = np.asarray(differences, dtype=float)
    if len(steady_rows) != len(jump_rows):
        raise ValueError("one list of jump rows is needed for each steady row")
    worst = np.zeros(differences.shape[1])
    for steady, jumps in zip(steady_rows, jump_rows):
        for jump in jumps:
            worst = np.maximum(worst, np.abs(differences[jump] - differences[steady]))
    return worst
