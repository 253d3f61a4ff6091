"""Input kickback and sampling-edge skew of the kickback bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import datasheet
from scripts import quantizer_codes as qc

FS = 80e6
SOURCE_OHMS = 500.0
LEVELS = [-0.6125, 0.0125, 0.5875]
HELD = 3
SIGNAL_HZ = 9.6e6
SIGNAL_PEAK = 0.8 * 10 ** (-1 / 20)


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1.0 / FS
    time, values = qc.read_wrdata(os.path.join(run_dir, "kickback.dat"), 9 + qc.COARSE + qc.FINE)
    clock, vinp, vinn, sourcep, sourcen, top, smp, smpi, smpc = values[:, :9].T

    # codes of every conversion
    levels = np.repeat(LEVELS, HELD)
    bits = qc.sample_bits(time, values[:, 9:], qc.capture_instants(1, levels.size, FS), vdd)
    got = qc.codes(bits)
    want = qc.ideal_code(levels)
    print("codes " + " ".join(str(code) for code in got))
    if np.any(got != want):
        raise SystemExit(f"wrong codes, expected {' '.join(str(code) for code in want)}")

    # last cycle of each level, the source constant
    kicks, charges = {"VINP": [], "VINN": []}, {"VINP": [], "VINN": []}
    for block, level in enumerate(LEVELS):
        cycle = 1 + HELD * block + HELD - 1
        start, stop = cycle * period, (cycle + 1) * period
        for name, node, source in (("VINP", vinp, sourcep), ("VINN", vinn, sourcen)):
            kick, when = datasheet.peak_deviation(time, node, source, start, stop)
            steady, swing = datasheet.charge_swing(time, (source - node) / SOURCE_OHMS, start, stop)
            kicks[name].append(kick)
            charges[name].append(swing)
            print(f"input {level * 1000:+7.1f} mV  {name}  largest disturbance {kick * 1000:6.2f} mV"
                  f" at {(when - start) * 1e9:5.2f} ns after CLK rises  charge swing {swing * 1e15:5.1f} fC"
                  f"  net {steady * period * 1e15:+6.2f} fC")
    for name in ("VINP", "VINN"):
        print(f"kick_{name.lower()}_mv = {max(kicks[name]) * 1000:.3f}")
        print(f"charge_{name.lower()}_fc = {max(charges[name]) * 1e15:.2f}")

    # sampling edges after TOP
    skews = {"SMP": [], "SMPI": []}
    for cycle in range(1, 1 + levels.size):
        edge = (cycle + 0.5) * period
        for name, wave in (("SMP", smp), ("SMPI", smpi)):
            skews[name].append(datasheet.falling_skew(time, top, wave, vdd / 2, edge - 1e-9, edge + 2e-9))
    if np.ptp(smpc) > 0.1 * vdd:
        print("SMPC switches with CAL low")
    else:
        print("SMPC stays low with CAL low, so it has no edge to measure")
    worst = 0.0
    for name, values_s in skews.items():
        low, high = min(values_s) * 1e12, max(values_s) * 1e12
        worst = max(worst, abs(low), abs(high))
        print(f"{name} falls {low:.1f} to {high:.1f} ps after TOP")
        print(f"skew_{name.lower()}_ps = {high:.2f}")
    slope = 2 * np.pi * SIGNAL_HZ * SIGNAL_PEAK
    print(f"a 9.6 MHz input at -1 dBFS moves by up to {slope * 1e-6:.2f} mV/ns")
    print(f"skew_sample_error_mv = {slope * worst * 1e-12 * 1000:.3f}")


if __name__ == "__main__":
    main()
