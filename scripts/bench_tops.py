#!/usr/bin/env python3
"""Write the torgm tops that benches run in place of the product's controller or trim."""

# Every top is circuit/torgm.spice with one or two cards changed, so the
# benches run on the product's own wiring:
# - cosim: the controller's card moves to the co-simulated subcircuit of the
#   testmode and calibration decks, its nets unchanged.
# - static: the controller's card moves to its normal-mode stand-in
#   (benches/torgm_ctrl_static.spice), for the decks that hold the clock low.
# - trimmed: the static top with the bias card's trim on new ports
#   forced_trim0..4, which a bench drives with a found or chosen code, and the
#   subcircuit renamed torgm_trimmed. The controller's trim outputs then
#   drive nothing.

import argparse
import re
import sys

CONTROLLER = "torgm_ctrl"
COSIMULATED = "torgm_ctrl_cosim"
STATIC = "torgm_ctrl_static"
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


def replace_card(text, subcircuit, change, source):
    """(text with the one instance of subcircuit rewritten by change(fields), its name)."""
    lines = text.splitlines()
    found = instances(text, subcircuit)
    if len(found) != 1:
        raise TopError(f"{source} has {len(found)} instances of {subcircuit}, not one")
    group, fields = found[0]
    body = lines[:group[0]] + [" ".join(change(fields))] + lines[group[-1] + 1:]
    return "\n".join(body) + "\n", fields[0]


def generated(text, source, note):
    return f"* generated from {source} by scripts/bench_tops.py, {note}\n" + text


def moved(text, target, source):
    """The text with its controller card on target, and the card's name."""
    return replace_card(text, CONTROLLER, lambda fields: fields[:-1] + [target], source)


def retarget(text, source="circuit/torgm.spice", target=COSIMULATED):
    """The text with its one controller card moved to target, the co-simulated one by default."""
    text, name = moved(text, target, source)
    return generated(text, source, f"with {name} on {target}")


def static(text, source="circuit/torgm.spice"):
    return retarget(text, source, STATIC)


def trimmed(text, source="circuit/torgm.spice"):
    """The static top with the bias trim on new ports of a subcircuit renamed torgm_trimmed."""
    forced = [f"forced_trim{bit}" for bit in range(TRIM_BITS)]
    text, controller = moved(text, STATIC, source)

    def force(fields):
        for bit in range(TRIM_BITS):
            name = f"trim{bit}"
            if fields.count(name) != 1:
                raise TopError(f"{source}: the {BIAS} card has {fields.count(name)} pins {name}")
            fields[fields.index(name)] = forced[bit]
        return fields

    text, bias = replace_card(text, BIAS, force, source)
    header = re.compile(rf"^\.subckt[ \t]+{TOP}[ \t]+(.*?)[ \t]+vdd[ \t]+vss[ \t]*$", re.MULTILINE | re.IGNORECASE)
    matches = header.findall(text)
    if len(matches) != 1:
        raise TopError(f"{source} has {len(matches)} .subckt {TOP} lines ending in vdd vss, not one")
    text = header.sub(lambda m: f".subckt {TRIMMED} {m.group(1)} {' '.join(forced)} vdd vss", text)
    text = re.sub(rf"^\.ends[ \t]+{TOP}[ \t]*$", f".ends {TRIMMED}", text,
                  flags=re.MULTILINE | re.IGNORECASE)
    return generated(text, source, f"with {controller} on {STATIC} and {bias}'s trim on ports "
                     f"of {TRIMMED}")


TOPS = {"cosim": retarget, "static": static, "trimmed": trimmed}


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
