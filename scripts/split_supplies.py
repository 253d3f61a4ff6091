"""Copy the quantizer top with one supply net for each block instance."""

import argparse
import re
import sys


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_supplies(text, top="vouta", supply="VDD"):
    """Body of subcircuit top with every instance's supply renamed SUPPLY_INSTANCE.

    Returns the new lines and the list of new supply nets. An instance that meets the
    supply on any pin but its first fails, because it could not be renamed safely.
    """
    lines = logical_lines(text)
    starts = [n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{top}\b", line, re.I)]
    ends = [n for n, line in enumerate(lines) if re.match(rf"\.ends\s+{top}\b", line, re.I)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError(f"no single subcircuit {top}")
    body, supplies = [], []
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        if words[0][0].upper() != "X":
            if supply.upper() in (word.upper() for word in words[1:-1]):
                raise ValueError(f"{words[0]} is not a block but meets {supply}")
            body.append(line)
            continue
        pins = [word.upper() for word in words[1:-1]]
        if supply.upper() in pins[1:]:
            raise ValueError(f"{words[0]} meets {supply} on a pin other than its first")
        if pins and pins[0] == supply.upper():
            net = f"{supply}_{words[0].upper()}"
            words[1] = net
            supplies.append(net)
        body.append(" ".join(words))
    if not supplies:
        raise ValueError(f"no instance of {top} takes {supply}")
    return body, supplies


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.source) as handle:
        body, supplies = split_supplies(handle.read())
    with open(args.output, "w") as handle:
        handle.write(f"* Vouta top flattened with block supplies, made from {args.source}\n")
        handle.write("\n".join(body) + "\n")
    print(f"{args.output}: {len(supplies)} block supplies, {' '.join(supplies)}")


if __name__ == "__main__":
    sys.exit(main())
