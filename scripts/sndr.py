"""SNDR of a coherent quantizer record."""

import sys

import numpy as np

LSB = 0.05
CODES = 32
SAMPLES = 4096
SIGNAL_BIN = 491


def read_codes(path, samples=SAMPLES):
    """Codes, one integer a line; fails on a garbled, out-of-range or wrong-length record."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: unreadable code file ({error})") from error
    try:
        codes = np.array([int(line) for line in lines])
    except ValueError as error:
        raise ValueError(f"{path}: a line is not an integer code ({error})") from error
    if codes.size != samples:
        raise ValueError(f"{path}: expected {samples} codes, found {codes.size}")
    if np.any((codes < 0) | (codes >= CODES)):
        raise ValueError(f"{path}: codes outside 0 to {CODES - 1}")
    return codes


def to_volts(codes):
    """Differential volts at the centre of each code."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or np.any((codes < 0) | (codes >= CODES)):
        raise ValueError(f"codes must be a list of integers from 0 to {CODES - 1}")
    return (codes - 15.5) * LSB


def power_spectrum(record):
    """One-sided power of each bin, so that the bins add up to the mean square."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 16 or not np.all(np.isfinite(record)):
        raise ValueError("the record must be a finite list of at least 16 samples")
    spectrum = np.abs(np.fft.rfft(record)) ** 2 / record.size ** 2
    spectrum[1:] *= 2.0
    if record.size % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def amplitude(record, signal_bin=SIGNAL_BIN):
    """Peak amplitude of the tone in signal_bin."""
    spectrum = power_spectrum(record)
    check_bin(spectrum, signal_bin)
    return float(np.sqrt(2.0 * spectrum[signal_bin]))


def sndr_db(record, signal_bin=SIGNAL_BIN):
    """Signal to noise and distortion, no window, every bin but DC and the signal counted."""
    spectrum = power_spectrum(record)
    check_bin(spectrum, signal_bin)
    signal = spectrum[signal_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0.0 or rest <= 0.0:
        raise ValueError("the record has no signal or no noise in its spectrum")
    return float(10.0 * np.log10(signal / rest))


def check_bin(spectrum, signal_bin):
    if not 0 < signal_bin < spectrum.size - 1:
        raise ValueError(f"signal bin {signal_bin} lies outside the record's spectrum")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: sndr.py CODES")
    print(f"reading {sys.argv[1]}")
    volts = to_volts(read_codes(sys.argv[1]))
    print(f"signal amplitude {amplitude(volts) * 1000:.1f} mV peak")
    print(f"sndr_db = {sndr_db(volts):.3f}")


if __name__ == "__main__":
    main()
