"""Tests of the plate probe's measurement."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from scripts import plate_probe as probe

VDD = 1.8


def pulse(time, start, stop):
    """A 0 to VDD pulse with 20 ps edges."""
    rise = np.clip((time - start) / 20e-12, 0.0, 1.0)
    fall = np.clip((time - stop) / 20e-12, 0.0, 1.0)
    return VDD * (rise - fall)


def cycle_waves(cycle):
    """Clock, SMPF and PHI2 of one probe cycle, with known edges."""
    time = np.arange(0.0, 230e-9, 5e-12)
    edge = probe.FIRST_EDGE + cycle * probe.PERIOD
    clock = VDD - pulse(time, edge, edge + probe.PERIOD / 2)
    smpf = VDD - pulse(time, edge + 0.7e-9, edge + probe.PERIOD / 2 + 0.8e-9)
    phi2 = pulse(time, edge + 2.8e-9, edge + 6.5e-9)
    return time, clock, smpf, phi2, edge


def test_instants_of_a_cycle():
    print("checking PHI2, the floating plates and the settled instant of one cycle")
    time, clock, smpf, phi2, edge = cycle_waves(9)
    rise, floating, settled = probe.cycle_instants(time, clock, smpf, phi2, 9, VDD)
    assert rise - edge == pytest.approx(2.81e-9, abs=2e-12)
    assert floating - edge == pytest.approx(0.71e-9 + probe.FLOAT_AFTER, abs=2e-12)
    assert settled - edge == pytest.approx(probe.PERIOD / 2 + 10e-12 - probe.SETTLED_BEFORE_CLK, abs=2e-12)


def test_missing_phi2_fails():
    print("checking that a cycle without PHI2 fails")
    time, clock, smpf, _, _ = cycle_waves(9)
    with pytest.raises(ValueError):
        probe.cycle_instants(time, clock, smpf, np.zeros_like(time), 9, VDD)


@pytest.mark.parametrize("sign", [1, -1])
def test_errors_and_ratio(sign):
    print(f"checking the errors of a plate settling with sign {sign}")
    time = np.linspace(0.0, 10e-9, 10001)
    floating, close, phi2, settled = 1e-9, 2e-9, 3e-9, 9e-9

    # plate difference floats at its sampled level, then settles exponentially to its tap
    plate = 0.1 + sign * 0.05 * np.exp(-np.clip(time - close, 0.0, None) / 1e-9)
    top = 0.84 * plate
    zero = np.zeros_like(time)
    errors = probe.slot_errors(time, [plate, zero, top, zero], (phi2, floating, settled))
    expected = sign * 0.05 * (np.exp(-1.0) - np.exp(-7.0))
    assert errors["plate"] == pytest.approx(expected, rel=1e-3)
    ratio = probe.plate_ratio([errors])
    assert ratio == pytest.approx(0.84, rel=1e-3)
    assert probe.referred(errors, ratio) == pytest.approx(expected, rel=1e-3)


def test_ratio_from_the_widest_step():
    print("checking that the ratio comes from the cycle whose plates step furthest")
    small = {"step_plate": 0.021, "step_top": 0.021 * 0.5}
    wide = {"step_plate": -0.2, "step_top": -0.2 * 0.8}
    assert probe.plate_ratio([small, wide]) == pytest.approx(0.8)


def test_no_plate_step_fails():
    print("checking that plates that never step give no ratio")
    with pytest.raises(ValueError):
        probe.plate_ratio([{"step_plate": 0.005, "step_top": 0.004}])


def test_implausible_ratio_fails():
    print("checking that a top-plate ratio outside a sampling capacitor's fails")
    with pytest.raises(ValueError):
        probe.referred({"top": 0.001}, 1.5)
