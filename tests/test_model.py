"""Tests of the real-number model, its testbench and the SNDR measurement."""

import shutil

import numpy as np
import pytest

from scripts import model_params
from scripts import model_sim
from scripts import quantizer_codes as qc
from scripts import sndr

IDEAL_SNDR = 6.02 * 5 + 1.76 - 1.0

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")


def sine_sndr(folder, params):
    binary = model_sim.build(folder, params)
    output = model_sim.run(binary, "+codes=codes.txt")
    codes = sndr.read_codes(folder / "codes.txt")
    figure = sndr.sndr_db(sndr.to_volts(codes))
    print(f"{folder.name}: SNDR {figure:.2f} dB")
    return figure, output


def convert(folder, params, levels, *plusargs):
    binary = model_sim.build(folder, params)
    np.savetxt(folder / "levels.txt", levels)
    model_sim.run(binary, "+codes=codes.txt", "+levels=levels.txt", *plusargs)
    return sndr.read_codes(folder / "codes.txt", len(levels))


def test_ideal_levels(tmp_path):
    centres = [(code - 15.5) * qc.LSB for code in range(32)]
    near = [(k - 16) * qc.LSB + side * qc.LSB / 4 for k in range(1, 32) for side in (-1, 1)]
    levels = np.array(centres + near + [-0.9, 0.9])
    print(f"converting {levels.size} levels with ideal parameters")
    codes = convert(tmp_path, model_params.ideal(), levels)
    assert codes.tolist() == qc.ideal_code(levels).tolist()


def test_ideal_sndr(tmp_path):
    figure, output = sine_sndr(tmp_path, model_params.ideal())
    codes, ready, error = model_sim.trims(output)
    assert ready == 1 and error == "0" * 10

    # Calibration reads every code half a step higher, so a trim centred between codes
    # 31 and 32 stops at 31, the first code that reads low.
    assert set(codes.values()) == {31}
    assert abs(figure - IDEAL_SNDR) < 0.5


def test_delay_sequence_codes_and_times(tmp_path):
    binary = model_sim.build(tmp_path, model_params.ideal())
    rows = model_sim.conversions(model_sim.run(binary, "+delay"))
    assert [n for n, _, _, _ in rows] == list(range(1, 13))
    for n, level, code, delay in rows:
        print(f"conversion {n}: {level * 1000:+.1f} mV code {code} delay {delay:.3f} ns")
        assert code == qc.ideal_code([level])[0]
        assert 0.0 < delay < 5.0


def swapped_taps(first, second):
    params = model_params.ideal()
    taps = params["taps"]
    taps[first], taps[second] = taps[second], taps[first]
    taps[32 - first], taps[32 - second] = taps[32 - second], taps[32 - first]
    return params


# Listed miss: comparators 1 and 2 exchanged leave a bubble that the ones count absorbs,
# and the two ranges it selects average to the right one, so the figure does not move.
@pytest.mark.xfail(strict=True, reason="an adjacent exchange of coarse thresholds does not lower SNDR")
def test_adjacent_swapped_thresholds_lower_sndr(tmp_path):
    figure, _ = sine_sndr(tmp_path, swapped_taps(4, 8))
    assert figure < IDEAL_SNDR - 3.0


def test_swapped_thresholds_lower_sndr(tmp_path):
    figure, _ = sine_sndr(tmp_path, swapped_taps(4, 12))
    assert figure < IDEAL_SNDR - 3.0


def test_raw_offset_within_and_beyond_trim(tmp_path):
    signs = [1, -1, 1, -1, 1, -1, 1]
    within = model_params.ideal([0.03 * s for s in signs], [0.03, -0.03, 0.03])
    beyond = model_params.ideal([0.06 * s for s in signs], [0.06, -0.06, 0.06])
    (tmp_path / "within").mkdir()
    (tmp_path / "beyond").mkdir()
    trimmed, _ = sine_sndr(tmp_path / "within", within)
    untrimmable, output = sine_sndr(tmp_path / "beyond", beyond)
    codes, ready, error = model_sim.trims(output)
    assert abs(trimmed - IDEAL_SNDR) < 0.5
    assert error == "1" * 10
    assert untrimmable < trimmed - 1.0


