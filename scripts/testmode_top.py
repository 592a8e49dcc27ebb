#!/usr/bin/env python3
"""Write the torgm top for the testmode deck, with the controller co-simulated."""

# Only the controller's card changes: its nets stay as circuit/torgm.spice
# wires them and its subcircuit becomes the co-simulated one, so the test
# mode runs on the product's own wiring.

import argparse
import sys

CONTROLLER = "torgm_ctrl"
COSIMULATED = "torgm_ctrl_cosim"


class TopError(Exception):
    pass


def cards(text):
    """Logical cards of a SPICE text as lists of line indices, continuations joined."""
    groups = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def retarget(text, source="circuit/torgm.spice"):
    """The text with its one controller card moved to the co-simulated subcircuit."""
    lines = text.splitlines()
    found = []
    for group in cards(text):
        fields = " ".join(lines[index].lstrip("+") for index in group).split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == CONTROLLER:
            found.append((group, fields))
    if len(found) != 1:
        raise TopError(f"{source} has {len(found)} instances of {CONTROLLER}, not one")

    group, fields = found[0]
    card = " ".join(fields[:-1] + [COSIMULATED])
    header = [f"* generated from {source} by scripts/testmode_top.py, "
              f"with {fields[0]} on {COSIMULATED}"]
    body = lines[:group[0]] + [card] + lines[group[-1] + 1:]
    return "\n".join(header + body) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as handle:
            text = handle.read()
        top = retarget(text, arguments.source)
    except (OSError, UnicodeDecodeError, TopError) as error:
        sys.exit(f"testmode_top.py: {error}")
    with open(arguments.output, "w") as handle:
        handle.write(top)


if __name__ == "__main__":
    main()
