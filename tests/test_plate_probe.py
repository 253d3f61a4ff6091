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
    """Clock, REFON and PHI2 of one probe cycle, with known edges."""
    time = np.arange(0.0, 230e-9, 5e-12)
    edge = probe.FIRST_EDGE + cycle * probe.PERIOD
    clock = VDD - pulse(time, edge, edge + probe.PERIOD / 2)
    refon = pulse(time, edge + 1.8e-9, edge + 6.6e-9)
    phi2 = pulse(time, edge + 2.8e-9, edge + 6.5e-9)
    return time, clock, refon, phi2, edge


def test_instants_of_a_cycle():
    print("checking PHI2, REFON and the settled instant of one cycle")
    time, clock, refon, phi2, edge = cycle_waves(9)
    rise, close, settled = probe.cycle_instants(time, clock, refon, phi2, 9, VDD)
    assert rise - edge == pytest.approx(2.81e-9, abs=2e-12)
    assert close - edge == pytest.approx(1.81e-9, abs=2e-12)
    assert settled - edge == pytest.approx(probe.PERIOD / 2 + 10e-12 - probe.SETTLED_BEFORE_CLK, abs=2e-12)


def test_missing_phi2_fails():
    print("checking that a cycle without PHI2 fails")
    time, clock, refon, _, _ = cycle_waves(9)
    with pytest.raises(ValueError):
        probe.cycle_instants(time, clock, refon, np.zeros_like(time), 9, VDD)


@pytest.mark.parametrize("sign", [1, -1])
def test_errors_and_ratio(sign):
    print(f"checking the errors of a line settling with sign {sign}")
    time = np.linspace(0.0, 10e-9, 10001)
    close, phi2, settled = 2e-9, 3e-9, 9e-9

    # line difference settles exponentially to its level after REFON
    line = 0.1 + sign * 0.02 * np.exp(-np.clip(time - close, 0.0, None) / 1e-9)
    bottom = np.where(time < close, 0.3, line)
    top = 0.84 * bottom
    zero = np.zeros_like(time)
    waves = [line, zero, bottom, zero, top, zero]
    errors = probe.slot_errors(time, waves, (phi2, close, settled))
    expected = sign * 0.02 * (np.exp(-1.0) - np.exp(-7.0))
    assert errors["line"] == pytest.approx(expected, rel=1e-3)
    assert errors["bottom"] == pytest.approx(expected, rel=1e-3)
    ratio = errors["step_top"] / errors["step_bottom"]
    assert ratio == pytest.approx(0.84, rel=1e-3)
    assert probe.referred(errors, ratio) == pytest.approx(expected, rel=1e-3)


def test_implausible_ratio_fails():
    print("checking that a top-plate ratio outside a sampling capacitor's fails")
    with pytest.raises(ValueError):
        probe.referred({"top": 0.001}, 1.5)
