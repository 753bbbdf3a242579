#!/usr/bin/env python3
"""Pin loads of the sequencer's ports, from its gate netlist and the kit's Liberty."""

import argparse
import os
import re
import sys
from pathlib import Path

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
UNIT_FF = {"ff": 1.0, "pf": 1e3, "nf": 1e6}
PIN = re.compile(r"\.(\w+)\s*\(([^()]*)\)")


class PinError(ValueError):
    """A missing file, a netlist or Liberty that can't be read, or a port with no load or driver."""


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise PinError(f"{what} {path} is missing")
    return path.read_text()


# NETLIST

def net_name(text):
    # Yosys writes escaped identifiers as \name followed by a space.
    return re.sub(r"\s+", "", text).lstrip("\\")


def read_netlist(path, module=None):
    """Ports, instances and assigns of one module of a gate-level Verilog netlist.

    Returns (ports, instances) with ports as {name: direction} and instances as
    a list of (instance, cell, {pin: net}), assigns resolved so that every net
    carries the name of the port or wire that drives it.
    """
    text = read_text(path, "gate netlist")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not modules:
        raise PinError(f"{path} holds no module")
    if module is None:
        if len(modules) > 1:
            raise PinError(f"{path} holds {len(modules)} modules, so name one")
        name, _, body = modules[0]
    else:
        found = [item for item in modules if item[0] == module]
        if not found:
            raise PinError(f"{path} has no module {module}")
        name, _, body = found[0]

    ports = {}
    instances = []
    aliases = {}
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        declaration = re.match(r"(input|output|inout)\s+(?:\[[^\]]*\]\s*)?(.+)$", statement, re.S)
        if declaration:
            for port in declaration.group(2).split(","):
                ports[net_name(port)] = declaration.group(1)
            continue
        if re.match(r"(wire|reg|supply0|supply1)\b", statement):
            continue
        assign = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", statement, re.S)
        if assign:
            aliases[net_name(assign.group(1))] = net_name(assign.group(2))
            continue
        instance = re.match(r"([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$", statement, re.S)
        connections = PIN.sub("", instance.group(3)) if instance else ""
        if not instance or connections.replace(",", "").strip():
            raise PinError(f"{path}, module {name}: can't read the statement '{statement[:60]}'")
        pins = {}
        for pin, net in PIN.findall(instance.group(3)):
            if net.strip():
                pins[pin] = net_name(net)
        if not pins:
            raise PinError(f"{path}: instance {instance.group(2)} has no named pin connections")
        instances.append((instance.group(2), instance.group(1), pins))
    if not ports:
        raise PinError(f"{path}, module {name}: no port is declared")

    def resolve(net):
        seen = set()
        while net in aliases and net not in seen:
            seen.add(net)
            net = aliases[net]
        return net

    instances = [(instance, cell, {pin: resolve(net) for pin, net in pins.items()})
                 for instance, cell, pins in instances]
    # An output port that is only the target of an assign is named by its source.
    renamed = {resolve(port): port for port in ports if resolve(port) != port}
    instances = [(instance, cell, {pin: renamed.get(net, net) for pin, net in pins.items()})
                 for instance, cell, pins in instances]
    return ports, instances


# LIBERTY

TOKEN = re.compile(r"""\s*(?:
    (?P<open>[\w.]+)\s*\((?P<group>(?:"[^"]*"|[^)"])*)\)\s*\{
  | (?P<close>\})\s*;?
  | (?P<simple>[\w.]+)\s*:\s*(?P<value>"[^"]*"|[^;]*?)\s*;
  | (?P<complex>[\w.]+)\s*\((?P<arguments>(?:"[^"]*"|[^)"])*)\)\s*;?
)""", re.X | re.S)


def unquote(text):
    return text.strip().strip('"')


def read_liberty(path):
    """Pins of every cell, as {cell: {"pins": {pin: {attribute: value}}, "footprint": str}},
    with capacitances converted to fF."""
    text = read_text(path, "Liberty")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    cells = {}
    unit_ff = None
    stack = []
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            line = text.count("\n", 0, position) + 1
            raise PinError(f"{path}, line {line}: can't read '{text[position:position + 40].strip()}'")
        position = match.end()
        if match.group("open"):
            stack.append((match.group("open"), unquote(match.group("group"))))
            if [kind for kind, _ in stack] == ["library", "cell"]:
                cells[stack[-1][1]] = {"pins": {}, "footprint": None}
            elif [kind for kind, _ in stack] == ["library", "cell", "pin"]:
                cells[stack[1][1]]["pins"][stack[-1][1]] = {}
        elif match.group("close"):
            if not stack:
                raise PinError(f"{path}: a closing brace has no group")
            stack.pop()
        elif match.group("simple"):
            kinds = [kind for kind, _ in stack]
            name, value = match.group("simple"), unquote(match.group("value"))
            if kinds == ["library", "cell", "pin"]:
                cells[stack[1][1]]["pins"][stack[-1][1]][name] = value
            elif kinds == ["library", "cell"] and name == "cell_footprint":
                cells[stack[1][1]]["footprint"] = value
        elif match.group("complex") == "capacitive_load_unit" and len(stack) == 1:
            scale, unit = [unquote(part) for part in match.group("arguments").split(",")]
            if unit.lower() not in UNIT_FF:
                raise PinError(f"{path}: capacitive_load_unit in {unit}, which is not known here")
            unit_ff = float(scale) * UNIT_FF[unit.lower()]
    if stack:
        raise PinError(f"{path} ends inside the group {stack[-1][0]}({stack[-1][1]})")
    if unit_ff is None:
        raise PinError(f"{path} gives no capacitive_load_unit")
    if not cells:
        raise PinError(f"{path} holds no cell")
    for cell in cells.values():
        for pin in cell["pins"].values():
            for name in ["capacitance", "max_capacitance"]:
                if name in pin:
                    try:
                        pin[name] = float(pin[name]) * unit_ff
                    except ValueError:
                        raise PinError(f"{path}: {name} '{pin[name]}' is not a number") from None
    return cells


