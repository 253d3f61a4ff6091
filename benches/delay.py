"""Conversion delay and memory of the delay bench, with every code checked."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import memory as mem
from scripts import quantizer_codes as qc
from scripts import timing

THRESHOLDS = [(4, -1), (16, 1), (28, -1), (4, 1), (16, -1), (28, 1)]
FAR = 0.775

# Levels of THRESHOLDS that the memory cycles repeat. The level at the middle threshold
# sets the input pair's memory, where both switch devices are weakest, and the end level
# sets the reference pair's, where the lines swing furthest. Every conversion measures
# all seven first-stage holds. The end level comes first, so that the input still jumps
# by 1.39 V during the last delay conversion, as it did with all six levels.
MEMORY = [0, 1]


def input_levels():
    """Differential input of cycles 1 to 12, a far jump before each near-threshold level."""
    levels = []
    for k, side in THRESHOLDS:
        level = (k - 16) * qc.LSB + side * qc.LSB / 4
        levels += [-FAR if level > 0 else FAR, level]
    return levels


def memory_levels():
    """Differential input of cycles 13 to 18: a far jump from each level's own side, then the level twice."""
    levels = []
    for n in MEMORY:
        level = input_levels()[2 * n + 1]
        levels += [FAR if level > 0 else -FAR, level, level]
    return levels


def memory_rows():
    """Conversion rows, from cycle 1, of each level's steady state and of its far-jump conversions."""
    steady = [len(input_levels()) + 3 * k + 2 for k in range(len(MEMORY))]
    jumps = [[2 * n + 1, len(input_levels()) + 3 * k + 1] for k, n in enumerate(MEMORY)]
    return steady, jumps


def report_memory(run, time, falls, vdd):
    """Print the memory of the input and reference pairs of every first-stage comparator."""
    columns = 1 + 4 * qc.COARSE
    mtime, values = qc.read_wrdata(os.path.join(run, "memory.dat"), columns)
    if mtime.size != time.size or np.any(mtime != time):
        raise SystemExit("memory.dat and delay.dat do not share their time points")
    inputs, references = mem.sampled_differences(time, values[:, 0], values[:, 1:], falls, vdd)
    steady, jumps = memory_rows()
    input_memory = mem.memory(inputs, steady, jumps)
    reference_memory = mem.memory(references, steady, jumps)
    print("memory after a far jump against the steady state, at the PHI1 strobe:")
    for m in range(qc.COARSE):
        print(f"  comparator {m + 1}  input pair {input_memory[m] * 1e3:6.3f} mV"
              f"  reference pair {reference_memory[m] * 1e3:6.3f} mV")
    print(f"memory_input_mv = {input_memory.max() * 1e3:.4f}")
    print(f"memory_reference_mv = {reference_memory.max() * 1e3:.4f}")
    print(f"memory_mv = {max(input_memory.max(), reference_memory.max()) * 1e3:.4f}")


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fs = float(os.environ.get("SIGNOFF_FS", "80e6"))
    period = 1.0 / fs
    comparators = qc.COARSE + qc.FINE
    time, values = qc.read_wrdata(os.path.join(run, "delay.dat"), 2 + comparators)
    clock, done = values[:, 0], values[:, 1]
    pins = values[:, 2:]

    # conversions of cycles 1 to 12, a far jump before each near-threshold level, then at
    # 80 MS/s the memory cycles 13 to 18
    cycles = int(round((time[-1] - 2e-9) * fs))
    levels = input_levels()
    if cycles >= 1 + len(input_levels()) + len(memory_levels()):
        levels = levels + memory_levels()
    elif cycles != 1 + len(levels):
        raise SystemExit(f"the run ends after {cycles} cycles, neither 13 nor"
                         f" {1 + len(levels) + len(memory_levels())}")
    measured = np.arange(1, len(input_levels()), 2)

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
        kind = "far " if abs(level) == FAR else "near"
        print(f"{kind} input {level * 1000:+7.1f} mV  expected {expected:2d}  code {code:2d}"
              f"  delay {delay * 1e9:.3f} ns{mark}")

    # window of the held outputs C1..C7 and F1..F3 at the pins
    earliest, latest, moved = timing.output_window(time, pins, clock, vdd / 2)
    print(f"held outputs: earliest change {np.nanmin(earliest) * 1e9:.3f} ns and latest"
          f" {np.nanmax(latest) * 1e9:.3f} ns after the sampling edge, capture edge"
          f" {period / 2 * 1e9:.3f} ns after it, {moved} changes between capture and sampling")

    if len(levels) > len(input_levels()):
        report_memory(run, time, falls, vdd)
    else:
        print("memory: the memory cycles run at 80 MS/s only, so no memory figure at this rate")

    if np.any(got != want) or not np.all(np.isfinite(delays)):
        print("a conversion gave a wrong code or no DONE2, so no finite delay is printed")
        print("delay_ns = inf")
        return
    print(f"delay_ns = {delays[measured].max() * 1e9:.4f}")


if __name__ == "__main__":
    main()
