"""Fine plate probe: errors left at PHI2 in calibration and at ranges 0, 4 and 7."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import plate_probe as probe
from scripts import quantizer_codes as qc


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        time, values = qc.read_wrdata(os.path.join(run, "probe.dat"), 16)
        # the plates sample on SMPF in conversion and on SMPFC in calibration
        clock, sample, phi2 = values[:, 0], np.maximum(values[:, 1], values[:, 2]), values[:, 3]
        results = {}
        ratios = {}
        for slot in (1, 2, 3):
            plates = values[:, 4 + 2 * (slot - 1):6 + 2 * (slot - 1)]
            tops = values[:, 10 + 2 * (slot - 1):12 + 2 * (slot - 1)]
            waves = [plates[:, 0], plates[:, 1], tops[:, 0], tops[:, 1]]
            for group, cycle in probe.GROUPS.items():
                instants = probe.cycle_instants(time, clock, sample, phi2, cycle, vdd)
                results[(slot, group)] = probe.slot_errors(time, waves, instants)
            ratios[slot] = probe.plate_ratio([results[(slot, group)] for group in probe.GROUPS])
    except ValueError as error:
        sys.exit(f"plate_probe: {error}")

    # Report every slot and group, in mV at PHI2 against the settled value
    print("errors at PHI2 against the settled value, mV: bottom plates (the lines), top plates referred to the input")
    worst = {}
    for (slot, group), errors in results.items():
        top = probe.referred(errors, ratios[slot])
        print(f"slot {slot} {group:22s} plate {errors['plate'] * 1e3:+8.3f}"
              f"  top {top * 1e3:+8.3f}  (top-plate ratio {ratios[slot]:.3f})")
        worst[group] = max(worst.get(group, 0.0), abs(top))
    for group, value in worst.items():
        name = group.replace(", ", "_").replace(" ", "_")
        print(f"top_error_{name}_mv = {value * 1e3:.4f}")


if __name__ == "__main__":
    main()
