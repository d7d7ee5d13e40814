#!/usr/bin/env python3
"""Structural Verilog to a SPICE subcircuit of kit standard cells"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_SPICE = KIT / "spice/sg13g2_stdcell.spice"
KIT_VERILOG = KIT / "verilog/sg13g2_stdcell.v"
SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}
BUFFER_CELL = ("sg13g2_buf_1", "A", "X")
TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(?P<token>\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.=#{}])",
                   re.S)
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
RESERVED = {"0", "gnd", "vdd", "vss"}


class ConversionError(RuntimeError):
    pass


def tokenize(text):
    """Tokens with their line numbers. Any character that no token rule takes is an error."""
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ConversionError(f"line {line}: cannot read {text[position:position + 20]!r}")
        if match["token"]:
            tokens.append((match["token"], line))
        line += match[0].count("\n")
        position = match.end()
    return tokens


class Tokens:
    def __init__(self, tokens):
        self.tokens, self.index = tokens, 0

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def line(self):
        return self.tokens[min(self.index, len(self.tokens) - 1)][1] if self.tokens else 0

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise ConversionError(f"unexpected end of file{f', expected {expected!r}' if expected else ''}")
        token, line = self.tokens[self.index]
        if expected is not None and token != expected:
            raise ConversionError(f"line {line}: expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if token.startswith("\\"):
            return token[1:]
        if not IDENTIFIER.fullmatch(token.replace("$", "_")):
            raise ConversionError(f"line {self.line()}: expected a name, found {token!r}")
        return token


def parse_constant(token):
    match = re.fullmatch(r"1'([bBhHdD])([01])", token)
    if not match:
        raise ConversionError(f"constant {token!r} is not a one-bit 0 or 1")
    return match[2]


def parse_reference(stream):
    """A net reference: a name, a bit of a vector, or a one-bit constant ('#0', '#1')."""
    token = stream.peek()
    if token is None:
        raise ConversionError("unexpected end of file in a net reference")
    if "'" in token:
        return "#" + parse_constant(stream.take())
    if token in ("{", "}") or not (token.startswith("\\") or IDENTIFIER.fullmatch(token.replace("$", "_"))):
        raise ConversionError(f"line {stream.line()}: unsupported net reference {token!r}")
    name = stream.name()
    if stream.peek() == "[":
        stream.take("[")
        bit = stream.take()
        if not bit.isdigit():
            raise ConversionError(f"line {stream.line()}: bit select {bit!r} is not a number")
        stream.take("]")
        name = f"{name}[{bit}]"
    return name


def parse_range(stream):
    if stream.peek() != "[":
        return None
    stream.take("[")
    high = stream.take()
    stream.take(":")
    low = stream.take()
    stream.take("]")
    if not (high.isdigit() and low.isdigit()):
        raise ConversionError(f"line {stream.line()}: range [{high}:{low}] is not numeric")
    high, low = int(high), int(low)
    return range(min(high, low), max(high, low) + 1)


def parse_module(text):
    """The module's name, ports in order, declared nets, assigns and instances."""
    stream = Tokens(tokenize(text))
    stream.take("module")
    module = {"name": stream.name(), "ports": [], "directions": {}, "nets": set(), "vectors": set(),
              "assigns": [], "instances": []}
    stream.take("(")
    while stream.peek() != ")":
        module["ports"].append(stream.name())
        if stream.peek() == ",":
            stream.take(",")
    stream.take(")")
    stream.take(";")

    while True:
        keyword = stream.peek()
        line = stream.line()
        if keyword is None:
            raise ConversionError("the module has no endmodule")
        if keyword == "endmodule":
            stream.take()
            break
        if keyword in ("input", "output", "inout", "wire"):
            stream.take()
            if stream.peek() == "wire":
                stream.take()
            bits = parse_range(stream)
            while True:
                name = stream.name()
                if bits is None:
                    module["nets"].add(name)
                else:
                    module["vectors"].add(name)
                    module["nets"].update(f"{name}[{bit}]" for bit in bits)
                if keyword != "wire":
                    if bits is not None:
                        raise ConversionError(f"line {line}: port {name} is a vector; split the ports first")
                    module["directions"][name] = keyword
                if stream.peek() != ",":
                    break
                stream.take(",")
            stream.take(";")
        elif keyword == "assign":
            stream.take()
            target = parse_reference(stream)
            stream.take("=")
            source = parse_reference(stream)
            stream.take(";")
            module["assigns"].append((target, source, line))
        elif keyword.startswith("\\") or IDENTIFIER.fullmatch(keyword):
            cell = stream.name()
            if stream.peek() == "#":
                raise ConversionError(f"line {line}: cell {cell} has parameters, which no kit cell takes")
            instance = stream.name()
            stream.take("(")
            pins = {}
            while stream.peek() != ")":
                stream.take(".")
                pin = stream.name()
                stream.take("(")
                net = None if stream.peek() == ")" else parse_reference(stream)
                stream.take(")")
                if pin in pins:
                    raise ConversionError(f"line {line}: pin {pin} of {instance} is connected twice")
                pins[pin] = net
                if stream.peek() == ",":
                    stream.take(",")
                elif stream.peek() != ")":
                    raise ConversionError(f"line {stream.line()}: expected ',' or ')' in the pins of {instance}")
            stream.take(")")
            stream.take(";")
            module["instances"].append((cell, instance, pins, line))
        else:
            raise ConversionError(f"line {line}: cannot parse a statement that starts with {keyword!r}")
    if stream.peek() is not None:
        raise ConversionError(f"line {stream.line()}: text after endmodule")

    missing = [port for port in module["ports"] if port not in module["directions"]]
    if missing:
        raise ConversionError(f"ports without a direction: {', '.join(missing)}")
    return module


