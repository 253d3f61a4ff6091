"""Quantizer codes from the bench flops or the held output pins."""

import numpy as np

COARSE = 7
FINE = 3
LSB = 0.05


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors: time and one value for each."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable wrdata file ({error})") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, data[:, 1::2]


def read_levels(time, values, instants, vdd):
    """Logic level of every column at each instant, and where it lies between 0.2 and 0.8 VDD."""
    instants = np.asarray(instants, dtype=float)
    if np.min(instants) < time[0] or np.max(instants) > time[-1]:
        raise ValueError("a sampling instant lies outside the simulated time")
    levels = np.array([[np.interp(t, time, column) for column in values.T] for t in instants])
    return (levels > 0.5 * vdd).astype(int), (levels > 0.2 * vdd) & (levels < 0.8 * vdd)


def sample_bits(time, values, instants, vdd):
    """Logic levels of every column at each instant; a level between 0.2 and 0.8 VDD fails."""
    bits, undecided = read_levels(time, values, instants, vdd)
    if np.any(undecided):
        raise ValueError(f"{int(undecided.sum())} flop outputs are between logic levels")
    return bits


def codes(bits):
    """Code = 4 x (coarse outputs high) + (fine outputs high), from rows of C1..C7, F1..F3."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != COARSE + FINE:
        raise ValueError("each row must hold C1..C7 and F1..F3")
    return 4 * bits[:, :COARSE].sum(axis=1) + bits[:, COARSE:].sum(axis=1)


def ideal_code(differential):
    """Code of an ideal 5-bit quantizer, threshold k at (k - 16) x 50 mV."""
    differential = np.asarray(differential, dtype=float)
    return np.clip(np.floor(differential / LSB + 16.0), 0, 31).astype(int)


def capture_instants(first_cycle, count, frequency, offset_fraction=0.25):
    """Times just after the rising CLK edges that capture cycles first_cycle onwards."""
    period = 1.0 / frequency
    cycles = np.arange(first_cycle, first_cycle + count)
    return (cycles + 1 + offset_fraction) * period


# Half-width of the window about each capture edge in which the held pins must not move
PIN_WINDOW = 0.3e-9


def capture_edges(first_cycle, count, frequency):
    """Rising CLK edges of the bench clock that capture cycles first_cycle onwards."""
    period = 1.0 / frequency
    return (np.arange(first_cycle, first_cycle + count) + 1) * period


def pin_bits(time, pins, edges, vdd, window=PIN_WINDOW):
    """Held pins C1..C7, F1..F3 read at each capture edge, as a flop on CLK takes them.

    Each pin is read `window` before and after the edge. Returns the bits read before
    each edge and, for each edge, whether any pin was between 0.2 and 0.8 VDD at either
    instant or differs between them; such a row has no defined code, as a flop that
    caught a moving pin would give none.
    """
    edges = np.asarray(edges, dtype=float)
    before, undecided_before = read_levels(time, pins, edges - window, vdd)
    after, undecided_after = read_levels(time, pins, edges + window, vdd)
    undecided = np.any(undecided_before | undecided_after, axis=1)
    return before, undecided | np.any(before != after, axis=1)


def pin_codes(time, pins, edges, vdd, window=PIN_WINDOW):
    """Codes read from the held pins at each capture edge, -1 where a pin moved across it."""
    bits, moved = pin_bits(time, pins, edges, vdd, window)
    got = codes(bits)
    got[moved] = -1
    return got
