#!/usr/bin/env python3
"""Yosys JSON gate netlist to a SPICE subcircuit of the kit's transistor-level standard cells."""

import argparse
import json
import os
import pathlib
import re
import sys

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_kit_cells(path):
    """Pin order of every .subckt in a SPICE library, keyed by lower-case cell name."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error.strerror}") from None

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{path}: .subckt without a name")
        pins = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            pins.append(word)
        cells[words[1].lower()] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found, not a SPICE cell library")
    return cells


def read_netlist(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path}: no 'modules' table, not a Yosys JSON netlist")
    return design


def find_top(design, path, name=None):
    modules = design["modules"]
    if name is not None:
        if name not in modules:
            raise NetlistError(f"{path}: module {name} not found")
        return name, modules[name]
    tops = [module for module, body in modules.items()
            if isinstance(body, dict) and body.get("attributes", {}).get("top") is not None
            and int(str(body["attributes"]["top"]), 2) == 1]
    if len(tops) != 1:
        raise NetlistError(f"{path}: expected one top module, found {len(tops)}; give --top")
    return tops[0], modules[tops[0]]


def spice_name(text):
    name = re.sub(r"[^a-z0-9_]", "_", text.lower()).strip("_")
    name = re.sub(r"_+", "_", name)
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


def bit_of(connection, where):
    if not isinstance(connection, list):
        raise NetlistError(f"{where}: connection is not a list of bits")
    if len(connection) == 0:
        return None
    if len(connection) != 1:
        raise NetlistError(f"{where}: {len(connection)} bits on a one-bit pin")
    bit = connection[0]
    if isinstance(bit, str):
        raise NetlistError(f"{where}: tied to the constant '{bit}' (constants need tie cells)")
    if not isinstance(bit, int):
        raise NetlistError(f"{where}: bit {bit!r} is not a net number")
    return bit


def name_nets(module, path, port_order, power, ground):
    """Subcircuit pins, and the net name of every bit: ports first, then named wires."""
    ports = module.get("ports")
    if not isinstance(ports, dict) or not ports:
        raise NetlistError(f"{path}: top module has no ports")

    names = {}
    pins = []
    taken = {power, ground}
    for port in port_order:
        body = ports[port]
        bits = body.get("bits") if isinstance(body, dict) else None
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"{path}: port {port} has no bits")
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"{path}: port {port} is the constant '{bit}' "
                                   "(constants need tie cells)")
            net = spice_name(port if len(bits) == 1 else f"{port}_{index}")
            if bit in names:
                raise NetlistError(f"{path}: port {port} is the same net as {names[bit]}, "
                                   "and a subcircuit cannot join two of its pins")
            if net in taken:
                raise NetlistError(f"{path}: port {port} clashes with the net name {net}")
            names[bit] = net
            pins.append(net)
            taken.add(net)

    wires = []
    for wire, body in module.get("netnames", {}).items():
        if body.get("hide_name"):
            continue
        bits = body.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = wire if len(bits) == 1 else f"{wire}_{index}"
                wires.append((len(label), label, bit))
    for _, label, bit in sorted(wires):
        net = spice_name(label)
        if bit in names or net in taken:
            continue
        names[bit] = net
        taken.add(net)
    return pins, names, taken


def convert(netlist_path, kit_path, subckt, port_names=None, power="vddl", ground="vss",
            top=None):
    kit = read_kit_cells(kit_path)
    design = read_netlist(netlist_path)
    top_name, module = find_top(design, netlist_path, top)

    # Subcircuit pins
    ports = module.get("ports", {})
    by_lower = {}
    for port in ports:
        if port.lower() in by_lower:
            raise NetlistError(f"{netlist_path}: ports {by_lower[port.lower()]} and {port} "
                               "differ only in case")
        by_lower[port.lower()] = port
    if port_names is None:
        port_order = list(ports)
    else:
        port_order = []
        for name in port_names:
            if name.lower() not in by_lower:
                raise NetlistError(f"{netlist_path}: module {top_name} has no port {name}")
            port_order.append(by_lower[name.lower()])
        if sorted(port_order) != sorted(ports):
            missing = sorted(set(ports) - set(port_order))
            raise NetlistError(f"port list must name every port of {top_name} exactly once "
                               f"(missing {', '.join(missing) or 'none'})")
    pins, names, taken = name_nets(module, netlist_path, port_order, power, ground)

    def net(bit):
        if bit not in names:
            fresh = f"n{bit}"
            while fresh in taken:
                fresh += "_"
            names[bit] = fresh
            taken.add(fresh)
        return names[bit]

    # Instances
    cells = module.get("cells")
    if not isinstance(cells, dict):
        raise NetlistError(f"{netlist_path}: top module has no 'cells' table")
    lines = []
    instance_names = set()
    for number, (cell_name, cell) in enumerate(cells.items(), start=1):
        if not isinstance(cell, dict) or not isinstance(cell.get("type"), str):
            raise NetlistError(f"{netlist_path}: cell {cell_name} has no type")
        cell_type = cell["type"]
        cell_pins = kit.get(cell_type.lower())
        if cell_pins is None:
            raise NetlistError(f"cell {cell_name}: type {cell_type} is not in the cell library "
                               f"{kit_path}")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name}: no connections")

        kit_pins = {pin.upper(): pin for pin in cell_pins}
        wired = {}
        for pin, connection in connections.items():
            if pin.upper() not in kit_pins:
                raise NetlistError(f"cell {cell_name} ({cell_type}): unknown pin {pin}, "
                                   f"the library has {' '.join(cell_pins)}")
            if pin.upper() in SUPPLY_PINS:
                raise NetlistError(f"cell {cell_name} ({cell_type}): supply pin {pin} is wired "
                                   "in the netlist, supplies are tied here")
            bit = bit_of(connection, f"cell {cell_name} ({cell_type}) pin {pin}")
            if bit is not None:
                wired[pin.upper()] = net(bit)

        nodes = []
        for pin in cell_pins:
            key = pin.upper()
            if key == "VDD":
                nodes.append(power)
            elif key == "VSS":
                nodes.append(ground)
            elif key in wired:
                nodes.append(wired[key])
            else:
                raise NetlistError(f"cell {cell_name} ({cell_type}): pin {pin} is not connected")

        instance = "x" + (spice_name(cell_name) if not cell.get("hide_name") else f"u{number}")
        if instance in instance_names:
            instance = f"xu{number}"
        instance_names.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell_type}")

    if not lines:
        raise NetlistError(f"{netlist_path}: top module {top_name} has no cells")

    header = (f"* Generated by rtl/gates2spice.py from {netlist_path} "
              f"(module {top_name}, cells of {pathlib.Path(kit_path).name}), do not edit")
    pins_line = " ".join(pins + [power, ground])
    return "\n".join([header, f".subckt {subckt} {pins_line}", *lines, f".ends {subckt}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--subckt", required=True, help="name of the subcircuit")
    parser.add_argument("--ports", nargs="+",
                        help="module ports in subcircuit order (default: the netlist's order)")
    parser.add_argument("--power", default="vddl")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--top", help="top module (default: the one marked top)")
    parser.add_argument("--kit-spice",
                        help="cell library (default: $PDK_ROOT/" + KIT_SPICE + ")")
    arguments = parser.parse_args(argv)

    try:
        kit_path = arguments.kit_spice
        if kit_path is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and no --kit-spice was given")
            kit_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
        text = convert(arguments.netlist, kit_path, arguments.subckt, arguments.ports,
                       arguments.power.lower(), arguments.ground.lower(), arguments.top)
    except NetlistError as error:
        print(f"gates2spice: error: {error}", file=sys.stderr)
        return 1
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        print(f"gates2spice: error: {arguments.netlist}: malformed netlist "
              f"({type(error).__name__}: {error})", file=sys.stderr)
        return 1

    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
