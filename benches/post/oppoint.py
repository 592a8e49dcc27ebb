#!/usr/bin/env python3
"""Saturation margins and switch poles from ngspice's netlist listing and operating-point dumps."""

import math
import re
from collections import namedtuple
from pathlib import Path

import signals

Mos = namedtuple("Mos", "name kind drain gate source bulk")
Element = namedtuple("Element", "name tokens capacitance")

# the kit's poly resistors, r3_cmc devices named nr1 inside each rppd or rhigh
RESISTOR_NAME = re.compile(r"^n\..+\.nr\d*$")
MOS_NAME = re.compile(r"^n\.(?P<device>.+)\.nsg13_lv_(?P<kind>[np])mos$")
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s?(?P<card>.*)$")
DUMP_DEVICE = re.compile(r"^(?P<name>\S+):$")
DUMP_MODEL = re.compile(r"^\s+model\s+=\s+\S+$")
DUMP_VALUE = re.compile(r"^\s+(?P<name>\w+)\s+(?P<value>\S+)$")
CAPACITANCE = re.compile(r"(?:^|\s)c=\s*(?P<value>\S+)")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

OP_VALUES = ("ids", "vds", "vgs", "vdss", "vsat", "gds", "cgg", "cdd", "css", "cjd", "cjs")


# Netlist

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise signals.SignalError(f"{text!r} is not a SPICE number")
    scale = 1.0
    if match.group(2):
        if match.group(2).startswith("meg"):
            scale = 1e6
        elif match.group(2)[0] in SUFFIXES:
            scale = SUFFIXES[match.group(2)[0]]
    return float(match.group(1)) * scale


def read_listing(path):
    """MOS devices and every other element of an ngspice 'listing expand' file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise signals.SignalError(f"{path}: {error.strerror}") from None
    devices, others = {}, []
    numbered, ended = 0, False
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LISTING_LINE.match(line)
        if not match:
            if numbered == 0:
                continue
            raise signals.SignalError(f"{path}:{number}: not a listing line")
        numbered += 1
        tokens = match.group("card").lower().split()
        if tokens[:1] == [".end"]:
            ended = True
        if not tokens or tokens[0][0] in "*.":
            continue
        name = tokens[0]
        mos = MOS_NAME.match(name)
        if mos:
            if len(tokens) < 6:
                raise signals.SignalError(f"{path}:{number}: MOS {name} has under four nodes")
            devices[mos.group("device")] = Mos(mos.group("device"), mos.group("kind"), *tokens[1:5])
        else:
            others.append(Element(name, set(tokens[1:]), plain_capacitance(tokens)))
    if not devices:
        raise signals.SignalError(f"{path}: no MOS devices")
    if not ended:
        raise signals.SignalError(f"{path}: no .end card, the listing is cut short")
    return devices, others


def plain_capacitance(tokens):
    """Value of a capacitor card with a plain value, or None for anything else."""
    if not tokens[0].startswith("c") or len(tokens) < 4:
        return None
    match = CAPACITANCE.search(" ".join(tokens[3:]))
    text = match.group("value") if match else tokens[3]
    try:
        return spice_number(text)
    except signals.SignalError:
        return None


# Operating-point dumps

def read_dump(path, devices):
    """Operating-point values by device from a 'show' dump written with altshow set."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise signals.SignalError(f"{path}: {error.strerror}") from None
    values, current = {}, None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        header = DUMP_DEVICE.match(line)
        if header:
            mos = MOS_NAME.match(header.group("name").lower())
            current = values.setdefault(mos.group("device"), {}) if mos else None
            continue
        if DUMP_MODEL.match(line):
            continue
        entry = DUMP_VALUE.match(line)
        if not entry:
            raise signals.SignalError(f"{path}:{number}: not a device dump line")
        if current is None:
            continue
        try:
            value = float(entry.group("value"))
        except ValueError:
            raise signals.SignalError(
                f"{path}:{number}: {entry.group('name')} = {entry.group('value')!r}") from None
        if not math.isfinite(value):
            raise signals.SignalError(f"{path}:{number}: {entry.group('name')} is not finite")
        current[entry.group("name")] = value
    missing = sorted(set(devices) - set(values))
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise signals.SignalError(f"{path}: no operating point for {missing[0]}{more}")
    unknown = sorted(set(values) - set(devices))
    if unknown:
        raise signals.SignalError(f"{path}: {unknown[0]} is not in the netlist listing")
    for name in devices:
        absent = [key for key in OP_VALUES if key not in values[name]]
        if absent:
            raise signals.SignalError(f"{path}: {name} has no {', '.join(absent)}")
    return values


