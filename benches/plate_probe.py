"""Fine plate probe: errors left at PHI2 in calibration and at ranges 0, 4 and 7."""

import os
import sys

sys.path.insert(0, os.getcwd())
from scripts import plate_probe as probe
from scripts import quantizer_codes as qc


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        time, values = qc.read_wrdata(os.path.join(run, "probe.dat"), 21)
        clock, refon, phi2 = values[:, 0], values[:, 1], values[:, 2]
        results = {}
        ratios = {}
        for slot in (1, 2, 3):
            lines = values[:, 3 + 2 * (slot - 1):5 + 2 * (slot - 1)]
            plates = values[:, 9 + 4 * (slot - 1):13 + 4 * (slot - 1)]
            waves = [lines[:, 0], lines[:, 1]] + [plates[:, k] for k in range(4)]
            for group, cycle in probe.GROUPS.items():
                instants = probe.cycle_instants(time, clock, refon, phi2, cycle, vdd)
                results[(slot, group)] = probe.slot_errors(time, waves, instants)

            # ratio from the range-0 cycle, whose lines swing furthest
            errors = results[(slot, "range 0")]
            ratios[slot] = errors["step_top"] / errors["step_bottom"]
    except ValueError as error:
        sys.exit(f"plate_probe: {error}")

    # Report every slot and group, in mV at PHI2 against the settled value
    print("errors at PHI2 against the settled value, mV: lines, bottom plates, top plates referred to the input")
    worst = {}
    for (slot, group), errors in results.items():
        top = probe.referred(errors, ratios[slot])
        print(f"slot {slot} {group:22s} line {errors['line'] * 1e3:+8.3f}  bottom {errors['bottom'] * 1e3:+8.3f}"
              f"  top {top * 1e3:+8.3f}  (top-plate ratio {ratios[slot]:.3f})")
        worst[group] = max(worst.get(group, 0.0), abs(top))
    for group, value in worst.items():
        name = group.replace(", ", "_").replace(" ", "_")
        print(f"top_error_{name}_mv = {value * 1e3:.4f}")


if __name__ == "__main__":
    main()
