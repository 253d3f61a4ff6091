"""Comparator offsets from the offset benches' search log."""

import re

STEP_MV = 0.25
MID_CODE = 256
TOP_CODE = 511
TRIM_BITS = 6

SEARCH = re.compile(r"^offset_search slot=(\d+) pass=(raw|residual|below|after_high|after_low)"
                    r" range=(\d+) code=(\d+)\s*$")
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


def summarize(log, slots, ranges, steps=False, raw_ranges=None):
    """Worst raw and residual offsets and the trim comparison.

    Residual searches run at every range in `ranges`, raw searches at every range in
    `raw_ranges` (by default the same; an empty list reads no raw search). A missing result, or a
    search that ended on its first or last code, raises ValueError, and a trim node that disagrees with the sequencer is listed in mismatches.
    With steps, every slot whose trim is above code 0 must have a search one code below
    its trim at the first range, and its step is the residual less that offset.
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
        trim, error = log["trims"][slot]
        if not 0 <= log["nodes"][slot] < 2 ** TRIM_BITS:
            raise ValueError(f"trim node code {log['nodes'][slot]} of slot {slot} out of range")
        if log["nodes"][slot] != trim:
            mismatches.append(slot)
        found = {}
        for kind, kind_ranges in (("raw", ranges if raw_ranges is None else raw_ranges), ("residual", ranges)):
            found[kind] = []
            for range_index in kind_ranges:
                key = (slot, kind, range_index)
                if key not in log["searches"]:
                    raise ValueError(f"no {kind} search result for slot {slot} at range {range_index}")
                code = log["searches"][key]
                if code in (0, TOP_CODE):
                    raise ValueError(f"{kind} search of slot {slot} at range {range_index} ran into"
                                     f" its end (code {code}), so the offset lies outside it")
                found[kind].append(offset_mv(code))
        # The step at the stop code, where a search one code below ran
        below = log["searches"].get((slot, "below", ranges[0]))
        step = None
        if steps and below is None and trim > 0:
            raise ValueError(f"no search one code below the trim of slot {slot}")
        # At code 0 the trim cannot step down, so that search measures no step.
        if steps and below is not None and trim > 0:
            if below in (0, TOP_CODE):
                raise ValueError(f"search one code below the trim of slot {slot} ran into its end")
            step = found["residual"][0] - offset_mv(below)
        rows.append({
            "slot": slot,
            "step_mv": step,
            "raw_mv": found["raw"],
            "trim": trim,
            "trim_node": log["nodes"][slot],
            "error": error,
            "residual_mv": found["residual"],
        })
    raw_worst = max((abs(value) for row in rows for value in row["raw_mv"]), default=None)
    residuals = [value for row in rows for value in row["residual_mv"]]
    measured = [row["step_mv"] for row in rows if row["step_mv"] is not None]
    return {"rows": rows, "raw_mv": raw_worst, "step_max_mv": max(measured) if measured else None, "residual_mv": max(abs(value) for value in residuals),
            "residual_min_mv": min(residuals), "residual_max_mv": max(residuals),
            "residual_mean_mv": sum(residuals) / len(residuals), "mismatches": mismatches}


def history(log, slots, range_index=4):
    """Offsets searched after a forced high and after a forced low decision, per slot.

    The difference, after high less after low, is how far a read moves with the
    decision before it. A missing search or one that ran into its end raises ValueError.
    """
    if not log["done"]:
        raise ValueError("the search logic never finished")
    rows = []
    for slot in slots:
        if slot not in log["trims"]:
            raise ValueError(f"no calibrated trim reported for slot {slot}")
        if log["nodes"].get(slot) != log["trims"][slot][0]:
            raise ValueError(f"trim node of slot {slot} differs from the code the sequencer reported")
        found = {}
        for kind in ("after_high", "after_low"):
            key = (slot, kind, range_index)
            if key not in log["searches"]:
                raise ValueError(f"no {kind} search result for slot {slot}")
            code = log["searches"][key]
            if code in (0, TOP_CODE):
                raise ValueError(f"{kind} search of slot {slot} ran into its end (code {code})")
            found[kind] = offset_mv(code)
        rows.append({"slot": slot, "trim": log["trims"][slot][0], "after_high_mv": found["after_high"],
                     "after_low_mv": found["after_low"],
                     "history_mv": found["after_high"] - found["after_low"]})
    return rows

