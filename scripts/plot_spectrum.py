"""Plot the spectrum of a model run's sine record."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import sndr

FS = 80e6
FULL_SCALE = 0.8


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_spectrum.py CODES TITLE OUT.png")
    codes_path, title, out = sys.argv[1:]
    print(f"reading {codes_path}")
    volts = sndr.to_volts(sndr.read_codes(codes_path))
    spectrum = sndr.power_spectrum(volts)
    figure = sndr.sndr_db(volts)

    # Scale to a full-scale sine
    level = 10 * np.log10(np.maximum(spectrum, 1e-20) / (FULL_SCALE ** 2 / 2))
    frequency = np.arange(spectrum.size) * FS / volts.size

    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(frequency[1:] / 1e6, level[1:], linewidth=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-100, 5)
    axis.set_xlim(0, FS / 2e6)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"{title}, SNDR {figure:.2f} dB", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}, SNDR {figure:.2f} dB")


if __name__ == "__main__":
    main()
