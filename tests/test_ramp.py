"""Tests of the ramp measurement."""

import os
import subprocess
import sys

import numpy as np
import pytest

from scripts import ramp


def ideal_ramp(samples=128):
    levels = -0.79375 + 0.0125 * np.arange(samples)
    return np.clip(np.floor(levels / 0.05 + 16.0), 0, 31).astype(int)


def test_ideal_ramp_hits_every_code_four_times():
    codes = ideal_ramp()
    assert ramp.histogram(codes).tolist() == [4] * 32
    assert ramp.hit_range(codes) == (4, 4)
    assert ramp.reversals(codes) == 0


def test_known_sequence():
    codes = np.repeat(np.arange(32), 4)
    codes[9] = 3
    codes[20:23] = [4, 6, 5]
    hits = ramp.histogram(codes)
    assert hits[2:7].tolist() == [3, 5, 5, 2, 5]
    assert ramp.hit_range(codes) == (2, 5)
    assert ramp.reversals(codes) == 2


def test_missing_code_counts_zero():
    codes = np.repeat(np.arange(32), 4)
    codes[codes == 17] = 18
    assert ramp.hit_range(codes) == (0, 8)


@pytest.mark.parametrize("rare, common", [(0, 31), (31, 0)])
def test_worst_code_in_either_order(rare, common):
    codes = np.repeat(np.arange(32), 4)
    codes[np.nonzero(codes == rare)[0][:2]] = common
    fewest, most = ramp.hit_range(np.sort(codes))
    assert (fewest, most) == (2, 6)


@pytest.mark.parametrize("codes, expected", [([5, 4, 6, 7], 1), ([4, 5, 7, 6], 1), ([7, 6, 5, 4], 3)])
def test_reversals_in_either_order(codes, expected):
    assert ramp.reversals(codes) == expected


def test_codes_outside_range_fail():
    with pytest.raises(ValueError):
        ramp.histogram([0, 32])
    with pytest.raises(ValueError):
        ramp.histogram([-1, 3])
    with pytest.raises(ValueError):
        ramp.histogram([])
    with pytest.raises(ValueError):
        ramp.histogram([1.5, 2.0])


def test_calibration_reads_from_edges():
    period = 12.5e-9
    assert ramp.calibration_reads(12.7e-9, 475.2e-9, period) == 37
    with pytest.raises(ValueError):
        ramp.calibration_reads(475.2e-9, 12.7e-9, period)


def test_first_rise_interpolates_and_fails_without_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert ramp.first_rise(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        ramp.first_rise(time, np.zeros(4), 0.9)


def test_value_at_rejects_instant_outside_run():
    time = np.array([0.0, 1.0])
    with pytest.raises(ValueError):
        ramp.value_at(time, np.array([0.0, 1.0]), 1.5)


def test_read_columns(tmp_path):
    path = tmp_path / "ramp.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1 3 4\n")
    time, columns = ramp.read_columns(path, ["v(b)", "v(a)"])
    assert time.tolist() == [0.0, 1.0]
    assert columns["v(a)"].tolist() == [1.0, 3.0]
    assert columns["v(b)"].tolist() == [2.0, 4.0]


def test_read_columns_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        ramp.read_columns(tmp_path / "absent.dat", ["v(a)"])
    cases = {
        "garbled.dat": " time v(a)\n 0 1\n 1 x\n",
        "unnamed.dat": " 0 1\n 1 2\n 2 3\n",
        "short.dat": " time v(a) v(b)\n 0 1\n 1 2\n",
        "backwards.dat": " time v(a)\n 1 1\n 0 2\n",
        "nan.dat": " time v(a)\n 0 1\n 1 nan\n",
        "absent_column.dat": " time v(b)\n 0 1\n 1 2\n",
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(ValueError):
            ramp.read_columns(path, ["v(a)"])


def write_run(path, codes, ready_cycle=6, period=12.5e-9, vdd=1.8, pin_error=None):
    comparators = ["C1", "C2", "C3", "C4", "C5", "C6", "C7", "F1", "F2", "F3"]
    end = (ready_cycle + len(codes) + 1) * period + 5.5e-9
    time = np.arange(0.0, end, 0.05e-9)
    ready = ready_cycle * period + 0.26e-9
    columns = {}
    # held pins: each decision 4 ns after its sampling edge, 2.25 ns before its capture edge
    pins = np.zeros((time.size, 10))
    for index, code in enumerate(codes):
        held = time >= (ready_cycle + index + 0.5) * period + 4e-9
        high = [m < code // 4 for m in range(7)] + [m < code % 4 for m in range(3)]
        pins[held] = np.array(high) * vdd
    for m in range(7):
        columns[f"v(C{m + 1})"] = pins[:, m]
    for m in range(3):
        columns[f"v(F{m + 1})"] = pins[:, 7 + m]
    columns["v(RAMP)"] = np.clip(time - ready, 0.0, None) * 1e6
    columns["v(CAL)"] = np.where((time > period + 0.2e-9) & (time < ready), vdd, 0.0)
    columns["v(READY)"] = np.where(time > ready, vdd, 0.0)
    columns["v(ERRORS)"] = np.zeros(time.size)
    for name, code in zip(comparators, [3, 2, 3, 1, 0, 3, 2, 3, 1, 1]):
        columns[f"v(REPORTED{name})"] = np.full(time.size, float(code))
        columns[f"v(APPLIED{name})"] = np.full(time.size, float(code + (1 if name == pin_error else 0)))
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments=" ")


def run_bench(data, samples):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    environment = dict(os.environ, SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "benches/ramp.py", "--samples", str(samples), "--data", str(data)],
                          cwd=root, env=environment, capture_output=True, text=True)


def test_bench_script_known_run(tmp_path):
    path = tmp_path / "ramp.dat"
    write_run(path, [0, 0, 1, 1, 3, 2, 2, 2])
    result = run_bench(path, 8)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures == {"calibration_reads": "5", "error_flags": "0", "trim_mismatches": "0",
                       "hits_min": "0", "hits_max": "3", "reversals": "1"}


def test_bench_script_fails_without_data(tmp_path):
    assert run_bench(tmp_path / "absent.dat", 8).returncode != 0
    short = tmp_path / "short.dat"
    write_run(short, [0, 0, 1, 1])
    assert run_bench(short, 8).returncode != 0


def test_bench_script_fails_on_trim_mismatch(tmp_path):
    path = tmp_path / "ramp.dat"
    write_run(path, [0, 0, 1, 1, 3, 2, 2, 2], pin_error="C5")
    result = run_bench(path, 8)
    assert result.returncode != 0
    assert "hits_min" not in result.stdout
