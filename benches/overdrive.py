"""Code and delay of each overdrive run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from scripts import datasheet
from scripts import quantizer_codes as qc
from scripts import timing

OVERDRIVES = [12.5e-3, 1.25e-3, 125e-6, 12.5e-6]
RUNS = 8


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    threshold = int(round(float(os.environ.get("SIGNOFF_THRESHOLD", "16"))))
    fs = 80e6
    period = 1.0 / fs
    rows = []

    # code and delay of each run
    print(f"threshold {threshold}, {RUNS} runs after a far jump each")
    for run in range(RUNS):
        above = run < len(OVERDRIVES)
        overdrive = OVERDRIVES[run % len(OVERDRIVES)] * (1 if above else -1)
        time, values = qc.read_wrdata(os.path.join(run_dir, f"overdrive_{run}.dat"), 2 + qc.COARSE + qc.FINE)
        bits = qc.sample_bits(time, values[:, 2:], qc.capture_instants(0, 2, fs), vdd)
        far, code = qc.codes(bits)
        if far != (0 if above else 31):
            raise SystemExit(f"run {run}: the far conversion gave code {far}")
        falls = timing.crossings(time, values[:, 0], vdd / 2, rising=False)
        falls = falls[(falls > period) & (falls < 2 * period)]
        if falls.size != 1:
            raise SystemExit(f"run {run}: expected one sampling edge in cycle 1, found {falls.size}")
        rises = timing.crossings(time, values[:, 1], vdd / 2, rising=True)
        delay = timing.conversion_delays(falls, rises, 0.5 * period)[0]
        expected = threshold if above else threshold - 1
        rows.append((overdrive, code, expected, delay))
        shown = f"{delay * 1e9:.3f} ns" if np.isfinite(delay) else "none"
        mark = "" if code == expected else "  wrong code"
        print(f"overdrive {overdrive * 1e3:+9.4f} mV  code {code:2d}  expected {expected:2d}  delay {shown}{mark}")

    # rows for the plot
    with open(os.path.join(run_dir, "overdrive_rows.csv"), "w") as handle:
        handle.write("threshold,overdrive_v,code,expected,delay_s\n")
        for overdrive, code, expected, delay in rows:
            handle.write(f"{threshold},{overdrive:.6e},{code},{expected},{delay:.6e}\n")

    # trend over the three smallest overdrives of each side
    wrong = sum(1 for row in rows if row[1] != row[2])
    print(f"wrong_codes = {wrong}")
    finite = [row for row in rows if np.isfinite(row[3])]
    print(f"delay_max_ns = {max(row[3] for row in finite) * 1e9:.4f}" if finite else "delay_max_ns = inf")
    for name, sign in (("above", 1), ("below", -1)):
        side = [row for row in rows if np.sign(row[0]) == sign and abs(row[0]) < 5e-3]
        if len(side) < 2 or not all(np.isfinite(row[3]) for row in side):
            print(f"{name}: too few resolved conversions for a trend")
            continue
        trend = datasheet.delay_trend([abs(row[0]) for row in side], [row[3] for row in side])
        reach = datasheet.overdrive_for_delay(trend, 0.5 * period)
        print(f"trend_{name}_ns_per_decade = {trend[0] * 1e9:.4f}")
        print(f"{name}: the trend reaches the capture edge at an overdrive of {reach:.2e} V")

        # the slope steepens, so the last decade alone gives the nearer estimate
        last = sorted(side, key=lambda row: abs(row[0]))[:2]
        trend = datasheet.delay_trend([abs(row[0]) for row in last], [row[3] for row in last])
        reach = datasheet.overdrive_for_delay(trend, 0.5 * period)
        print(f"last_decade_{name}_ns = {trend[0] * 1e9:.4f}")
        print(f"{name}: the last decade reaches the capture edge at an overdrive of {reach:.2e} V")


if __name__ == "__main__":
    main()
