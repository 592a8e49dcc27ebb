#!/usr/bin/env python3
"""Turn a Yosys JSON netlist on sg13g2 cells into a SPICE subcircuit for the analog decks."""

# We finish from write_json rather than write_spice. write_spice orders a
# cell's pins by Yosys's internal name table (sg13g2_nand2b_1 comes out as
# B Y A_N), which the text does not record, while the JSON names every pin.

import argparse
import json
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")
RESERVED = {"0", "gnd", "vdd", "vss"}

TORGM_CTRL_PORTS = (
    ["clk", "test_en", "cal_en"]
    + [f"code{i}" for i in range(3)]
    + ["decision"]
    + [f"input_en{i}" for i in range(8)]
    + [f"pair_en{i}" for i in range(8)]
    + [f"loop_en{i}" for i in range(8)]
    + ["cal_enable", "stim_p", "stim_n", "strobe"]
    + [f"trim{i}" for i in range(5)]
    + ["cal_done"]
)
TORGM_CTRL_RENAMES = {"input_enable": "input_en", "pair_enable": "pair_en", "loop_enable": "loop_en"}


class NetlistError(Exception):
    pass


def default_kit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def read_kit_cells(text):
    """Pin order of every .subckt in a kit SPICE file, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError("no .subckt found in the kit file")
    return cells


def read_empty_cells(text):
    """Names of the kit subcircuits that hold no device, such as the fillers."""
    empty = set()
    current = None
    for raw in text.splitlines():
        fields = raw.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("+"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            current = fields[1]
            empty.add(current)
        elif keyword == ".ends":
            current = None
        elif current is not None:
            empty.discard(current)
    return empty


def port_bit_names(name, port, renames):
    """Subcircuit pin names of one Yosys port, e.g. code -> code0 code1 code2."""
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match and len(port["bits"]) == 1:
        return [renames.get(match.group(1), match.group(1)) + match.group(2)]

    base = renames.get(name, name)
    width = len(port["bits"])
    if width == 1 and "offset" not in port:
        return [base]
    offset = port.get("offset", 0)
    indices = range(offset, offset + width)
    if port.get("upto"):
        indices = reversed(indices)
    return [f"{base}{index}" for index in indices]


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "n"
    # OpenROAD names its nets _09_ and the like, and a node that reads as a
    # number can be taken for another (09 and 9) or for ground (00).
    return "n_" + name if name[0].isdigit() else name


def finish(netlist, kit_cells, top, ports, renames, empty_cells=()):
    """Return the finished subcircuit text; raise NetlistError on anything unmappable.

    Instances of empty_cells, kit subcircuits without devices, are left out
    and counted in the header, provided that they have supply pins only.
    """
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not found in the Yosys netlist")
    module = modules[top]

    # ports
    net_names = {}
    directions = {}
    for name, port in module.get("ports", {}).items():
        names = port_bit_names(name, port, renames)
        for bit, pin in zip(port["bits"], names):
            if not isinstance(bit, int):
                raise NetlistError(f"port {pin} is tied to constant {bit!r}")
            if bit in net_names:
                raise NetlistError(f"ports {net_names[bit]} and {pin} share one net, insert a buffer")
            net_names[bit] = pin
            directions[pin] = port["direction"]
    if sorted(net_names.values()) != sorted(ports):
        raise NetlistError(
            f"ports of {top} ({' '.join(sorted(net_names.values()))}) "
            f"differ from the requested list ({' '.join(sorted(ports))})"
        )

    # readable names for internal nets
    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in net_names:
                suffix = f"_{net.get('offset', 0) + position}" if len(net["bits"]) > 1 else ""
                net_names[bit] = spice_name(name) + suffix

    def net_name(bit):
        if bit not in net_names:
            net_names[bit] = f"n{bit}"
        return net_names[bit]

    # instances in the kit's pin order
    drivers = {}
    loads = set()
    instances = []
    left_out = {}
    index = 0
    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if kind not in kit_cells:
            raise NetlistError(f"cell {cell_name} of type {kind} is not in the kit")
        kit_pins = kit_cells[kind]
        if [pin.upper() for pin in kit_pins[-2:]] != list(SUPPLIES):
            raise NetlistError(f"kit cell {kind} does not end with VDD VSS")
        signal_pins = kit_pins[:-2]
        connections = cell.get("connections", {})

        if kind in empty_cells:
            if signal_pins or connections:
                raise NetlistError(f"cell {cell_name} ({kind}) has no devices but has signal pins")
            left_out[kind] = left_out.get(kind, 0) + 1
            continue
        index += 1
        # an unconnected pin keeps its direction only in the cell's black box
        blackbox = modules.get(kind, {}).get("ports", {})
        pin_directions = {pin: port["direction"] for pin, port in blackbox.items()}
        pin_directions.update(cell.get("port_directions", {}))

        extra = set(connections) - set(signal_pins)
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} unknown to the kit")

        nodes = []
        for pin in signal_pins:
            bits = connections.get(pin)
            direction = pin_directions.get(pin)
            if bits is None:
                if direction != "output":
                    raise NetlistError(f"input {pin} of cell {cell_name} ({kind}) is unconnected")
                nodes.append(f"nc_{index}_{spice_name(pin)}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} is {len(bits)} bits wide")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(
                    f"pin {pin} of cell {cell_name} ({kind}) is tied to constant {bit!r}, map it to a tie cell"
                )
            if direction == "output":
                if bit in drivers:
                    raise NetlistError(f"net {net_name(bit)} has two drivers")
                drivers[bit] = cell_name
            elif direction == "input":
                loads.add(bit)
            else:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) has no known direction")
            nodes.append(net_name(bit))
        instances.append(f"x{index} {' '.join(nodes)} vdd vss {kind}")

    # every net driven once, by a cell or an input port
    port_bits = {bit: name for bit, name in net_names.items() if name in directions}
    for bit, name in port_bits.items():
        if directions[name] == "input":
            if bit in drivers:
                raise NetlistError(f"input port {name} is driven by cell {drivers[bit]}")
        elif directions[name] == "output" and bit not in drivers:
            raise NetlistError(f"output port {name} has no driver")
    for bit in loads:
        if bit not in drivers and directions.get(net_names[bit]) != "input":
            raise NetlistError(f"net {net_names[bit]} is read but never driven")

    # names must stay distinct in a case-blind simulator
    seen = {}
    for bit, name in net_names.items():
        key = name.lower()
        if key in RESERVED:
            raise NetlistError(f"net name {name} clashes with a supply or ground")
        if key in seen and seen[key] != bit:
            raise NetlistError(f"nets {seen[key]} and {bit} would both be called {name}")
        seen[key] = bit

    header = [f".subckt {top}"]
    for pin in list(ports) + ["vdd", "vss"]:
        if len(header[-1]) + len(pin) > 78:
            header.append("+")
        header[-1] += " " + pin
    lines = [f"* {top} on sg13g2 standard cells, finished from the Yosys netlist"]
    if left_out:
        counts = ", ".join(f"{count} {kind}" for kind, count in sorted(left_out.items()))
        lines.append(f"* left out, as their kit subcircuits hold no devices: {counts}")
    lines.append("")
    lines += header + instances + [f".ends {top}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--kit", default=default_kit(), help="kit standard-cell SPICE file")
    parser.add_argument("--top", default="torgm_ctrl")
    parser.add_argument("--ports", help="subcircuit pins in order, without vdd and vss")
    parser.add_argument("--rename", action="append", default=[], metavar="PORT=PREFIX")
    args = parser.parse_args(argv)

    if args.ports is None:
        ports = TORGM_CTRL_PORTS
        renames = dict(TORGM_CTRL_RENAMES)
    else:
        ports = args.ports.split()
        renames = {}
    for item in args.rename:
        old, _, new = item.partition("=")
        renames[old] = new

    try:
        with open(args.kit) as handle:
            kit_text = handle.read()
        kit_cells = read_kit_cells(kit_text)
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        text = finish(netlist, kit_cells, args.top, ports, renames, read_empty_cells(kit_text))
    except (OSError, ValueError, KeyError, TypeError, AttributeError, NetlistError) as error:
        print(f"finish_netlist: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
