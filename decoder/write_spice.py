#!/usr/bin/env python3
"""Write a SPICE subcircuit from Yosys's mapped Verilog, with the kit's port order for each cell."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}
BUFFER_CELL = ("sg13g2_buf_1", "X", "A")

TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<comment>//[^\n]*|/\*.*?\*/)
      | (?P<escaped>\\\S+)
      | (?P<constant>\d*'[bhdo][0-9a-fA-FxXzZ_]+)
      | (?P<number>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{}:;,.=])
    """,
    re.VERBOSE | re.DOTALL,
)


class NetlistError(ValueError):
    pass


def default_cells_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --cells file was given")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_cell_ports(path):
    """Map each .subckt name in the kit's SPICE to its port list."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


def constant_bits(literal):
    width, _, rest = literal.partition("'")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    if base == "b":
        bits = digits
    elif base == "h":
        bits = "".join("xxxx" if c == "x" else "zzzz" if c == "z" else format(int(c, 16), "04b") for c in digits)
    elif base == "o":
        bits = "".join(format(int(c, 8), "03b") for c in digits)
    else:
        bits = format(int(digits), "b")
    width = int(width) if width else len(bits)
    bits = bits.rjust(width, "0")[-width:]
    return [("const", b) for b in bits]


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError("unexpected end of file")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            want = value or kind
            raise NetlistError(f"expected {want!r} but found {token[1]!r} (token {self.index})")
        self.index += 1
        return token[1]

    def modules(self):
        modules = {}
        while self.peek()[0] is not None:
            module = self.module()
            modules[module["name"]] = module
        if not modules:
            raise NetlistError("no module in the netlist")
        return modules

    def module(self):
        self.take("module")
        module = {"name": self.take(kind="name"), "ports": [], "widths": {},
                  "directions": {}, "assigns": [], "cells": []}
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                module["ports"].append(self.take(kind="name"))
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while self.peek()[1] != "endmodule":
            word = self.take(kind="name")
            if word in ("input", "output", "inout", "wire"):
                self.declaration(module, word)
            elif word == "assign":
                left = self.expression(module)
                self.take("=")
                right = self.expression(module)
                self.take(";")
                if len(left) != len(right):
                    raise NetlistError(f"assign of {len(right)} bits to {len(left)} bits")
                module["assigns"].extend(zip(left, right))
            else:
                self.instance(module, word)
        self.take("endmodule")
        return module

    def declaration(self, module, kind):
        width = None
        if self.peek()[1] == "[":
            self.take("[")
            msb = int(self.take(kind="number"))
            self.take(":")
            lsb = int(self.take(kind="number"))
            self.take("]")
            width = (msb, lsb)
        while True:
            name = self.take(kind="name")
            module["widths"].setdefault(name, width)
            if kind != "wire":
                module["directions"][name] = kind
            if self.peek()[1] != ",":
                break
            self.take(",")
        self.take(";")

    def instance(self, module, cell):
        name = self.take(kind="name")
        pins = {}
        self.take("(")
        while self.peek()[1] != ")":
            if self.peek()[1] != ".":
                raise NetlistError(f"instance {name} of {cell}: only named pin connections are read")
            self.take(".")
            pin = self.take(kind="name")
            self.take("(")
            bits = [] if self.peek()[1] == ")" else self.expression(module)
            self.take(")")
            if len(bits) > 1:
                raise NetlistError(f"instance {name} of {cell}: pin {pin} gets {len(bits)} bits")
            if pin in pins:
                raise NetlistError(f"instance {name} of {cell}: pin {pin} connected twice")
            pins[pin] = bits[0] if bits else None
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module["cells"].append((cell, name, pins))

    def expression(self, module):
        kind, value = self.peek()
        if value == "{":
            self.take("{")
            bits = []
            while True:
                bits.extend(self.expression(module))
                if self.peek()[1] != ",":
                    break
                self.take(",")
            self.take("}")
            return bits
        if kind == "constant":
            return constant_bits(self.take())
        if kind == "number":
            return constant_bits("'d" + self.take())
        name = self.take(kind="name")
        width = module["widths"].get(name)
        if self.peek()[1] == "[":
            self.take("[")
            msb = int(self.take(kind="number"))
            lsb = msb
            if self.peek()[1] == ":":
                self.take(":")
                lsb = int(self.take(kind="number"))
            self.take("]")
        elif width is not None:
            msb, lsb = width
        else:
            return [("net", name)]
        step = -1 if msb >= lsb else 1
        return [("net", f"{name}[{i}]") for i in range(msb, lsb + step, step)]


def spice_name(bit):
    name = re.sub(r"\[(\d+)\]$", r"\1", bit)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_bits(module, port):
    width = module["widths"].get(port)
    if width is None:
        return [port]
    msb, lsb = width
    step = 1 if lsb <= msb else -1
    return [f"{port}[{i}]" for i in range(lsb, msb + step, step)]


def write_subckt(mapped_text, cells, top=None, source="mapped Verilog"):
    modules = Parser(tokenize(mapped_text)).modules()
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"several modules ({', '.join(modules)}), name the top")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    module = modules[top]

    for needed in [t[0] for t in TIE_CELLS.values()] + [BUFFER_CELL[0]]:
        if needed not in cells:
            raise NetlistError(f"cell {needed} is missing from the kit SPICE")

    # ports and their bits
    directions = {}
    ordered_ports = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
        for bit in port_bits(module, port):
            directions[bit] = module["directions"][port]
            ordered_ports.append(bit)

    # nets joined by assign
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module["assigns"]:
        parent[find(left)] = find(right)

    groups = {}
    for bit in list(parent):
        groups.setdefault(find(bit), []).append(bit)

    node = {}
    lines = []
    tie_count = 0
    for members in groups.values():
        constants = sorted({value for kind, value in members if kind == "const"})
        ports = [value for kind, value in members if kind == "net" and value in directions]
        ports.sort(key=ordered_ports.index)
        inputs = [p for p in ports if directions[p] != "output"]
        if len(constants) > 1 or any(c not in "01" for c in constants):
            raise NetlistError(f"nets {members} are tied to {constants}")
        if len(inputs) > 1:
            raise NetlistError(f"input ports {inputs} are shorted together")
        if constants and inputs:
            raise NetlistError(f"input port {inputs[0]} is tied to a constant")
        if ports:
            driver = spice_name(inputs[0] if inputs else ports[0])
        elif constants:
            driver = SUPPLIES["VDD"] if constants[0] == "1" else SUPPLIES["VSS"]
        else:
            driver = spice_name(members[0][1])
        for member in members:
            node[member] = driver
        outputs = [p for p in ports if directions[p] == "output"]
        for port in outputs:
            if constants:
                cell, pin = TIE_CELLS[constants[0]]
                tie_count += 1
                lines.append(instance_line(f"Xtie{tie_count}", cell, {pin: spice_name(port)}, cells))
            elif spice_name(port) != driver:
                cell, output, data = BUFFER_CELL
                lines.append(instance_line(f"Xbuf_{spice_name(port)}", cell,
                                           {output: spice_name(port), data: driver}, cells))
            node[("net", port)] = spice_name(port)

    def net_of(bit):
        if bit in node:
            return node[bit]
        kind, value = bit
        if kind == "const":
            if value not in "01":
                raise NetlistError(f"undefined constant bit {value!r} on a cell pin")
            return SUPPLIES["VDD"] if value == "1" else SUPPLIES["VSS"]
        return spice_name(value)

    instance_names = set()
    for cell, name, pins in module["cells"]:
        if cell not in cells:
            raise NetlistError(f"cell {cell} (instance {name}) is not in the kit SPICE")
        connections = {}
        for pin, bit in pins.items():
            if bit is None:
                raise NetlistError(f"instance {name} of {cell}: pin {pin} is left open")
            connections[pin] = net_of(bit)
        instance = "X" + spice_name(name)
        if instance in instance_names:
            raise NetlistError(f"instance name {instance} appears twice")
        instance_names.add(instance)
        lines.append(instance_line(instance, cell, connections, cells))

    spice_ports = [spice_name(bit) for bit in ordered_ports]
    if len(set(spice_ports)) != len(spice_ports):
        raise NetlistError(f"port names collide in SPICE: {spice_ports}")
    header = [
        f"* {top}, written by decoder/write_spice.py from {source}",
        f".subckt {top} {' '.join(spice_ports)} {SUPPLIES['VDD']} {SUPPLIES['VSS']}",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""])


def instance_line(instance, cell, connections, cells):
    order = cells.get(cell)
    if order is None:
        raise NetlistError(f"cell {cell} is not in the kit SPICE")
    signal_pins = [p for p in order if p not in SUPPLIES]
    extra = sorted(set(connections) - set(signal_pins))
    missing = [p for p in signal_pins if p not in connections]
    if extra:
        raise NetlistError(f"{instance}: {cell} has no pin {', '.join(extra)}")
    if missing:
        raise NetlistError(f"{instance}: pin {', '.join(missing)} of {cell} is not connected")
    nets = [SUPPLIES[p] if p in SUPPLIES else connections[p] for p in order]
    return f"{instance} {' '.join(nets)} {cell}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mapped", help="mapped Verilog from Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", help="kit standard-cell SPICE (default under $PDK_ROOT)")
    parser.add_argument("--top", help="module to write (default: the only one)")
    args = parser.parse_args(argv)
    try:
        cells = read_cell_ports(args.cells or default_cells_path())
        text = write_subckt(Path(args.mapped).read_text(), cells, args.top, Path(args.mapped).name)
    except (NetlistError, OSError) as error:
        print(f"write_spice: error: {error}", file=sys.stderr)
        return 1
    # atomic write for make
    output = Path(args.output)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
