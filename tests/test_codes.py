"""Tests of the code and timing measurements."""

import numpy as np
import pytest

from scripts import quantizer_codes as qc
from scripts import timing


def test_codes_count_coarse_by_four():
    bits = np.array([[1, 1, 1, 0, 0, 0, 0, 1, 1, 0],
                     [0, 0, 0, 0, 0, 0, 0, 0, 0, 1]])
    assert list(qc.codes(bits)) == [14, 1]


def test_codes_reject_wrong_width():
    with pytest.raises(ValueError):
        qc.codes(np.ones((2, 9)))


def test_ideal_code_centres_and_ends():
    centres = [(code - 15.5) * qc.LSB for code in range(32)]
    assert list(qc.ideal_code(centres)) == list(range(32))
    assert list(qc.ideal_code([-0.9, 0.9, -0.0125, 0.0125])) == [0, 31, 15, 16]


def test_sample_bits_levels_and_instants():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([[0.0, 1.8], [0.0, 1.8], [1.8, 0.0], [1.8, 0.0]])
    bits = qc.sample_bits(time, values, [0.5, 2.5], 1.8)
    assert bits.tolist() == [[0, 1], [1, 0]]


def test_sample_bits_rejects_undecided_level():
    time = np.array([0.0, 1.0])
    values = np.array([[0.9], [0.9]])
    with pytest.raises(ValueError):
        qc.sample_bits(time, values, [0.5], 1.8)


def test_sample_bits_rejects_instant_outside_run():
    time = np.array([0.0, 1.0])
    values = np.array([[0.0], [0.0]])
    with pytest.raises(ValueError):
        qc.sample_bits(time, values, [2.0], 1.8)


def test_read_wrdata_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        qc.read_wrdata(tmp_path / "absent.dat", 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0\n1 x 1\n")
    with pytest.raises(ValueError):
        qc.read_wrdata(garbled, 2)
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(ValueError):
        qc.read_wrdata(short, 3)


def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text("0 1 0 5\n1 2 1 6\n")
    time, values = qc.read_wrdata(path, 2)
    assert time.tolist() == [0.0, 1.0]
    assert values.tolist() == [[1.0, 5.0], [2.0, 6.0]]


def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert timing.crossings(time, wave, 1.0, rising=True).tolist() == [0.5]
    assert timing.crossings(time, wave, 1.0, rising=False).tolist() == [2.5]


def test_conversion_delay_known_answer():
    falls = [10.0, 20.0]
    rises = [3.0, 13.5, 22.0, 31.0]
    assert timing.conversion_delays(falls, rises, 10.0).tolist() == [3.5, 2.0]


def test_conversion_delay_missing_done_is_infinite():
    delays = timing.conversion_delays([10.0, 20.0], [12.0], 10.0)
    assert delays[0] == 2.0
    assert np.isinf(delays[1])


def held_pins(time, edges_high):
    """One pin, high from each (rise, fall) pair of times, sampled on the time grid."""
    wave = np.zeros_like(time)
    for rise, fall in edges_high:
        wave[(time >= rise) & (time < fall)] = 1.8
    return wave


def test_output_window_finds_the_clear_and_the_decision():
    time = np.arange(0.0, 30.0, 0.01)
    clock = np.where((time % 10.0) < 5.0, 1.8, 0.0)
    # Sampling edges at 5 and 15, captures at 10 and 20. The pin clears 0.4 after the
    # sampling edge and is set 3.0 and 2.0 after it.
    pin = held_pins(time, [(8.0, 15.4), (17.0, 25.4)])
    earliest, latest, moved = timing.output_window(time, pin.reshape(-1, 1), clock, 0.9)
    assert earliest[0] == pytest.approx(3.0, abs=0.02)
    assert earliest[1] == pytest.approx(0.4, abs=0.02)
    assert latest[1] == pytest.approx(2.0, abs=0.02)
    assert moved == 0


def test_output_window_counts_changes_after_the_capture():
    time = np.arange(0.0, 30.0, 0.01)
    clock = np.where((time % 10.0) < 5.0, 1.8, 0.0)
    # A return-to-zero pin falls 0.3 after the capture edge at 10 and at 20.
    pin = held_pins(time, [(8.0, 10.3), (17.0, 20.3)])
    _, _, moved = timing.output_window(time, pin.reshape(-1, 1), clock, 0.9)
    assert moved == 2


def test_output_window_rejects_a_pin_matrix_of_the_wrong_shape():
    time = np.arange(0.0, 10.0, 0.01)
    clock = np.where((time % 10.0) < 5.0, 1.8, 0.0)
    with pytest.raises(ValueError):
        timing.output_window(time, np.zeros((time.size - 1, 2)), clock, 0.9)


def test_capture_edges_are_the_rising_clock_edges():
    edges = qc.capture_edges(1, 3, 80e6)
    assert np.allclose(edges, [25e-9, 37.5e-9, 50e-9])


def test_pin_codes_read_held_pins_at_the_capture_edge():
    time = np.linspace(0.0, 40e-9, 4001)
    pins = np.zeros((time.size, 10))
    # code 9 (two coarse, one fine) decided 4 ns before the edge at 25 ns, held past it
    pins[(time > 21e-9), 0] = 1.8
    pins[(time > 21e-9), 1] = 1.8
    pins[(time > 21e-9), 7] = 1.8
    assert list(qc.pin_codes(time, pins, [25e-9], 1.8)) == [9]


def test_pin_codes_mark_a_pin_that_moves_across_the_edge():
    time = np.linspace(0.0, 40e-9, 4001)
    pins = np.zeros((time.size, 10))
    # a decision 0.1 ns after the capture edge is no defined code, as a flop would miss it
    pins[(time > 25.1e-9), 0] = 1.8
    bits, moved = qc.pin_bits(time, pins, [25e-9], 1.8)
    assert list(moved) == [True]
    assert list(qc.pin_codes(time, pins, [25e-9], 1.8)) == [-1]


def test_pin_codes_mark_a_pin_between_levels():
    time = np.linspace(0.0, 40e-9, 4001)
    pins = np.zeros((time.size, 10))
    pins[:, 2] = 0.9
    assert list(qc.pin_codes(time, pins, [25e-9], 1.8)) == [-1]


def test_pin_bits_reject_an_edge_outside_the_run():
    time = np.linspace(0.0, 40e-9, 4001)
    pins = np.zeros((time.size, 10))
    with pytest.raises(ValueError):
        qc.pin_bits(time, pins, [39.9e-9], 1.8)
