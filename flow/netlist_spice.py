#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist_spice.py : gate-level Verilog to a standard-cell SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
OPEN_OUTPUTS = ("Y", "X", "Q", "Q_N")
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
RANGE = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\((.*)\)$", re.S)


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_cells(path):
    """Pins in SPICE order and the text of every subcircuit of a cell library."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    cells, name, body = {}, None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {name}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            name, body = words[1], [line]
            pins = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"{path}:{number}: .ends outside a subcircuit")
            body.append(line)
            cells[name] = (pins, "\n".join(body))
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return cells


# ------------------------------------------------------------------------------
# Gate-level Verilog
# ------------------------------------------------------------------------------

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def statements(text):
    """(line number, statement) for every statement ended by a semicolon, and endmodule."""
    found, start, line = [], None, 1
    buffer = []
    for character in text:
        if start is None and not character.isspace():
            start = line
        if character == "\n":
            line += 1
        if character == ";":
            found.append((start or line, "".join(buffer).strip()))
            buffer, start = [], None
            continue
        buffer.append(character)
        if start is not None and "".join(buffer).strip() == "endmodule":
            found.append((start, "endmodule"))
            buffer, start = [], None
    if "".join(buffer).strip():
        found.append((start, "".join(buffer).strip()))
    return found


def expand(declaration, number):
    """Bits of a declaration such as '[5:0] code', MSB first as declared."""
    declaration = declaration.strip()
    match = RANGE.match(declaration)
    if match:
        left, right, names = int(match.group(1)), int(match.group(2)), match.group(3)
        step = -1 if left > right else 1
        indices = list(range(left, right + step, step))
    else:
        names, indices = declaration, None
    bits = []
    for name in (word.strip() for word in names.split(",")):
        if not re.fullmatch(IDENTIFIER, name):
            raise NetlistError(f"line {number}: '{name}' is not a net name")
        bits += [name] if indices is None else [f"{name}[{index}]" for index in indices]
    return bits


def canonical(net, number):
    """A net reference as 'name' or 'name[index]', without spaces."""
    match = NET.match(net.strip())
    if not match:
        raise NetlistError(f"line {number}: '{net.strip()}' is not a single net")
    name, index = match.group(1), match.group(2)
    return name if index is None else f"{name}[{index}]"


def read_netlist(path, top=None):
    """Ports, in subcircuit order, and instances (cell, name, {pin: net}) of one module."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    module, order, directions, wires, instances = None, [], {}, set(), []
    for number, statement in statements(strip_comments(path.read_text())):
        keyword = statement.split(None, 1)[0] if statement.split() else ""
        rest = statement[len(keyword):]
        if keyword == "module":
            match = re.match(rf"^\s*({IDENTIFIER})\s*\((.*)\)\s*$", rest, re.S)
            if not match or module is not None:
                raise NetlistError(f"{path}:{number}: unreadable or second module header")
            module = match.group(1)
            order = [name.strip() for name in match.group(2).split(",") if name.strip()]
        elif keyword == "endmodule":
            break
        elif module is None:
            raise NetlistError(f"{path}:{number}: '{statement[:40]}' outside a module")
        elif keyword in ("input", "output"):
            for bit in expand(rest, number):
                directions[bit] = keyword
        elif keyword == "wire":
            wires.update(expand(rest, number))
        elif keyword == "assign":
            raise NetlistError(f"{path}:{number}: assign statement, which needs a buffer cell")
        else:
            match = INSTANCE.match(statement)
            if not match:
                raise NetlistError(f"{path}:{number}: cannot read '{statement[:60]}'")
            cell, name, body = match.groups()
            pins = {}
            for item in split_connections(body):
                connection = CONNECTION.match(item)
                if not connection:
                    raise NetlistError(f"{path}:{number}: {name} has a connection '{item[:40]}' that is not by name")
                pin, net = connection.groups()
                if pin in pins:
                    raise NetlistError(f"{path}:{number}: {name} connects pin {pin} twice")
                if not net.strip():
                    raise NetlistError(f"{path}:{number}: {name} leaves pin {pin} open")
                pins[pin] = canonical(net, number)
            instances.append((cell, name, pins))
    if module is None:
        raise NetlistError(f"{path} holds no module")
    if top is not None and module != top:
        raise NetlistError(f"{path} holds module {module}, not {top}")

    ports = []
    for name in order:
        bits = [bit for bit in directions if bit == name or bit.startswith(name + "[")]
        if not bits:
            raise NetlistError(f"{path}: port {name} has no direction")
        ports += bits
    known = set(ports) | wires
    for cell, name, pins in instances:
        if unknown := sorted(net for net in pins.values() if net not in known):
            raise NetlistError(f"{path}: {name} uses undeclared net {unknown[0]}")
    return module, ports, instances


