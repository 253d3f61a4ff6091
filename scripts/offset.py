"""Comparator offsets from the offset benches' search log."""

import re

STEP_MV = 0.25
MID_CODE = 256
TOP_CODE = 511
TRIM_BITS = 6

SEARCH = re.compile(r"^offset_search slot=(\d+) pass=(raw|residual) range=(\d+) code=(\d+)\s*$")
TRIM = re.compile(r"^offset_trim slot=(\d+) code=(\d+) error=([01])\s*$")
NODE = re.compile(r"^offset_trim_node slot=(\d+) code=([-+0-9.eE]+)\s*$")
DONE = re.compile(r"^offset_done\s*$")


def offset_mv(code):
    """Offset that a finished bisection found: the comparator reads low at code and high one code up."""
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"search code {code} outside 0..{TOP_CODE}")
    return (code - MID_CODE) * STEP_MV + STEP_MV / 2


def parse_log(text):
    """Search results, sequencer trims and trim-node read-backs printed during a run."""
    searches = {}
    trims = {}
    nodes = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if match := SEARCH.match(line):
            slot, kind, range_index, code = match.groups()
            key = (int(slot), kind, int(range_index))
            if key in searches:
                raise ValueError(f"search {key} reported twice")
            searches[key] = int(code)
        elif match := TRIM.match(line):
            slot, code, error = (int(value) for value in match.groups())
            if slot in trims:
                raise ValueError(f"trim of slot {slot} reported twice")
            trims[slot] = (code, error)
        elif match := NODE.match(line):
            slot = int(match.group(1))
            value = float(match.group(2))
            if value != int(value):
                raise ValueError(f"trim node code {value} of slot {slot} is not a whole number")
            nodes[slot] = int(value)
        elif DONE.match(line):
            done = True
    return {"searches": searches, "trims": trims, "nodes": nodes, "done": done}


def summarize(log, slots, ranges):
    """Worst raw and residual offsets and the trim comparison.

    Raw and residual searches run at every range in `ranges`. A missing result, or a
    search that ended on its first or last code, raises ValueError, and a trim node that disagrees with the sequencer is listed in mismatches.
    """
    if not log["done"]:
        raise ValueError("the search logic never finished")
    rows = []
    mismatches = []
    for slot in slots:
        if slot not in log["trims"]:
            raise ValueError(f"no calibrated trim reported for slot {slot}")
        if slot not in log["nodes"]:
            raise ValueError(f"no trim node read back for slot {slot}")
        code, error = log["trims"][slot]
        if not 0 <= log["nodes"][slot] < 2 ** TRIM_BITS:
            raise ValueError(f"trim node code {log['nodes'][slot]} of slot {slot} out of range")
        if log["nodes"][slot] != code:
            mismatches.append(slot)
        found = {}
        for kind in ("raw", "residual"):
            found[kind] = []
            for range_index in ranges:
                key = (slot, kind, range_index)
                if key not in log["searches"]:
                    raise ValueError(f"no {kind} search result for slot {slot} at range {range_index}")
                code = log["searches"][key]
                if code in (0, TOP_CODE):
                    raise ValueError(f"{kind} search of slot {slot} at range {range_index} ran into"
                                     f" its end (code {code}), so the offset lies outside it")
                found[kind].append(offset_mv(code))
        rows.append({
            "slot": slot,
            "raw_mv": found["raw"],
            "trim": code,
            "trim_node": log["nodes"][slot],
            "error": error,
            "residual_mv": found["residual"],
        })
    raw_worst = max(abs(value) for row in rows for value in row["raw_mv"])
    residual_worst = max(abs(value) for row in rows for value in row["residual_mv"])
    return {"rows": rows, "raw_mv": raw_worst, "residual_mv": residual_worst, "mismatches": mismatches}
