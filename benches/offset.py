"""Raw and residual offsets of the offset_coarse and offset_fine benches."""

import os
import sys

sys.path.insert(0, os.getcwd())
from scripts import offset

BENCHES = {
    "coarse": {"slots": range(1, 8), "ranges": [4], "steps": False},
    "fine": {"slots": range(1, 4), "ranges": [4, 0, 7], "steps": False},
    "fine_top": {"slots": range(1, 4), "ranges": [4, 0, 7], "raw_ranges": [4], "steps": False},
    # The whole quantizer's raw searches are not read: with the first stage untrimmed, a
    # trial can cross a first-stage threshold and read another range's comparator.
    "fine_residual": {"slots": range(1, 4), "ranges": [4, 0, 7], "raw_ranges": [], "steps": False},
    "coarse_step": {"slots": range(1, 8), "ranges": [4], "steps": True},
    "fine_step": {"slots": range(1, 4), "ranges": [4, 0, 7], "steps": True},
    "coarse_history": {"slots": range(1, 8), "history": True},
    "fine_history": {"slots": range(1, 4), "history": True},
}


def report_history(rows):
    """Every comparator's offsets after forced high and low decisions, and the largest move."""
    for row in rows:
        print(f"{sys.argv[1]} slot {row['slot']}: trim {row['trim']:2d}, after a high decision"
              f" {row['after_high_mv']:+7.3f} mV, after a low one {row['after_low_mv']:+7.3f} mV,"
              f" difference {row['history_mv']:+7.3f} mV")
    print(f"history_max_mv = {max(abs(row['history_mv']) for row in rows):.3f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: offset.py " + "|".join(BENCHES))
    bench = BENCHES[sys.argv[1]]
    path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        with open(path) as handle:
            log = offset.parse_log(handle.read())
        if bench.get("history"):
            report_history(offset.history(log, list(bench["slots"])))
            return
        result = offset.summarize(log, list(bench["slots"]), bench["ranges"], bench["steps"],
                                  bench.get("raw_ranges"))
    except (OSError, ValueError) as error:
        sys.exit(f"offset: {error}")

    # Report every comparator, ranges in search order
    for row in result["rows"]:
        raw = " ".join(f"{value:+7.3f}" for value in row["raw_mv"])
        raw = f"raw {raw} mV" if raw else "raw not read"
        residual = " ".join(f"{value:+7.3f}" for value in row["residual_mv"])
        step = "" if row["step_mv"] is None else f", step {row['step_mv']:.3f} mV"
        print(f"{sys.argv[1]} slot {row['slot']}: {raw}, trim {row['trim']:2d}"
              f" (node {row['trim_node']:2d}), error {row['error']}, signed residual {residual} mV{step}")

    # Refuse figures when a trim node disagrees with the sequencer
    if result["mismatches"]:
        slots = ", ".join(str(slot) for slot in result["mismatches"])
        sys.exit(f"offset: trim nodes of slots {slots} differ from the codes the sequencer reported")
    if result["raw_mv"] is not None:
        print(f"raw_offset_mv = {result['raw_mv']:.3f}")
    print(f"residual_mv = {result['residual_mv']:.3f}")

    # Signed spread, which a centred search leaves on both sides of zero
    print(f"residual_min_mv = {result['residual_min_mv']:.3f}")
    print(f"residual_max_mv = {result['residual_max_mv']:.3f}")
    print(f"residual_mean_mv = {result['residual_mean_mv']:.3f}")
    if bench["steps"]:
        print(f"step_max_mv = {result['step_max_mv']:.3f}")


if __name__ == "__main__":
    main()
