"""Plot the codes of a convert run against the input levels."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import quantizer_codes as qc

LEVELS = [-0.9] + [(code - 15.5) * qc.LSB for code in range(32)] + [0.9]


def main(run, output, vdd=1.8):
    print(f"reading {run}/convert.dat")
    time, values = qc.read_wrdata(os.path.join(run, "convert.dat"), qc.COARSE + qc.FINE)
    got = qc.pin_codes(time, values, qc.capture_edges(1, len(LEVELS), 80e6), vdd)
    levels = np.array(LEVELS) * 1000
    print("codes:", " ".join(str(code) for code in got))

    # draw codes over the ideal staircase
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(levels, qc.ideal_code(LEVELS), where="mid", color="0.6", label="ideal")
    axes.plot(levels, got, "o", markersize=3, label="transistors, tt")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("code")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