# Roles

def roles(devices, logic, supply, ground, lines=frozenset()):
    """Analog devices split into amplifiers and switches, with each switch's driven node.

    lines are nodes that carry a resistor, which a switch never drives."""
    rails = {supply, ground}
    analog = {name: mos for name, mos in devices.items() if not name.startswith(logic)}
    if len(analog) == len(devices):
        raise signals.SignalError(f"no device under the logic instance {logic!r}")
    logic_nets = {node for name, mos in devices.items() if name.startswith(logic)
                  for node in (mos.drain, mos.gate, mos.source)}
    analog_nets = {node for mos in analog.values() for node in (mos.drain, mos.gate, mos.source)}
    digital = (logic_nets & analog_nets) - rails

    # enable inverters, an NMOS to ground and a PMOS to the supply on one digital gate
    # An extracted netlist may name either end the source, so both are tried.
    grown = True
    while grown:
        pulls = {}
        for mos in analog.values():
            rail = ground if mos.kind == "n" else supply
            if mos.gate not in digital or rail not in (mos.drain, mos.source):
                continue
            output = mos.source if mos.drain == rail else mos.drain
            if output not in rails | digital:
                pulls.setdefault((output, mos.gate), set()).add(mos.kind)
        outputs = {drain for (drain, _), kinds in pulls.items() if kinds == {"n", "p"}}
        grown = bool(outputs - digital)
        digital |= outputs

    terminals = {}
    for mos in devices.values():
        for node in (mos.drain, mos.gate, mos.source, mos.bulk):
            terminals[node] = terminals.get(node, 0) + 1

    amplifiers, switches = [], {}
    for name, mos in sorted(analog.items()):
        if mos.gate not in digital:
            amplifiers.append(name)
            continue
        # A pass gate joins a shared bias line to one unit's own gate node, so
        # the side with fewer terminals on it is the one it drives. A side with
        # a resistor on it (vref, the calibration stimulus's taps) is a line.
        sides = [node for node in (mos.drain, mos.source) if node not in rails]
        if not sides:
            raise signals.SignalError(f"switch {name} has both sides on rails")
        if len(sides) == 2 and (sides[0] in lines) != (sides[1] in lines):
            sides.sort(key=lambda node: node in lines)
        else:
            sides.sort(key=lambda node: terminals[node])
            if len(sides) == 2 and terminals[sides[0]] == terminals[sides[1]]:
                raise signals.SignalError(f"switch {name}: can't tell which side it drives")
        switches.setdefault(sides[0], []).append(name)
    if not switches:
        raise signals.SignalError("no switches found on the controller's enables")
    return amplifiers, switches


def node_capacitance(node, devices, others, values):
    """Capacitance on a node from the MOS terminals and plain capacitors on it."""
    total = 0.0
    for mos in devices.values():
        if mos.bulk == node:
            raise signals.SignalError(f"bulk of {mos.name} on switched node {node}")
        op = values[mos.name]
        if mos.gate == node:
            total += op["cgg"]
        if mos.drain == node:
            total += op["cdd"] + op["cjd"]
        if mos.source == node:
            total += op["css"] + op["cjs"]
    for element in others:
        if node in element.tokens:
            if element.capacitance is None:
                raise signals.SignalError(f"element {element.name} on switched node {node} is not a plain capacitor")
            total += element.capacitance
    if total <= 0:
        raise signals.SignalError(f"switched node {node} has no capacitance")
    return total