def test_unresolved_coarse_leaves_fine_low(tmp_path):
    # At 2 mV, comparator 4 sees 1.35 mV after its 0.65 mV offset at code 32 and needs
    # 7.05 ns with a 1 ns time constant, past the capture edge.
    levels = np.array([0.002, 0.030, -0.31])
    slow = model_params.ideal()
    slow["timing"].update(COARSE_T0=0.0, COARSE_TAU=1.0e-9)
    (tmp_path / "slow").mkdir()
    (tmp_path / "fast").mkdir()
    codes = convert(tmp_path / "slow", slow, levels, "+nocal")
    print(f"slow first stage: codes {codes.tolist()}")
    assert codes.tolist() == [12, 16, 9]
    codes = convert(tmp_path / "fast", model_params.ideal(), levels, "+nocal")
    assert codes.tolist() == [16, 16, 9]


def test_noise_is_seeded(tmp_path):
    levels = np.full(64, 0.00065)
    results = []
    for seed in (1, 1, 2):
        params = model_params.ideal()
        params.update(coarse_noise=0.002, fine_noise=0.002, seed=seed)
        folder = tmp_path / f"run{len(results)}"
        folder.mkdir()
        results.append(convert(folder, params, levels, "+nocal").tolist())
    print(f"codes seen with noise: {sorted(set(results[0]))}")
    assert set(results[0]) == {15, 16}
    assert results[0] == results[1]
    assert results[0] != results[2]


def test_sndr_of_known_tone():
    n = np.arange(sndr.SAMPLES)
    tone = 0.7 * np.sin(2 * np.pi * sndr.SIGNAL_BIN * n / sndr.SAMPLES)
    harmonic = 0.007 * np.sin(2 * np.pi * 3 * sndr.SIGNAL_BIN * n / sndr.SAMPLES)
    assert sndr.amplitude(tone + harmonic) == pytest.approx(0.7, rel=1e-9)
    assert sndr.sndr_db(tone + harmonic + 0.1) == pytest.approx(40.0, abs=0.1)
    assert sndr.sndr_db(2 * tone + harmonic) == pytest.approx(46.02, abs=0.1)


def test_sndr_of_ideal_quantizer_tracks_amplitude():
    n = np.arange(sndr.SAMPLES)
    full = 0.8 * 10 ** (-1 / 20) * np.sin(2 * np.pi * sndr.SIGNAL_BIN * n / sndr.SAMPLES)
    figures = [sndr.sndr_db(sndr.to_volts(qc.ideal_code(full * scale))) for scale in (1.0, 0.5)]
    print(f"ideal quantizer: {figures[0]:.2f} dB at -1 dBFS, {figures[1]:.2f} dB at -7 dBFS")
    assert figures[0] == pytest.approx(IDEAL_SNDR, abs=0.5)
    assert figures[0] - figures[1] == pytest.approx(6.02, abs=1.0)


def test_read_codes_rejects_bad_records(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("\n".join(["3"] * 8) + "\n")
    assert sndr.read_codes(good, 8).tolist() == [3] * 8
    cases = {
        "garbled.txt": "3\n4\nx\n5\n",
        "short.txt": "3\n4\n",
        "range.txt": "3\n32\n4\n5\n",
        "fraction.txt": "3\n4.5\n4\n5\n",
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(ValueError):
            sndr.read_codes(path, 4)
    with pytest.raises(ValueError):
        sndr.read_codes(tmp_path / "absent.txt", 4)
    with pytest.raises(ValueError):
        sndr.sndr_db(np.ones(8))
