"""Ramp histogram of the calibrated quantizer."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import quantizer_codes as qc
from scripts import ramp

FS = 80e6
SAMPLES = 128
COMPARATORS = ["C1", "C2", "C3", "C4", "C5", "C6", "C7", "F1", "F2", "F3"]
PINS = [f"v(C{m})" for m in range(1, 8)] + [f"v(F{m})" for m in range(1, 4)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.dat"))
    args = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1.0 / FS

    # Read the run
    reported = [f"v(REPORTED{name})" for name in COMPARATORS]
    applied = [f"v(APPLIED{name})" for name in COMPARATORS]
    status = ["v(RAMP)", "v(CAL)", "v(READY)", "v(ERRORS)"]
    time, columns = ramp.read_columns(args.data, PINS + status + reported + applied)
    print(f"read {len(time)} points up to {time[-1] * 1e9:.1f} ns from {args.data}")

    # Report the calibration
    cal_rise = ramp.first_rise(time, columns["v(CAL)"], vdd / 2)
    ready_rise = ramp.first_rise(time, columns["v(READY)"], vdd / 2)
    reads = ramp.calibration_reads(cal_rise, ready_rise, period)
    check = ready_rise + 0.5 * period
    errors = int(round(ramp.value_at(time, columns["v(ERRORS)"], check)))
    print(f"CAL rose at {cal_rise * 1e9:.2f} ns, READY at {ready_rise * 1e9:.2f} ns after {reads} reads")
    mismatches = 0
    codes = []
    for bit, (name, left, right) in enumerate(zip(COMPARATORS, reported, applied)):
        code = ramp.value_at(time, columns[left], check)
        pins = ramp.value_at(time, columns[right], check)
        codes.append(int(round(code)))
        flag = (errors >> bit) & 1
        agree = abs(code - pins) < 0.25 and abs(code - round(code)) < 0.1
        mismatches += 0 if agree else 1
        note = "" if agree else "  pins disagree"
        print(f"comparator {name}: code {code:5.2f} at the sequencer, {pins:5.2f} at the pins, error {flag}{note}")
    if mismatches:
        sys.exit(f"ramp: {mismatches} trim lanes differ from the codes the sequencer reported")
    trimmed = [code for bit, code in enumerate(codes) if not (errors >> bit) & 1]
    # CAL falls on the read after the last counter stopped
    if trimmed and reads not in (min(max(trimmed) + 2, 64), 64):
        print(f"warning: {reads} reads do not match the highest code {max(trimmed)}")

    # Convert the ramp
    ready_cycle = int(np.floor(ready_rise / period))
    got = qc.pin_codes(time, np.column_stack([columns[name] for name in PINS]),
                       qc.capture_edges(ready_cycle, args.samples, FS), vdd)
    sampling = (ready_cycle + 0.5 + np.arange(args.samples)) * period
    levels = np.array([ramp.value_at(time, columns["v(RAMP)"], t) - 0.8 for t in sampling])
    want = qc.ideal_code(levels)
    for index, (level, expected, code) in enumerate(zip(levels, want, got)):
        mark = "" if expected == code else "  off"
        print(f"sample {index:3d}  input {level * 1000:+7.1f} mV  expected {expected:2d}  code {code:2d}{mark}")
    hits = ramp.histogram(got)
    print("hits by code " + " ".join(str(count) for count in hits))

    # Print the figures
    fewest, most = ramp.hit_range(got)
    print(f"calibration_reads = {reads}")
    print(f"error_flags = {bin(errors).count('1')}")
    print(f"trim_mismatches = {mismatches}")
    print(f"hits_min = {fewest}")
    print(f"hits_max = {most}")
    print(f"reversals = {ramp.reversals(got)}")


if __name__ == "__main__":
    main()
