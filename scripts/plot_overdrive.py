"""Plot conversion delay against input overdrive."""

import argparse
import glob
import os
import sys

import numpy as np


def read_rows(folder):
    """Rows of every overdrive_rows.csv below folder: threshold, overdrive, code, expected, delay."""
    paths = sorted(glob.glob(os.path.join(folder, "**", "overdrive_rows.csv"), recursive=True))
    if not paths:
        raise SystemExit(f"no overdrive_rows.csv below {folder}")
    rows = []
    for path in paths:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        if data.shape[1] != 5:
            raise SystemExit(f"{path}: expected 5 columns, found {data.shape[1]}")
        rows.append(data)
    return np.vstack(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a folder holding the overdrive runs, at any depth")
    parser.add_argument("output")
    parser.add_argument("--label", default="ss, 1.71 V, -40 C")
    args = parser.parse_args()

    # print the rows
    rows = read_rows(args.folder)
    for threshold, overdrive, code, expected, delay in rows:
        shown = f"{delay * 1e9:.3f} ns" if np.isfinite(delay) else "none"
        print(f"threshold {threshold:2.0f}  overdrive {overdrive * 1e3:+9.4f} mV  code {code:2.0f}"
              f"  expected {expected:2.0f}  delay {shown}")

    # draw one line for each threshold and side
    try:
        import matplotlib
    except ImportError:
        sys.exit("matplotlib is not installed, so no plot was written")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for threshold in np.unique(rows[:, 0]):
        for sign, marker, side in ((1, "o", "above"), (-1, "s", "below")):
            pick = (rows[:, 0] == threshold) & (np.sign(rows[:, 1]) == sign) & np.isfinite(rows[:, 4])
            order = np.argsort(np.abs(rows[pick, 1]))
            axes.semilogx(np.abs(rows[pick, 1])[order], rows[pick, 4][order] * 1e9, marker=marker,
                          markersize=4, label=f"threshold {threshold:.0f}, {side}")
    axes.axhline(6.25, color="0.6", linewidth=0.8)
    axes.set_xlabel("overdrive from the measured threshold (V)")
    axes.set_ylabel("sampling edge to DONE2 (ns)")
    axes.set_title(args.label, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
