"""Plot the code histogram and DNL of a ramp run."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import datasheet
from scripts import quantizer_codes as qc
from scripts import ramp

FS = 80e6
SAMPLES = 128
PINS = [f"v(C{m})" for m in range(1, 8)] + [f"v(F{m})" for m in range(1, 4)]


def ramp_codes(path, vdd, samples=SAMPLES):
    """Codes of the samples that follow READY in a ramp bench's ramp.dat."""
    time, columns = ramp.read_columns(path, PINS + ["v(READY)"])
    ready_cycle = int(np.floor(ramp.first_rise(time, columns["v(READY)"], vdd / 2) * FS))
    return qc.pin_codes(time, np.column_stack([columns[name] for name in PINS]),
                        qc.capture_edges(ready_cycle, samples, FS), vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the ramp's run folder, holding ramp.dat")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", default="tt")
    args = parser.parse_args()

    # histogram and DNL
    print(f"reading {args.run}/ramp.dat")
    codes = ramp_codes(os.path.join(args.run, "ramp.dat"), args.vdd)
    hits = ramp.histogram(codes)
    dnl = datasheet.dnl(hits)
    print("hits by code " + " ".join(str(count) for count in hits))
    print("DNL of codes 1 to 30 (LSB) " + " ".join(f"{value:+.2f}" for value in dnl))
    print(f"DNL from {dnl.min():+.2f} to {dnl.max():+.2f} LSB, resolution {1 / hits[1:-1].mean():.2f} LSB")

    # draw both panels
    try:
        import matplotlib
    except ImportError:
        sys.exit("matplotlib is not installed, so no plot was written")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.bar(np.arange(hits.size), hits, color="0.4")
    top.axhline(hits[1:-1].mean(), color="0.7", linewidth=0.8)
    top.set_ylabel("hits")
    top.set_title(f"{codes.size}-sample ramp after calibration, {args.label}", fontsize=9)
    bottom.bar(np.arange(1, hits.size - 1), dnl, color="C0")
    bottom.axhline(0, color="0.7", linewidth=0.8)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
