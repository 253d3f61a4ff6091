"""Conversion delay of the delay bench, with every code checked."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import quantizer_codes as qc
from scripts import timing

THRESHOLDS = [(4, -1), (16, 1), (28, -1), (4, 1), (16, -1), (28, 1)]


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fs = float(os.environ.get("SIGNOFF_FS", "80e6"))
    period = 1.0 / fs
    time, values = qc.read_wrdata(os.path.join(run, "delay.dat"), 2 + qc.COARSE + qc.FINE)
    clock, done = values[:, 0], values[:, 1]

    # sampling edges of cycles 1 to 6
    falls = timing.crossings(time, clock, vdd / 2, rising=False)
    falls = falls[(falls > period) & (falls < 7 * period)]
    if falls.size != len(THRESHOLDS):
        raise SystemExit(f"expected {len(THRESHOLDS)} sampling edges, found {falls.size}")
    delays = timing.conversion_delays(falls, timing.crossings(time, done, vdd / 2, rising=True), period)

    # codes of the same conversions
    levels = [(k - 16) * qc.LSB + side * qc.LSB / 4 for k, side in THRESHOLDS]
    bits = qc.sample_bits(time, values[:, 2:], qc.capture_instants(1, len(levels), fs), vdd)
    got = qc.codes(bits)
    want = qc.ideal_code(levels)
    for level, expected, code, delay in zip(levels, want, got, delays):
        mark = "" if expected == code else "  wrong code"
        print(f"input {level * 1000:+7.1f} mV  expected {expected:2d}  code {code:2d}  delay {delay * 1e9:.3f} ns{mark}")

    if np.any(got != want) or not np.all(np.isfinite(delays)):
        print("a conversion gave a wrong code or no DONE2, so no finite delay is printed")
        print("delay_ns = inf")
        return
    print(f"delay_ns = {delays.max() * 1e9:.4f}")


if __name__ == "__main__":
    main()
