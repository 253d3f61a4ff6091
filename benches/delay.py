"""Conversion delay of the delay bench, with every code checked."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import quantizer_codes as qc
from scripts import timing

THRESHOLDS = [(4, -1), (16, 1), (28, -1), (4, 1), (16, -1), (28, 1)]
FAR = 0.775


def input_levels():
    """Differential input of cycles 1 to 12, a far jump before each near-threshold level."""
    levels = []
    for k, side in THRESHOLDS:
        level = (k - 16) * qc.LSB + side * qc.LSB / 4
        levels += [-FAR if level > 0 else FAR, level]
    return levels


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fs = float(os.environ.get("SIGNOFF_FS", "80e6"))
    period = 1.0 / fs
    comparators = qc.COARSE + qc.FINE
    time, values = qc.read_wrdata(os.path.join(run, "delay.dat"), 2 + comparators)
    clock, done = values[:, 0], values[:, 1]
    pins = values[:, 2:]

    # conversions of cycles 1 to 12, a far jump before each near-threshold level
    levels = input_levels()
    measured = np.arange(1, len(levels), 2)

    # sampling edges and delays
    falls = timing.crossings(time, clock, vdd / 2, rising=False)
    falls = falls[(falls > period) & (falls < (len(levels) + 1) * period)]
    if falls.size != len(levels):
        raise SystemExit(f"expected {len(levels)} sampling edges, found {falls.size}")
    delays = timing.conversion_delays(falls, timing.crossings(time, done, vdd / 2, rising=True), period)

    # codes of every conversion
    print(f"checking {len(levels)} conversions, delay taken from the {measured.size} near thresholds")
    got = qc.pin_codes(time, pins, qc.capture_edges(1, len(levels), fs), vdd)
    want = qc.ideal_code(levels)
    for index, (level, expected, code, delay) in enumerate(zip(levels, want, got, delays)):
        mark = "" if expected == code else "  wrong code"
        kind = "near" if index in measured else "far "
        print(f"{kind} input {level * 1000:+7.1f} mV  expected {expected:2d}  code {code:2d}"
              f"  delay {delay * 1e9:.3f} ns{mark}")

    # window of the held outputs C1..C7 and F1..F3 at the pins
    earliest, latest, moved = timing.output_window(time, pins, clock, vdd / 2)
    print(f"held outputs: earliest change {np.nanmin(earliest) * 1e9:.3f} ns and latest"
          f" {np.nanmax(latest) * 1e9:.3f} ns after the sampling edge, capture edge"
          f" {period / 2 * 1e9:.3f} ns after it, {moved} changes between capture and sampling")

    if np.any(got != want) or not np.all(np.isfinite(delays)):
        print("a conversion gave a wrong code or no DONE2, so no finite delay is printed")
        print("delay_ns = inf")
        return
    print(f"delay_ns = {delays[measured].max() * 1e9:.4f}")


if __name__ == "__main__":
    main()
