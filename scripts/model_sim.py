"""Build and run the real-number model with the output logic in Icarus."""

import os
import re
import subprocess

from scripts import model_params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/vouta_model.sv", "model/vouta_model_tb.sv", "rtl/vouta_logic.sv",
           "rtl/vouta_encoder.sv", "rtl/vouta_calibration.sv"]
TIMEOUT = 300


def build(folder, params, iverilog="iverilog"):
    """Write the parameters into folder and compile the testbench there."""
    os.makedirs(folder, exist_ok=True)
    model_params.write(os.path.join(folder, "vouta_model_params.svh"), params)
    binary = os.path.join(folder, "vouta_model_tb.vvp")
    command = [iverilog, "-g2012", "-I", folder, "-s", "vouta_model_tb", "-o", binary]
    command += [os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run(binary, *plusargs, folder=None, vvp="vvp"):
    """Run a compiled testbench; fails on a non-zero exit or a fatal message."""
    result = subprocess.run([vvp, "-n", binary, *plusargs], capture_output=True, text=True,
                            cwd=folder or os.path.dirname(binary), timeout=TIMEOUT)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output:
        raise RuntimeError(f"vvp failed:\n{output}")
    return output


def trims(output):
    """Trim codes, READY and ERROR that the testbench printed after calibration."""
    codes = {name: int(code) for name, code in re.findall(r"^TRIM (\w+) (\d+)$", output, re.M)}
    ready = re.search(r"^READY (\d)$", output, re.M)
    error = re.search(r"^ERROR ([01]{10})$", output, re.M)
    if len(codes) != 10 or not ready or not error:
        raise ValueError("the testbench did not report every trim, READY and ERROR")
    return codes, int(ready.group(1)), error.group(1)


def conversions(output):
    """Conversion number, input, code and delay (ns, inf when DONE2 did not rise)."""
    pattern = r"^conversion (\d+) \w+\s+input ([-+\d.]+) mV code (\d+) delay (inf|[\d.]+)"
    rows = [(int(n), float(level) / 1000, int(code), float(delay))
            for n, level, code, delay in re.findall(pattern, output, re.M)]
    if not rows:
        raise ValueError("the testbench printed no conversions")
    return rows
