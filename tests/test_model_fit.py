"""Tests of the model bench's parameter fits."""

import numpy as np
import pytest

from scripts import model_fit as fit


def test_regeneration_fit_recovers_known_law():
    print("fitting a known decision-time law")
    overdrive = np.array([0.1, 0.03, 0.01, 0.003, 0.0015, -0.05, -0.004, 0.0002])
    delay = fit.regeneration_delay(0.2e-9, 40e-12, overdrive)
    t0, tau = fit.fit_regeneration(overdrive, delay)
    assert t0 == pytest.approx(0.2e-9, rel=1e-6)
    assert tau == pytest.approx(40e-12, rel=1e-6)


def test_regeneration_fit_rejects_a_falling_law():
    print("a delay that shrinks with the overdrive must fail")
    overdrive = np.array([0.1, 0.03, 0.01, 0.003, 0.0015])
    with pytest.raises(ValueError):
        fit.fit_regeneration(overdrive, fit.regeneration_delay(0.5e-9, -20e-12, overdrive))


def test_regeneration_fit_needs_enough_trials():
    print("two trials inside the bounds are too few")
    with pytest.raises(ValueError):
        fit.fit_regeneration([0.01, 0.02, 0.0001], [1e-10, 2e-10, 3e-10])


def test_thresholds_take_the_middle_of_the_last_bracket():
    print("reading thresholds from search decisions in both orders")
    trials = [(32, 1, 0.000, 1.0), (32, 1, -0.064, -1.0), (32, 1, -0.032, 1.0),
              (32, 2, 0.000, -1.0), (32, 2, 0.064, 1.0), (32, 2, 0.032, -1.0)]
    found = fit.thresholds(trials)
    assert found[(32, 1)] == pytest.approx(-0.048)
    assert found[(32, 2)] == pytest.approx(0.048)


def test_thresholds_fail_on_a_search_that_never_changes():
    print("a search with one decision only must fail")
    with pytest.raises(ValueError):
        fit.thresholds([(0, 1, 0.0, 1.0), (0, 1, -0.064, 1.0)])


def test_decision_times_follow_the_strobe(tmp_path):
    print("decision times from an appended wrdata file")
    time = np.linspace(0, 2e-9, 201)
    strobe = np.where(time > 0.8e-9, 1.8, 0.0)
    fast = np.where(time > 1.0e-9, 1.8, 0.0)
    slow = np.where(time > 1.5e-9, 1.8, 0.0)
    rows = []
    for valid in (fast, slow):
        rows.append(np.column_stack([time, strobe, time, valid]))
    path = tmp_path / "trials.dat"
    np.savetxt(path, np.vstack(rows))
    blocks = fit.read_blocks(path, 2)
    assert len(blocks) == 2
    times = fit.decision_times(blocks, 0, [1], 0.9)
    assert times[0, 0] == pytest.approx(0.2e-9, abs=2e-11)
    assert times[1, 0] == pytest.approx(0.7e-9, abs=2e-11)


def test_garbled_trial_lines_fail(tmp_path):
    print("a garbled search line must fail")
    log = tmp_path / "search.log"
    log.write_text("coarse 32 1 0.01\n")
    with pytest.raises(ValueError):
        fit.read_trials(log, "coarse")
    log.write_text("nothing here\n")
    with pytest.raises(ValueError):
        fit.read_trials(log, "coarse")
