"""Known answers of the first-stage memory figure."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import delay
from scripts import memory


def holds_wave(edges, values, strobe_delay=0.5e-9):
    """Time, PHI1 and one comparator's holds, which step to values[k] before strobe k."""
    time = np.linspace(0.0, edges[-1] + 5e-9, 20001)
    phi1 = np.zeros_like(time)
    holds = np.zeros((time.size, 4))
    for edge, row in zip(edges, values):
        phi1[(time > edge + strobe_delay) & (time < edge + strobe_delay + 2e-9)] = 1.8
        holds[time > edge - 1e-9] = row
    return time, phi1, holds


def test_differences_read_at_the_strobe():
    edges = np.array([10e-9, 22.5e-9, 35e-9])
    values = [(1.0, 0.9, 0.5, 0.4), (1.1, 0.9, 0.6, 0.4), (0.8, 0.9, 0.3, 0.5)]
    time, phi1, holds = holds_wave(edges, values)
    inputs, references = memory.sampled_differences(time, phi1, holds, edges, 1.8)
    assert inputs[:, 0] == pytest.approx([0.1, 0.2, -0.1])
    assert references[:, 0] == pytest.approx([0.1, 0.2, -0.2])


def test_missing_strobe_is_an_error():
    edges = np.array([10e-9, 22.5e-9])
    time, phi1, holds = holds_wave(edges, [(1, 1, 1, 1)] * 2)
    phi1[time > 20e-9] = 0.0
    with pytest.raises(ValueError):
        memory.sampled_differences(time, phi1, holds, edges, 1.8)


def test_memory_is_the_largest_jump_deviation():
    # rows: level 0 steady at row 2, jumps at rows 0 and 1
    differences = np.array([[0.003, -0.001], [-0.002, 0.0], [0.0005, 0.0]])
    got = memory.memory(differences, [2], [[0, 1]])
    assert got == pytest.approx([0.0025, 0.001])


def test_memory_needs_jumps_for_every_level():
    with pytest.raises(ValueError):
        memory.memory(np.zeros((3, 1)), [2, 1], [[0]])


def test_bench_rows_pair_each_level():
    levels = delay.input_levels() + delay.memory_levels()
    steady, jumps = delay.memory_rows()
    assert len(levels) == 18
    for row, (first, second) in zip(steady, jumps):
        assert levels[row] == levels[first] == levels[second]
        assert levels[row - 1] == levels[row]
        # one far jump from each side
        assert {np.sign(levels[first - 1]), np.sign(levels[second - 1])} == {-1.0, 1.0}
        assert abs(levels[first - 1]) == abs(levels[second - 1]) == delay.FAR


def deck_levels(name):
    """Values and step times of one input source's PWL in benches/delay.sp, as written."""
    text = Path(__file__).resolve().parents[1].joinpath("benches/delay.sp").read_text()
    body = re.search(rf"^{name} {name}_SRC 0 PWL\((.*?)\)", text, re.S | re.M).group(1)
    body = re.sub(r"^\+", " ", body, flags=re.M)
    steps = re.findall(r"\{([\d.]+)/fs\+1\.7n\}\s+([\d.]+)", body)
    return [float(t) for t, _ in steps], [float(v) for _, v in steps]


def test_deck_sources_match_the_levels_that_delay_py_checks():
    # the deck's inputs are written by hand, so both sides must give the same 18 levels
    want = delay.input_levels() + delay.memory_levels()
    times_p, vinp = deck_levels("VINP")
    times_n, vinn = deck_levels("VINN")
    assert len(vinp) == len(vinn) == len(want)
    assert times_p == times_n == [k + 0.5 for k in range(len(want))]
    assert np.array(vinp) - np.array(vinn) == pytest.approx(want, abs=1e-9)
    assert (np.array(vinp) + np.array(vinn)) / 2 == pytest.approx(0.9, abs=1e-9)