def split_connections(body):
    """Top-level comma-separated items of an instance's connection list."""
    items, depth, current = [], 0, []
    for character in body:
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        if character == "," and depth == 0:
            items.append("".join(current).strip())
            current = []
        else:
            current.append(character)
    if "".join(current).strip():
        items.append("".join(current).strip())
    return items


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------

def node(net):
    """SPICE node of a Verilog net: escapes dropped, code[5] as code_5."""
    name = net.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def to_spice(module, ports, instances, cells, source="", wire_load=None):
    nodes = {}
    for cell, name, pins in instances:
        for net in list(pins.values()) + ports:
            spice = node(net)
            if nodes.setdefault(spice, net) != net:
                raise NetlistError(f"nets {nodes[spice]} and {net} both become node {spice}")
    if clash := [net for net in nodes if net.upper() in SUPPLIES]:
        raise NetlistError(f"net {nodes[clash[0]]} takes the name of a supply")

    lines = [f"* {module}: gate-level netlist on the kit's standard cells" + (f", from {source}" if source else ""),
             "", f".subckt {module} {' '.join(node(port) for port in ports)} {' '.join(SUPPLIES)}"]
    used, names = [], set()
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"instance {name}: cell {cell} is not in the library")
        order = cells[cell][0]
        if wrong := sorted(set(pins) - set(order)):
            raise NetlistError(f"instance {name}: cell {cell} has no pin {wrong[0]}")
        if supplies := sorted(set(pins) & set(SUPPLIES)):
            raise NetlistError(f"instance {name}: supply pin {supplies[0]} is connected in the netlist")
        missing = [pin for pin in order if pin not in pins and pin not in SUPPLIES]
        if inputs := [pin for pin in missing if pin not in OPEN_OUTPUTS]:
            raise NetlistError(f"instance {name}: pin {inputs[0]} of {cell} is not connected")
        instance = "X" + node(name)
        if instance in names:
            raise NetlistError(f"instance names {name} and another both become {instance}")
        names.add(instance)
        # the clock tree's load cells leave their output open, so it gets a node of its own
        pins = pins | {pin: f"{name}_{pin}" for pin in missing}
        for pin in missing:
            if nodes.setdefault(node(pins[pin]), pins[pin]) != pins[pin]:
                raise NetlistError(f"the open pin {pin} of {name} takes the node of net {nodes[node(pins[pin])]}")
        connections = [node(pins[pin]) if pin not in SUPPLIES else pin for pin in order]
        lines.append(f"{instance} {' '.join(connections)} {cell}")
        if cell not in used:
            used.append(cell)
    if wire_load:
        lines += ["", "* wire estimate on every net"]
        lines += [f"XW_{spice} {spice} VSS cparasitic c={wire_load}" for spice in sorted(nodes)]
    lines += [f".ends {module}", "", "* cells used, copied from the kit"]
    for cell in sorted(used):
        lines += ["", cells[cell][1]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from Yosys or the stock flow")
    parser.add_argument("cells", help="the kit's standard-cell SPICE")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module expected in the netlist")
    parser.add_argument("--wire-load", help="kit capacitance on every net, for example 1f")
    arguments = parser.parse_args(argv)
    try:
        cells = read_cells(arguments.cells)
        module, ports, instances = read_netlist(arguments.netlist, arguments.top)
        if arguments.wire_load and not re.fullmatch(r"\d+(\.\d+)?[af]", arguments.wire_load):
            raise NetlistError(f"wire load {arguments.wire_load} is not a capacitance in aF or fF")
        text = to_spice(module, ports, instances, cells, Path(arguments.netlist).name, arguments.wire_load)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"netlist_spice: {len(instances)} instances of {module} written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
