"""Tests of the datasheet measurements."""

import numpy as np
import pytest

from scripts import datasheet
from scripts.split_supplies import logical_lines, split_supplies
from scripts.threshold_offsets import read_offsets


def test_delay_trend_of_a_log_law():
    overdrives = np.array([1e-3, 1e-4, 1e-5])
    delays = 3.0e-9 - 0.1e-9 * np.log10(overdrives / 1e-3)
    per_decade, _ = trend = datasheet.delay_trend(overdrives, delays)
    assert per_decade == pytest.approx(0.1e-9)
    assert datasheet.overdrive_for_delay(trend, 3.5e-9) == pytest.approx(1e-8)


@pytest.mark.parametrize("overdrives, delays", [
    ([1e-3], [3e-9]),
    ([1e-3, -1e-4], [3e-9, 3.1e-9]),
    ([1e-3, 1e-4], [3e-9, np.inf]),
    ([1e-3, 1e-3], [3e-9, 3.1e-9]),
])
def test_delay_trend_rejects_bad_rows(overdrives, delays):
    with pytest.raises(ValueError):
        datasheet.delay_trend(overdrives, delays)


def test_no_crossing_when_delay_does_not_grow():
    with pytest.raises(ValueError):
        datasheet.overdrive_for_delay((-0.1e-9, 3e-9), 6e-9)


def test_charge_swing_of_a_pulse_on_a_steady_current():
    time = np.linspace(0, 10e-9, 10001)
    current = np.full_like(time, 1e-6)
    current[(time > 2e-9) & (time <= 3e-9)] += 20e-6
    current[(time > 6e-9) & (time <= 7e-9)] -= 20e-6
    steady, swing = datasheet.charge_swing(time, current, 0, 10e-9)
    assert steady == pytest.approx(1e-6, rel=1e-3)
    assert swing == pytest.approx(20e-15, rel=1e-2)


def test_peak_deviation_in_its_window_only():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time > 8e-9) & (time < 9e-9), 1.0, 0.5)
    wave[100] = 0.45
    peak, when = datasheet.peak_deviation(time, wave, np.full_like(time, 0.5), 0, 5e-9)
    assert peak == pytest.approx(0.05)
    assert when == pytest.approx(1e-9)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        datasheet.charge_swing(time, np.zeros_like(time), 5e-9, 20e-9)
    with pytest.raises(ValueError):
        datasheet.charge_swing(time, np.full_like(time, np.nan), 0, 10e-9)


def test_falling_skew_of_two_ramps():
    time = np.linspace(0, 2e-9, 2001)
    first = np.clip(1.8 - (time - 0.5e-9) * 18e9, 0, 1.8)
    second = np.clip(1.8 - (time - 0.56e-9) * 18e9, 0, 1.8)
    assert datasheet.falling_skew(time, first, second, 0.9, 0, 2e-9) == pytest.approx(60e-12, abs=1e-13)


def test_falling_skew_needs_one_edge_each():
    time = np.linspace(0, 2e-9, 2001)
    flat = np.full_like(time, 1.8)
    edge = np.clip(1.8 - (time - 0.5e-9) * 18e9, 0, 1.8)
    with pytest.raises(ValueError):
        datasheet.falling_skew(time, edge, flat, 0.9, 0, 2e-9)


def test_dnl_of_a_histogram():
    hits = np.full(32, 4)
    hits[5], hits[6] = 6, 2
    dnl = datasheet.dnl(hits)
    assert dnl.size == 30
    assert dnl[4] == pytest.approx(0.5)
    assert dnl[5] == pytest.approx(-0.5)
    assert np.count_nonzero(dnl) == 2


@pytest.mark.parametrize("hits", [[4, 4, 4], [[4, 4], [4, 4]], [9, 0, 0, 9]])
def test_dnl_rejects_bad_histograms(hits):
    with pytest.raises(ValueError):
        datasheet.dnl(hits)


TOP = """* top
.subckt top VDD VSS A Y
XA VDD VSS A
+ M inv
XB VDD VSS M Y inv
R1 M VSS 1k
.ends top
"""


def test_split_supplies_renames_each_block():
    body, supplies = split_supplies(TOP, top="top")
    assert supplies == ["VDD_XA", "VDD_XB"]
    assert "XA VDD_XA VSS A M inv" in body
    assert "R1 M VSS 1k" in body


@pytest.mark.parametrize("text", [
    TOP.replace("XB VDD VSS M Y", "XB VSS VDD M Y"),
    TOP.replace("R1 M VSS", "R1 VDD VSS"),
    TOP.replace(".ends top", ""),
])
def test_split_supplies_rejects_unsafe_netlists(text):
    with pytest.raises(ValueError):
        split_supplies(text, top="top")


def test_split_of_the_quantizer_changes_only_supplies():
    with open("cells/vouta.spice") as handle:
        text = handle.read()
    body, supplies = split_supplies(text)
    assert len(supplies) == 13
    lines = logical_lines(text)
    start = next(n for n, line in enumerate(lines) if line.startswith(".subckt vouta"))
    original = [" ".join(line.split()) for line in lines[start + 1:start + 1 + len(body)]]
    restored = [" ".join("VDD" if word in supplies else word for word in line.split()) for line in body]
    assert restored == original


def test_threshold_offsets_from_a_log():
    offsets = read_offsets("step\noffset_after_low_uv = 9798.43\noffset_after_high_uv = -6152.8\n")
    assert offsets["offset_low"] == pytest.approx(9.79843e-3)
    assert offsets["offset_high"] == pytest.approx(-6.1528e-3)


@pytest.mark.parametrize("log", ["offset_after_low_uv = 1.0\n", "offset_after_low_uv = x\noffset_after_high_uv = 2\n"])
def test_threshold_offsets_need_both_figures(log):
    with pytest.raises(ValueError):
        read_offsets(log)
