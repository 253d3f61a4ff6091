"""Sequencer bench around the model, and the output logic reset test, in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from scripts import model_params

RTL = ["rtl/vouta_logic.sv", "rtl/vouta_encoder.sv", "rtl/vouta_calibration.sv"]
TIMEOUT = 300
MV = 1.0e-3

# Trim characteristic with unequal steps and carries, offsets at the trim points
UNEVEN_TRIM = [-45 * MV, -25 * MV, -22 * MV, -3 * MV, 1 * MV, 20 * MV, 22 * MV, 42 * MV]


def errors_case():
    """Linear trim of +/-40.95 mV, with offsets that flip at codes 0 and 63 or never."""
    coarse = [41.0, -41.0, 40.0, 0.0, -12.3, 25.1, -40.0]
    fine = [41.0, -33.3, 7.7]
    params = model_params.ideal([value * MV for value in coarse], [value * MV for value in fine])

    # Ranges 0 and 7 sit 3 mV off range 4, so that calibrating at another range shows
    for tables in params["fine_offset"]:
        tables[0] = [value - 3 * MV for value in tables[1]]
        tables[2] = [value + 3 * MV for value in tables[1]]
    return params


def early_case():
    """Uneven trim, every comparator flipping by code 48."""
    coarse = [40.0, 15.0, 2.5, -1.5, -17.0, -21.5, 30.0]
    fine = [8.0, -12.0, 20.0]
    params = model_params.ideal()
    params["coarse_offset"] = [[point + raw * MV for point in UNEVEN_TRIM] for raw in coarse]
    params["fine_offset"] = [[[point + raw * MV for point in UNEVEN_TRIM]] * 3 for raw in fine]
    return params


def slow_case():
    """Ideal trims with a slow first-stage latch, so that a zero overdrive stays unresolved."""
    params = model_params.ideal()
    params["timing"]["COARSE_TAU"] = 0.25e-9
    return params


CASES = {"errors": (errors_case, []), "early": (early_case, []), "slow": (slow_case, ["+unresolved"])}


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output:
        print(output)
        raise SystemExit(f"{command[0]} failed in {folder}")
    return output


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(values) != 1:
        print(output)
        raise SystemExit(f"the bench printed {len(values)} lines of {name}, not one")
    return int(values[0])


def main():
    run_folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    iverilog = os.environ.get("IVERILOG", "iverilog")
    sources = [os.path.join(ROOT, path) for path in RTL]
    model = os.path.join(ROOT, "model", "vouta_model.sv")

    # Sequencer bench, one build for each parameter case
    failures = 0
    for name, (make, plusargs) in CASES.items():
        folder = os.path.join(run_folder, name)
        os.makedirs(folder, exist_ok=True)
        model_params.write(os.path.join(folder, "vouta_model_params.svh"), make(),
                           f"Vouta model parameters, logic bench case {name}")
        print(f"building the logic bench, case {name}")
        run([iverilog, "-g2012", "-I", folder, "-s", "logic_tb", "-o", "logic_tb.vvp", model,
             os.path.join(ROOT, "benches", "logic", "logic_tb.sv")] + sources, folder)
        output = run(["vvp", "-n", "logic_tb.vvp", "+convert"] + plusargs, folder)
        count = figure(output, "failures")
        for line in output.splitlines():
            if line.startswith(("pass", "FAIL", "      ")):
                print(f"  {line}")
        print(f"case {name}: {count} failed checks")
        failures += count

    # Reset test
    folder = os.path.join(run_folder, "reset")
    os.makedirs(folder, exist_ok=True)
    print("building the reset test")
    run([iverilog, "-g2012", "-s", "reset_tb", "-o", "reset_tb.vvp",
         os.path.join(ROOT, "benches", "logic", "reset_tb.sv")] + sources, folder)
    output = run(["vvp", "-n", "reset_tb.vvp"], folder)
    unknown = figure(output, "unknown_outputs")
    for line in output.splitlines():
        if "unknown bits" in line or "samples" in line:
            print(f"  {line}")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
