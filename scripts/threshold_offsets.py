"""Arguments for the overdrive bench from a threshold run."""

import argparse
import glob
import os
import re
import sys

NAMES = {"offset_after_low_uv": "offset_low", "offset_after_high_uv": "offset_high"}


def read_offsets(log):
    """Offsets in volts after a jump from each end, from the figures of a threshold run's log."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(offset_after_(?:low|high)_uv)\s*=\s*(\S+)\s*$", line)
        if match:
            found[NAMES[match.group(1)]] = float(match.group(2)) * 1e-6
    missing = sorted(set(NAMES.values()) - set(found))
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the threshold bench's output folder")
    parser.add_argument("threshold", type=int)
    args = parser.parse_args()
    paths = glob.glob(os.path.join(args.run, "spec", "threshold", f"*threshold_{args.threshold}*", "run.log"))
    if len(paths) != 1:
        sys.exit(f"expected one threshold {args.threshold} run below {args.run}, found {len(paths)}")
    with open(paths[0]) as handle:
        offsets = read_offsets(handle.read())
    print(f"--at threshold={args.threshold} --at offset_low={offsets['offset_low']:.9e}"
          f" --at offset_high={offsets['offset_high']:.9e}")


if __name__ == "__main__":
    main()
