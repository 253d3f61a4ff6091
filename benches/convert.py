"""Code errors of the convert bench."""

import os
import sys

sys.path.insert(0, os.getcwd())
from scripts import quantizer_codes as qc

LEVELS = [-0.9] + [(code - 15.5) * qc.LSB for code in range(32)] + [0.9]


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, values = qc.read_wrdata(os.path.join(run, "convert.dat"), qc.COARSE + qc.FINE)
    bits = qc.sample_bits(time, values, qc.capture_instants(1, len(LEVELS), 80e6), vdd)
    got = qc.codes(bits)
    want = qc.ideal_code(LEVELS)
    for level, expected, code in zip(LEVELS, want, got):
        mark = "" if expected == code else "  wrong"
        print(f"input {level * 1000:+7.1f} mV  expected {expected:2d}  code {code:2d}{mark}")
    print(f"code_errors = {int((got != want).sum())}")


if __name__ == "__main__":
    main()