# Figures

def measure(arguments):
    devices, others = read_listing(signals.locate(arguments.netlist))
    lines = {node for element in others if RESISTOR_NAME.match(element.name)
             for node in element.tokens}
    amplifiers, switches = roles(devices, arguments.logic, arguments.supply, arguments.ground,
                                 lines)
    print(f"analog devices {len(amplifiers) + sum(map(len, switches.values()))}, "
          f"switches {sum(map(len, switches.values()))} on {len(switches)} nodes")

    report = []
    worst_margin, worst_pole = None, None
    for dump in arguments.dumps:
        point = Path(dump).stem
        values = read_dump(signals.locate(dump), devices)

        off = []
        margin = None
        for name in amplifiers:
            op = values[name]
            if abs(op["ids"]) < arguments.off_current:
                off.append(name)
                report.append(f"{point} off {name} ids {op['ids']:.3g} A")
                continue
            entry = (op["vsat"] * 1e3, name, point)
            report.append(f"{point} margin {name} {entry[0]:.1f} mV ids {op['ids']:.3g} A")
            margin = min(margin, entry) if margin else entry
            worst_margin = min(worst_margin, entry) if worst_margin else entry

        pole = None
        for node, names in switches.items():
            if all(values[name]["vgs"] < arguments.on_drive for name in names):
                report.append(f"{point} idle {node}")
                continue
            conductance = sum(values[name]["gds"] for name in names)
            capacitance = node_capacitance(node, devices, others, values)
            ron = 1 / conductance if conductance > 0 else math.inf
            entry = (conductance / (2 * math.pi * capacitance) / 1e6, node, point, ron, capacitance, names)
            report.append(f"{point} switch {node} {entry[0]:.1f} MHz {ron / 1e3:.3g} kOhm "
                          f"{capacitance * 1e15:.3g} fF {' '.join(names)}")
            pole = min(pole, entry) if pole else entry
            worst_pole = min(worst_pole, entry) if worst_pole else entry

        if margin is None:
            raise signals.SignalError(f"{dump}: every analog device is off")
        print(f"{point}: worst margin {margin[0]:.1f} mV ({margin[1]}), "
              f"worst switch pole {pole[0]:.1f} MHz ({pole[1]}), off {len(off)}")

    if arguments.report:
        Path(signals.locate(arguments.report)).write_text("\n".join(report) + "\n")
    print(f"worst saturation margin at {worst_margin[2]}: {worst_margin[1]}")
    print(f"worst switch pole at {worst_pole[2]}: node {worst_pole[1]}, "
          f"on-resistance {worst_pole[3] / 1e3:.3g} kOhm, {worst_pole[4] * 1e15:.3g} fF, "
          f"switches {' '.join(worst_pole[5])}")
    return [("sat_margin_mv", worst_margin[0]),
            ("switch_pole_mhz", worst_pole[0]),
            ("switch_ron_kohm", worst_pole[3] / 1e3)]


def main():
    parser = signals.Parser(description="Worst saturation margin and switch pole over operating points.")
    parser.add_argument("dumps", nargs="+", metavar="DUMP")
    parser.add_argument("--netlist", required=True, metavar="FILE")
    parser.add_argument("--logic", required=True, metavar="PREFIX")
    parser.add_argument("--supply", required=True, metavar="NODE")
    parser.add_argument("--ground", required=True, metavar="NODE")
    parser.add_argument("--off-current", required=True, type=signals.positive, metavar="A")
    parser.add_argument("--on-drive", required=True, type=signals.positive, metavar="V",
                        help="gate drive above which a switch counts as on")
    parser.add_argument("--report", metavar="FILE", help="every device's margin and every switched node's pole")
    signals.run(measure, parser.parse_args(), parser.prog)


if __name__ == "__main__":
    main()
