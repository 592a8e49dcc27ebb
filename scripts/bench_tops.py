#!/usr/bin/env python3
"""Write the torgm tops that benches run in place of the product's controller or trim."""

# Both tops are circuit/torgm.spice with one card changed, so the benches run
# on the product's own wiring:
# - cosim: the controller's card moves to the co-simulated subcircuit that
#   the testmode and calibration decks define, its nets unchanged.
# - trimmed: the bias card takes its trim from new ports forced_trim0..4,
#   which a bench drives with a found or chosen code, and the subcircuit is
#   renamed torgm_trimmed. The controller's trim outputs then drive nothing.

import argparse
import re
import sys

CONTROLLER = "torgm_ctrl"
COSIMULATED = "torgm_ctrl_cosim"
BIAS = "bias"
TOP = "torgm"
TRIMMED = "torgm_trimmed"
TRIM_BITS = 5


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


def instances(text, subcircuit):
    """(line indices, fields) of every instance of subcircuit."""
    lines = text.splitlines()
    found = []
    for group in cards(text):
        fields = " ".join(lines[index].lstrip("+") for index in group).split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == subcircuit:
            found.append((group, fields))
    return found


def replace_card(text, subcircuit, change, source, note):
    """The text with the one instance of subcircuit rewritten by change(fields)."""
    lines = text.splitlines()
    found = instances(text, subcircuit)
    if len(found) != 1:
        raise TopError(f"{source} has {len(found)} instances of {subcircuit}, not one")
    group, fields = found[0]
    header = [f"* generated from {source} by scripts/bench_tops.py, {note(fields)}"]
    body = lines[:group[0]] + [" ".join(change(fields))] + lines[group[-1] + 1:]
    return "\n".join(header + body) + "\n"


def retarget(text, source="circuit/torgm.spice"):
    """The text with its one controller card moved to the co-simulated subcircuit."""
    return replace_card(text, CONTROLLER, lambda fields: fields[:-1] + [COSIMULATED], source,
                        lambda fields: f"with {fields[0]} on {COSIMULATED}")


def trimmed(text, source="circuit/torgm.spice"):
    """The text with the bias trim on new ports of a subcircuit renamed torgm_trimmed."""
    forced = [f"forced_trim{bit}" for bit in range(TRIM_BITS)]

    def force(fields):
        for bit in range(TRIM_BITS):
            name = f"trim{bit}"
            if fields.count(name) != 1:
                raise TopError(f"{source}: the {BIAS} card has {fields.count(name)} pins {name}")
            fields[fields.index(name)] = forced[bit]
        return fields

    text = replace_card(text, BIAS, force, source,
                        lambda fields: f"with {fields[0]}'s trim on ports of {TRIMMED}")
    header = re.compile(rf"^\.subckt[ \t]+{TOP}[ \t]+(.*?)[ \t]+vdd[ \t]+vss[ \t]*$", re.MULTILINE | re.IGNORECASE)
    matches = header.findall(text)
    if len(matches) != 1:
        raise TopError(f"{source} has {len(matches)} .subckt {TOP} lines ending in vdd vss, not one")
    text = header.sub(lambda m: f".subckt {TRIMMED} {m.group(1)} {' '.join(forced)} vdd vss", text)
    return re.sub(rf"^\.ends[ \t]+{TOP}[ \t]*$", f".ends {TRIMMED}", text, flags=re.MULTILINE | re.IGNORECASE)


TOPS = {"cosim": retarget, "trimmed": trimmed}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", choices=sorted(TOPS))
    parser.add_argument("source")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as handle:
            text = handle.read()
        top = TOPS[arguments.top](text, arguments.source)
    except (OSError, UnicodeDecodeError, TopError) as error:
        sys.exit(f"bench_tops.py: {error}")
    with open(arguments.output, "w") as handle:
        handle.write(top)


if __name__ == "__main__":
    main()
