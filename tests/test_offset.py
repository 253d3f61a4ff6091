"""Tests of the offset bench measurement."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from scripts import offset


def bench_log(raw, residual, trims, nodes, ranges=(4,), done=True, raw_ranges=None):
    lines = ["some ngspice chatter = 3"]
    for range_index in raw_ranges or ranges:
        for slot, codes in raw.items():
            lines.append(f"offset_search slot={slot} pass=raw range={range_index} code={codes[range_index]}")
    for slot, (code, error) in trims.items():
        lines.append(f"offset_trim slot={slot} code={code} error={error}")
    for range_index in ranges:
        for slot, codes in residual.items():
            lines.append(f"offset_search slot={slot} pass=residual range={range_index} code={codes[range_index]}")
    for slot, code in nodes.items():
        lines.append(f"offset_trim_node slot={slot} code={code}")
    if done:
        lines.append("offset_done")
    return "\n".join(lines)


def test_code_to_offset():
    print("checking the code scale")
    assert offset.offset_mv(256) == pytest.approx(0.125)
    assert offset.offset_mv(255) == pytest.approx(-0.125)
    assert offset.offset_mv(296) == pytest.approx(10.125)
    assert offset.offset_mv(0) == pytest.approx(-63.875)
    with pytest.raises(ValueError):
        offset.offset_mv(512)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    print(f"checking the worst slot with the slots in order {order}")
    raw_codes = [216, 300][::order]
    residual_codes = [259, 248][::order]
    raw = {1: {4: raw_codes[0]}, 2: {4: raw_codes[1]}}
    residual = {1: {4: residual_codes[0]}, 2: {4: residual_codes[1]}}
    trims = {1: (40, 0), 2: (25, 0)}
    nodes = {1: 40, 2: 25}
    result = offset.summarize(offset.parse_log(bench_log(raw, residual, trims, nodes)), [1, 2], [4])
    assert result["raw_mv"] == pytest.approx(11.125)
    assert result["residual_mv"] == pytest.approx(1.875)
    assert result["mismatches"] == []


def test_raw_at_range_4_alone():
    print("checking the top-level fine bench, whose raw searches run at range 4 alone")
    raw = {slot: {4: 256 + 8 * slot} for slot in (1, 2, 3)}
    residual = {slot: {4: 257, 0: 256, 7: 255} for slot in (1, 2, 3)}
    residual[3][7] = 244
    trims = {slot: (32, 0) for slot in (1, 2, 3)}
    nodes = {slot: 32 for slot in (1, 2, 3)}
    log = offset.parse_log(bench_log(raw, residual, trims, nodes, ranges=(4, 0, 7), raw_ranges=(4,)))
    result = offset.summarize(log, [1, 2, 3], [4, 0, 7], raw_ranges=[4])
    assert result["raw_mv"] == pytest.approx(6.125)
    assert result["residual_mv"] == pytest.approx(2.875)
    assert result["residual_min_mv"] == pytest.approx(-2.875)

    # the row's own bench needs raw searches at every range
    with pytest.raises(ValueError):
        offset.summarize(log, [1, 2, 3], [4, 0, 7])


def test_fine_ranges_and_sign():
    print("checking that every fine range counts and that a negative offset wins by size")
    raw = {slot: {4: 256, 0: 257, 7: 258} for slot in (1, 2, 3)}
    raw[3][7] = 300
    residual = {slot: {4: 257, 0: 256, 7: 255} for slot in (1, 2, 3)}
    residual[2][0] = 240
    trims = {slot: (32, 0) for slot in (1, 2, 3)}
    nodes = {slot: 32 for slot in (1, 2, 3)}
    text = bench_log(raw, residual, trims, nodes, ranges=(4, 0, 7))
    result = offset.summarize(offset.parse_log(text), [1, 2, 3], [4, 0, 7])
    assert result["raw_mv"] == pytest.approx(11.125)
    assert result["residual_mv"] == pytest.approx(3.875)
    assert result["rows"][1]["residual_mv"] == pytest.approx([0.375, -3.875, -0.125])


def test_trim_node_mismatch_is_reported():
    print("checking that a trim node off the reported code is caught")
    text = bench_log({1: {4: 256}}, {1: {4: 256}}, {1: (33, 0)}, {1: 1})
    result = offset.summarize(offset.parse_log(text), [1], [4])
    assert result["mismatches"] == [1]


@pytest.mark.parametrize("drop", ["raw", "residual", "trim", "node", "done"])
def test_missing_results_fail(drop):
    print(f"checking that a log without its {drop} lines fails")
    raw = {} if drop == "raw" else {1: {4: 256}}
    residual = {} if drop == "residual" else {1: {4: 256}}
    trims = {} if drop == "trim" else {1: (32, 0)}
    nodes = {} if drop == "node" else {1: 32}
    text = bench_log(raw, residual, trims, nodes, done=drop != "done")
    with pytest.raises(ValueError):
        offset.summarize(offset.parse_log(text), [1], [4])


def test_garbled_lines_fail():
    print("checking duplicated and fractional reports")
    text = bench_log({1: {4: 256}}, {1: {4: 256}}, {1: (32, 0)}, {1: 32})
    with pytest.raises(ValueError):
        offset.parse_log(text + "\noffset_search slot=1 pass=raw range=4 code=250")
    with pytest.raises(ValueError):
        offset.parse_log(text.replace("offset_trim_node slot=1 code=32", "offset_trim_node slot=1 code=31.5"))


@pytest.mark.parametrize("end", [0, 511])
def test_search_at_its_end_fails(end):
    print(f"checking that a search ending on code {end} gives no figure")
    text = bench_log({1: {4: 256}}, {1: {4: end}}, {1: (32, 0)}, {1: 32})
    with pytest.raises(ValueError):
        offset.summarize(offset.parse_log(text), [1], [4])


@pytest.mark.parametrize("order", [1, -1])
def test_calibrated_trim_in_both_orders(order):
    print(f"checking that each slot reports its own calibrated trim, slots in order {order}")
    trim_codes = [17, 44][::order]
    trims = {1: (trim_codes[0], 0), 2: (trim_codes[1], 1)}
    nodes = {1: trim_codes[0], 2: trim_codes[1]}
    text = bench_log({1: {4: 250}, 2: {4: 262}}, {1: {4: 259}, 2: {4: 254}}, trims, nodes)
    result = offset.summarize(offset.parse_log(text), [1, 2], [4])
    assert [row["trim"] for row in result["rows"]] == trim_codes
    assert [row["trim_node"] for row in result["rows"]] == trim_codes
    assert [row["error"] for row in result["rows"]] == [0, 1]


@pytest.mark.parametrize("order", [1, -1])
def test_signed_spread(order):
    print(f"checking the signed residual spread, slots in order {order}")
    codes = [250, 263][::order]
    residual = {1: {4: codes[0]}, 2: {4: codes[1]}}
    text = bench_log({1: {4: 256}, 2: {4: 256}}, residual, {1: (32, 0), 2: (32, 0)}, {1: 32, 2: 32})
    result = offset.summarize(offset.parse_log(text), [1, 2], [4])
    assert result["residual_min_mv"] == pytest.approx(-1.375)
    assert result["residual_max_mv"] == pytest.approx(1.875)
    assert result["residual_mean_mv"] == pytest.approx(0.25)
    assert result["residual_mv"] == pytest.approx(1.875)


def test_no_step_at_code_zero():
    print("checking that a trim at code 0 reports no step, and one above it does")
    lines = [f"offset_search slot={slot} pass=raw range=4 code=300" for slot in (1, 2)]
    lines += ["offset_trim slot=1 code=0 error=1", "offset_trim slot=2 code=9 error=0"]
    lines += [f"offset_search slot={slot} pass=residual range=4 code=250" for slot in (1, 2)]
    lines += [f"offset_search slot={slot} pass=below range=4 code=240" for slot in (1, 2)]
    lines += ["offset_trim_node slot=1 code=0", "offset_trim_node slot=2 code=9", "offset_done"]
    result = offset.summarize(offset.parse_log("\n".join(lines)), [1, 2], [4], steps=True)
    assert [row["step_mv"] for row in result["rows"]] == [None, pytest.approx(2.5)]
    assert result["step_max_mv"] == pytest.approx(2.5)