def liberty_pin(cells, cell, pin):
    if cell not in cells:
        raise PinError(f"cell {cell} is not in the Liberty")
    if pin not in cells[cell]["pins"]:
        raise PinError(f"cell {cell} has no pin {pin} in the Liberty")
    return cells[cell]["pins"][pin]


# LOADS AND DRIVERS

def loads(instances, cells, net):
    """Every input pin on a net, as (instance, cell, pin, capacitance in fF)."""
    found = []
    for instance, cell, pins in instances:
        for pin, pin_net in pins.items():
            if pin_net != net:
                continue
            attributes = liberty_pin(cells, cell, pin)
            if attributes.get("direction") != "input":
                continue
            if "capacitance" not in attributes:
                raise PinError(f"pin {pin} of {cell} gives no capacitance")
            found.append((instance, cell, pin, attributes["capacitance"]))
    return found


def driver(instances, cells, net):
    """The one output pin on a net, as (instance, cell, pin, max_capacitance in fF)."""
    found = []
    for instance, cell, pins in instances:
        for pin, pin_net in pins.items():
            if pin_net == net and liberty_pin(cells, cell, pin).get("direction") == "output":
                found.append((instance, cell, pin))
    if not found:
        raise PinError(f"no cell drives {net}")
    if len(found) > 1:
        raise PinError(f"{net} is driven by {len(found)} pins: {', '.join(item[0] for item in found)}")
    instance, cell, pin = found[0]
    attributes = liberty_pin(cells, cell, pin)
    if "max_capacitance" not in attributes:
        raise PinError(f"pin {pin} of {cell} gives no max_capacitance")
    return instance, cell, pin, attributes["max_capacitance"]


def drive_strength(cells, cell):
    """The size suffix of a kit cell (sky130_fd_sc_hd__dfrtp_1 is 1)."""
    footprint = cells[cell]["footprint"]
    if footprint and cell.startswith(footprint + "_"):
        return cell[len(footprint) + 1:]
    match = re.search(r"_(\d+)$", cell)
    return match.group(1) if match else "unknown"


def report(ports, instances, cells, inputs, outputs):
    lines = []
    for port in inputs:
        if ports.get(port) != "input":
            raise PinError(f"{port} is not an input port of the netlist")
        found = loads(instances, cells, port)
        if not found:
            raise PinError(f"input {port} drives nothing")
        total = sum(item[3] for item in found)
        lines.append(f"{port}: {len(found)} pin{'' if len(found) == 1 else 's'}, {total:.2f} fF")
        for instance, cell, pin, capacitance in found:
            lines.append(f"  {instance} {cell} {pin} {capacitance:.2f} fF")
        lines.append(f"{port}_load_ff = {total:.3f}")
    for port in outputs:
        if ports.get(port) != "output":
            raise PinError(f"{port} is not an output port of the netlist")
        instance, cell, pin, limit = driver(instances, cells, port)
        inside = sum(item[3] for item in loads(instances, cells, port))
        lines.append(f"{port}: driven by {instance} {cell} pin {pin}, drive strength {drive_strength(cells, cell)}, "
                     f"max_capacitance {limit:.1f} fF, {inside:.2f} fF of it inside the sequencer")
        lines.append(f"{port}_max_ff = {limit:.2f}")
        lines.append(f"{port}_internal_ff = {inside:.3f}")
        lines.append(f"{port}_left_ff = {limit - inside:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/seq/visnel_seq.v")
    parser.add_argument("--liberty", help="default: the kit's sky130_fd_sc_hd tt library under $PDK_ROOT")
    parser.add_argument("--module")
    parser.add_argument("--inputs", default="clk,rst_n,en")
    parser.add_argument("--outputs", default="ready")
    options = parser.parse_args(argv)
    try:
        liberty = options.liberty
        if liberty is None:
            if not os.environ.get("PDK_ROOT"):
                raise PinError("PDK_ROOT is not set and no --liberty is given")
            liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
        ports, instances = read_netlist(options.netlist, options.module)
        cells = read_liberty(liberty)
        lines = report(ports, instances, cells, [port for port in options.inputs.split(",") if port],
                       [port for port in options.outputs.split(",") if port])
    except PinError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pin loads from {options.netlist} and {Path(liberty).name}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
