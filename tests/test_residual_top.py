"""Tests of the whole-quantizer residual logic around an ideal quantizer."""

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from scripts import offset

# offset at code 0, trim step and shifts at ranges 0 and 7 of each ideal second-stage
# comparator, as in the testbench (mV)
COMPARATORS = {1: (-10.0, 1.5, 1.25, -0.5), 2: (7.3, -0.8, 0.0, 3.0), 3: (-21.0, 2.6, -2.0, 0.75)}


def run_bench(tmp_path, dwell=1):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the residual logic")
    build = tmp_path / "residual_top_tb.vvp"
    sources = [os.path.join(ROOT, name) for name in
               ("rtl/vouta_calibration.sv", "rtl/vouta_residual_top.sv", "tests/cases/residual_top_tb.sv")]
    subprocess.run(["iverilog", "-g2012", f"-Presidual_top_tb.DWELL={dwell}", "-o", str(build),
                    "-s", "residual_top_tb", *sources], check=True)
    result = subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True)
    return result.stdout


@pytest.mark.parametrize("dwell", [1, 3])
def test_residual_at_each_range(tmp_path, dwell):
    print(f"running the residual logic on an ideal quantizer with thresholds shifted by range, {dwell} conversions a trial")
    text = run_bench(tmp_path, dwell)
    assert "never finished" not in text
    result = offset.summarize(offset.parse_log(text), [1, 2, 3], [4, 0, 7], raw_ranges=[])
    assert result["mismatches"] == []
    for row in result["rows"]:
        raw, step, low, high = COMPARATORS[row["slot"]]
        print(f"slot {row['slot']}: raw {row['raw_mv']}, trim {row['trim']}, residual {row['residual_mv']}")
        assert row["error"] == 0
        assert row["raw_mv"] == []
        trimmed = raw + row["trim"] * step
        # the search places the input in the range that the first stage picks
        for value, shift in zip(row["residual_mv"], (0.0, low, high)):
            assert value == pytest.approx(trimmed + shift, abs=0.25)
        assert abs(row["residual_mv"][0]) <= abs(step) / 2 + 0.25


def test_first_stage_calibrated(tmp_path):
    print("checking that the sequencer calibrated the ideal first stage without an error bit")
    text = run_bench(tmp_path)
    lines = [line for line in text.splitlines() if line.startswith("offset_first_trim")]
    assert len(lines) == 7
    assert all(line.endswith("error=0") for line in lines)


def ports(direction):
    """Ports of the residual top in declaration order, each as (name, msb, lsb)."""
    with open(os.path.join(ROOT, "rtl/vouta_residual_top.sv")) as handle:
        text = handle.read()
    found = re.findall(rf"^\s*{direction}\s+(?:wire|reg)\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text, re.M)
    return [(name, int(msb or 0), int(lsb or 0)) for msb, lsb, name in found]


def places(declared):
    """Position of every port bit on the instance, each port MSB first."""
    place = {}
    for name, msb, lsb in declared:
        for bit in range(msb, lsb - 1, -1):
            place[(name, bit)] = len(place)
    return place


def test_deck_follows_the_ports():
    print("checking that benches/fine_residual.sp maps every bit of the residual top in declaration order")
    with open(os.path.join(ROOT, "benches/fine_residual.sp")) as handle:
        text = handle.read().replace("\n+", "")
    sense = re.search(r"^ASENSE \[([^\]]*)\]\s*\[([^\]]*)\] sense", text, re.M)
    seq = re.search(r"^ASEQ \[([^\]]*)\]\s*\[([^\]]*)\] residual", text, re.M)
    code = re.search(r"^ACODE \[([^\]]*)\]\s*\[([^\]]*)\] drive", text, re.M)
    assert sense and seq and code

    # inputs: the clock, the reset and the held output pins
    nets = dict(zip(sense.group(2).split(), sense.group(1).split()))
    inputs = [nets[pin] for pin in seq.group(1).split()]
    place = places(ports("input"))
    assert len(inputs) == len(place)
    assert inputs[place[("clk", 0)]] == "CLK"
    assert inputs[place[("rst_n", 0)]] == "RST_SRC"
    for k in range(7):
        assert inputs[place[("coarse", k)]] == f"C{k + 1}"
    for k in range(3):
        assert inputs[place[("fine", k)]] == f"F{k + 1}"

    # outputs: trims, search and threshold codes into their lanes and sources
    outputs = seq.group(2).split()
    place = places(ports("output"))
    assert len(outputs) == len(place)
    assert outputs[place[("cal", 0)]] == "DCAL"
    assert outputs[place[("done", 0)]] == "DDONE"
    for stage, count in (("c", 7), ("f", 3)):
        for slot in range(1, count + 1):
            for bit in range(6):
                assert outputs[place[(f"trim{stage}{slot}", bit)]] == f"DT{stage.upper()}{slot}_{bit}"
    driven = dict(zip(code.group(1).split(), code.group(2).split()))
    for port, node, bits in (("search", "S", 9), ("threshold", "K", 5)):
        for bit in range(bits):
            assert driven[outputs[place[(port, bit)]]] == f"{node}_{bit}"

    # every trim lane joins its bits to the quantizer's trim pins in order
    for stage, count in (("C", 7), ("F", 3)):
        for slot in range(1, count + 1):
            lane = re.search(rf"^XLANE{stage}{slot} (.*) residual_trim_lane", text, re.M)
            assert lane is not None
            assert lane.group(1).split() == ([f"DT{stage}{slot}_{bit}" for bit in range(6)]
                                             + [f"TRIM{stage}{slot}_{bit}" for bit in range(6)])