def read_kit_cells(spice_path):
    """Pin order of every .subckt in the kit's SPICE netlist, continuation lines joined."""
    text = Path(spice_path).read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)([^\n]*)$", text):
        pins = [word for word in match[2].split() if "=" not in word]
        body = text[match.end():text.lower().find(".ends", match.end())]
        devices = len(re.findall(r"(?im)^[xm]\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b", body))
        cells[match[1]] = {"pins": pins, "transistors": devices}
    if not cells:
        raise ConversionError(f"{spice_path} holds no .subckt")
    return cells


def read_kit_directions(verilog_path):
    """Pin directions of the kit's Verilog cell models, used only for pins left out of an instance."""
    directions = {}
    path = Path(verilog_path)
    if not path.is_file():
        return directions
    text = path.read_text(errors="replace")
    for match in re.finditer(r"(?s)\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text):
        cell = directions.setdefault(match[1], {})
        for declaration in re.finditer(r"\b(input|output|inout)\b([^;]*);", match[3]):
            for pin in declaration[2].split(","):
                cell[pin.strip()] = declaration[1]
    return directions


def spice_names(module):
    """A SPICE-safe, unique, case-insensitively distinct name for every net; ports keep theirs."""
    names, taken = {}, {supply.lower() for supply in SUPPLIES}
    for port in module["ports"]:
        if not IDENTIFIER.fullmatch(port) or port.lower() in taken | RESERVED:
            raise ConversionError(f"port {port!r} is not a name that SPICE can take")
        names[port] = port
        taken.add(port.lower())
    for net in sorted(module["nets"] - set(module["ports"])):
        base = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_") or "net"
        if not re.match(r"[A-Za-z_]", base) or base.lower() in RESERVED:
            base = "n_" + base
        name, count = base, 1
        while name.lower() in taken:
            count += 1
            name = f"{base}_{count}"
        names[net] = name
        taken.add(name.lower())
    return names, taken


def convert(verilog_text, kit_cells, kit_directions, source="structural Verilog"):
    module = parse_module(verilog_text)
    names, taken = spice_names(module)
    ports = set(module["ports"])
    lines, used_instances = [], set()
    counts = {"cells": 0, "transistors": 0}

    def fresh(base):
        name, count = base, 1
        while name.lower() in taken:
            count += 1
            name = f"{base}_{count}"
        taken.add(name.lower())
        return name

    def instance_name(raw):
        base = "X" + re.sub(r"[^A-Za-z0-9_]", "_", raw)
        name, count = base, 1
        while name.lower() in used_instances:
            count += 1
            name = f"{base}_{count}"
        used_instances.add(name.lower())
        return name

    def place(cell, raw_instance, connections):
        if cell not in kit_cells:
            raise ConversionError(f"cell {cell} is not in the kit's SPICE netlist")
        nodes = []
        for pin in kit_cells[cell]["pins"]:
            if pin.upper() in SUPPLIES:
                nodes.append(pin.upper())
            elif pin in connections:
                nodes.append(connections[pin])
            else:
                raise ConversionError(f"{raw_instance}: pin {pin} of {cell} has no net")
        lines.append(f"{instance_name(raw_instance)} {' '.join(nodes)} {cell}")
        counts["cells"] += 1
        counts["transistors"] += kit_cells[cell]["transistors"]

    # Merge the nets of plain assigns
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def check_declared(net, line):
        if not net.startswith("#") and net not in module["nets"]:
            raise ConversionError(f"line {line}: net {net} is not declared")

    buffers, ties = [], []
    for target, source_net, line in module["assigns"]:
        check_declared(target, line)
        check_declared(source_net, line)
        if target.startswith("#"):
            raise ConversionError(f"line {line}: an assign drives a constant")
        if source_net.startswith("#"):
            ties.append((target, source_net[1:]))
            continue
        target_root, source_root = root(target), root(source_net)
        if target_root == source_root:
            continue
        if target_root in ports and source_root in ports:
            buffers.append((target, source_net))
        elif target_root in ports:
            parent[source_root] = target_root
        else:
            parent[target_root] = source_root

    def node(net):
        return names[root(net)]

    # Tie constants on cell pins to one tie cell each
    shared_ties = {}

    def constant_node(level):
        if level not in shared_ties:
            cell, pin = TIE_CELLS[level]
            shared_ties[level] = fresh(f"tie_{'high' if level == '1' else 'low'}")
            place(cell, f"tie_{level}", {pin: shared_ties[level]})
        return shared_ties[level]

    # Place the cells in order
    for cell, instance, pins, line in module["instances"]:
        if cell not in kit_cells:
            raise ConversionError(f"line {line}: cell {cell} is not in the kit's SPICE netlist")
        known = set(kit_cells[cell]["pins"])
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance).strip("_") or "cell"
        connections = {}
        for pin, net in pins.items():
            if pin not in known or pin.upper() in SUPPLIES:
                raise ConversionError(f"line {line}: {cell} has no signal pin {pin}")
            if net is None:
                connections[pin] = fresh(f"nc_{label}_{pin}")
                continue
            check_declared(net, line)
            connections[pin] = constant_node(net[1]) if net.startswith("#") else node(net)
        for pin in kit_cells[cell]["pins"]:
            if pin in connections or pin.upper() in SUPPLIES:
                continue
            direction = kit_directions.get(cell, {}).get(pin)
            if direction != "output":
                raise ConversionError(f"line {line}: input pin {pin} of {instance} ({cell}) is not connected")
            connections[pin] = fresh(f"nc_{label}_{pin}")
        place(cell, instance, connections)

    for target, level in ties:
        cell, pin = TIE_CELLS[level]
        place(cell, f"tie_{names[target]}", {pin: node(target)})
    for target, source_net in buffers:
        cell, input_pin, output_pin = BUFFER_CELL
        place(cell, f"buffer_{names[target]}", {input_pin: node(source_net), output_pin: names[target]})

    header = [f"* {module['name']}: generated by scripts/seq_to_spice.py from {source}",
              "* Generated file: edit the RTL or the synthesis script and rebuild instead.",
              f"* {counts['cells']} kit cells, {counts['transistors']} transistors", ""]
    subckt = [f".subckt {module['name']} {' '.join(module['ports'] + list(SUPPLIES))}", *lines, ".ends", ""]
    return "\n".join(header + subckt), counts


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--kit-spice", type=Path, default=KIT_SPICE)
    parser.add_argument("--kit-verilog", type=Path, default=KIT_VERILOG)
    options = parser.parse_args(arguments)

    # Read the kit and the netlist
    print(f"reading {options.kit_spice}", flush=True)
    try:
        kit_cells = read_kit_cells(options.kit_spice)
        kit_directions = read_kit_directions(options.kit_verilog)
        print(f"converting {options.verilog}", flush=True)
        text, counts = convert(options.verilog.read_text(), kit_cells, kit_directions, source=str(options.verilog))
    except (ConversionError, OSError) as error:
        print(f"seq_to_spice: {error}", file=sys.stderr)
        return 1

    # Write the subcircuit
    options.spice.parent.mkdir(parents=True, exist_ok=True)
    options.spice.write_text(text)
    print(f"wrote {options.spice}: {counts['cells']} cells, {counts['transistors']} transistors", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
