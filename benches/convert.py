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
    # the held pins C1..C7, F1..F3 at each capture edge; -1 where one moved across it
    got = qc.pin_codes(time, values, qc.capture_edges(1, len(LEVELS), 80e6), vdd)
    want = qc.ideal_code(LEVELS)
    for level, expected, code in zip(LEVELS, want, got):
        mark = "" if expected == code else "  wrong"
        print(f"input {level * 1000:+7.1f} mV  expected {expected:2d}  code {code:2d}{mark}")
    print(f"code_errors = {int((got != want).sum())}")


if __name__ == "__main__":
    main()
