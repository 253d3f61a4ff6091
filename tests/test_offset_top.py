"""Tests of the offset benches' search logic around ideal comparators."""

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from scripts import offset

# raw offset at code 32 and trim step of each ideal comparator, as in the testbench (mV)
COMPARATORS = {1: (-10.0, 1.5), 2: (7.3, -0.8), 3: (-21.0, 2.6)}


def run_bench(tmp_path, *parameters):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the search logic")
    build = tmp_path / "offset_top_tb.vvp"
    sources = [os.path.join(ROOT, name) for name in
               ("rtl/vouta_calibration.sv", "rtl/vouta_offset_top.sv", "tests/cases/offset_top_tb.sv")]
    options = [f"-Poffset_top_tb.{parameter}" for parameter in parameters]
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(build), "-s", "offset_top_tb", *sources],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True)
    return result.stdout


def test_half_step_and_local_step(tmp_path):
    print("running the search logic with the half-step unit and the search one code below")
    text = run_bench(tmp_path)
    assert "never finished" not in text
    result = offset.summarize(offset.parse_log(text), [1, 2, 3], [4, 0, 7], steps=True)
    assert result["mismatches"] == []
    for row in result["rows"]:
        raw, step = COMPARATORS[row["slot"]]
        print(f"slot {row['slot']}: trim {row['trim']}, residual {row['residual_mv']}, step {row['step_mv']}")

        # centred: within half a step and one search code either way
        for value in row["residual_mv"]:
            assert abs(value) <= abs(step) / 2 + 0.25
        assert row["step_mv"] == pytest.approx(step, abs=0.25)
        assert row["error"] == 0


def test_missing_step_search_fails(tmp_path):
    print("checking that a log without the search one code below fails")
    text = run_bench(tmp_path)
    lines = [line for line in text.splitlines() if "pass=below" not in line]
    with pytest.raises(ValueError):
        offset.summarize(offset.parse_log("\n".join(lines)), [1, 2, 3], [4, 0, 7], steps=True)


@pytest.mark.parametrize("hysteresis_uv", [0, 1000, -600])
def test_reads_after_forced_decisions(tmp_path, hysteresis_uv):
    print(f"running the searches after forced decisions, hysteresis {hysteresis_uv} uV")
    text = run_bench(tmp_path, "LOCAL_STEP=0", "HISTORY=1", f"HYSTERESIS={hysteresis_uv}")
    assert "never finished" not in text
    assert "pass=residual" not in text
    rows = offset.history(offset.parse_log(text), [1, 2, 3])
    for row in rows:
        print(f"slot {row['slot']}: after high {row['after_high_mv']}, after low {row['after_low_mv']}")

        # a high decision raises the next threshold by the hysteresis, a low one lowers it
        assert row["history_mv"] == pytest.approx(2 * hysteresis_uv / 1000, abs=0.25)


def test_missing_history_search_fails(tmp_path):
    print("checking that a log without the search after a forced low decision fails")
    text = run_bench(tmp_path, "LOCAL_STEP=0", "HISTORY=1")
    lines = [line for line in text.splitlines() if "pass=after_low" not in line]
    with pytest.raises(ValueError):
        offset.history(offset.parse_log("\n".join(lines)), [1, 2, 3])



def declared_outputs():
    """Output ports of the offset top in declaration order, each as (name, msb, lsb)."""
    with open(os.path.join(ROOT, "rtl/vouta_offset_top.sv")) as handle:
        text = handle.read()
    ports = re.findall(r"^\s*output\s+(?:wire|reg)\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text, re.M)
    return [(name, int(msb or 0), int(lsb or 0)) for msb, lsb, name in ports]


def declared_inputs():
    """Input ports of the offset top in declaration order, each as (name, msb, lsb)."""
    with open(os.path.join(ROOT, "rtl/vouta_offset_top.sv")) as handle:
        text = handle.read()
    ports = re.findall(r"^\s*input\s+wire\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text, re.M)
    return [(name, int(msb or 0), int(lsb or 0)) for msb, lsb, name in ports]


def deck_inputs(name):
    """Nets bridged into the search logic's inputs, in the order of its input pins."""
    with open(os.path.join(ROOT, "benches", name)) as handle:
        text = handle.read().replace("\n+", "")
    sense = re.search(r"^ASENSE \[([^\]]*)\]\s*\[([^\]]*)\] sense", text, re.M)
    seq = re.search(r"^ASEQ \[([^\]]*)\]", text, re.M)
    if sense is None or seq is None:
        raise ValueError(f"no search logic instance in {name}")
    nets = dict(zip(sense.group(2).split(), sense.group(1).split()))
    return [nets[pin] for pin in seq.group(1).split()]


@pytest.mark.parametrize("deck", ["offset_fine_top.sp", "offset_fine.sp", "offset_coarse.sp"])
def test_deck_inputs_follow_the_ports(deck):
    print(f"checking that {deck} feeds every input bit of the offset top in declaration order")
    nets = deck_inputs(deck)
    ports = declared_inputs()
    assert len(nets) == sum(msb - lsb + 1 for _, msb, lsb in ports)
    place = {}
    for port, msb, lsb in ports:
        for bit in range(msb, lsb - 1, -1):
            place[(port, bit)] = len(place)
    assert nets[place[("clk", 0)]] == "CLK"

    # second-stage decisions on decision, the first stage's on first_stage in the top bench
    fine = "fine" in deck
    for slot in (1, 2, 3) if fine else range(1, 8):
        assert nets[place[("decision", slot - 1)]] == (f"F{slot}" if fine else f"C{slot}")
    for slot in range(1, 8):
        assert nets[place[("first_stage", slot - 1)]] == (f"C{slot}" if deck == "offset_fine_top.sp" else "VSS")


def deck_outputs(name):
    """Digital output pins of the search logic's instance in a generated deck."""
    with open(os.path.join(ROOT, "benches", name)) as handle:
        text = handle.read().replace("\n+", "")
    match = re.search(r"^ASEQ \[[^\]]*\]\s*\[([^\]]*)\] search", text, re.M)
    if match is None:
        raise ValueError(f"no search logic instance in {name}")
    return match.group(1).split()


@pytest.mark.parametrize("deck", ["offset_fine_top.sp", "offset_fine.sp", "offset_coarse.sp"])
def test_deck_pins_follow_the_ports(deck):
    print(f"checking that {deck} maps every output bit of the offset top in declaration order")
    pins = deck_outputs(deck)
    ports = declared_outputs()
    assert len(pins) == sum(msb - lsb + 1 for _, msb, lsb in ports)
    place = {}
    for name, msb, lsb in ports:
        for bit in range(msb, lsb - 1, -1):
            place[(name, bit)] = len(place)

    # each trim port carries its slot's bits, MSB first
    slots = (1, 2, 3) if "fine" in deck else range(1, 8)
    for slot in slots:
        for bit in range(6):
            assert pins[place[(f"trim{slot}", bit)]] == f"DT{slot}_{bit}"

    # the first-stage trims of the top-level bench, split over two ports
    if deck == "offset_fine_top.sp":
        for bit in range(42):
            port = "first_trim_low" if bit < 21 else "first_trim_high"
            assert pins[place[(port, bit % 21)]] == f"DFT{bit // 6 + 1}_{bit % 6}"
