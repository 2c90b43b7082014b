#!/usr/bin/env python3
"""Convert a flat Yosys gate-level netlist into a SPICE subcircuit of kit cells."""

import argparse
import re
import sys

POWER_PINS = ("VDD", "VSS")


class ConversionError(Exception):
    pass


def read_cell_pins(spice_text):
    cells = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = fields[2:]
    if not cells:
        raise ConversionError("no .subckt found in the cell library")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


TOKEN = re.compile(r"\\\S+|[A-Za-z_$][A-Za-z0-9_$]*|\d+'[bdhoBDHO][0-9a-fA-FxzXZ_]+|\d+|\[|\]|\(|\)|\{|\}|[.,;:=]")


def tokenize(text):
    text = strip_comments(text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise ConversionError(f"unexpected text {gap.strip()[:30]!r}")
        tokens.append(match.group(0))
        position = match.end()
    if text[position:].strip():
        raise ConversionError(f"unexpected text {text[position:].strip()[:30]!r}")
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise ConversionError("netlist ends early")
        if expected is not None and token != expected:
            raise ConversionError(f"expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def identifier(self):
        token = self.take()
        if token.startswith("\\"):
            return token[1:]
        if not re.match(r"[A-Za-z_$]", token):
            raise ConversionError(f"expected a name, found {token!r}")
        return token

    def range_(self):
        self.take("[")
        high = int(self.take())
        self.take(":")
        low = int(self.take())
        self.take("]")
        return high, low

    def net(self):
        token = self.peek()
        if token is not None and re.match(r"\d+'", token):
            raise ConversionError(f"constant {token} in a connection, tie it to a cell")
        if token == "{":
            raise ConversionError("concatenation in a connection")
        name = self.identifier()
        if self.peek() == "[":
            self.take("[")
            bit = int(self.take())
            self.take("]")
            return f"{name}[{bit}]"
        return name


def parse_module(text):
    parser = Parser(tokenize(text))
    parser.take("module")
    module = {"name": parser.identifier(), "ports": [], "directions": {},
              "widths": {}, "instances": [], "aliases": []}
    parser.take("(")
    while parser.peek() != ")":
        module["ports"].append(parser.identifier())
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    while True:
        token = parser.peek()
        if token is None:
            raise ConversionError("endmodule missing")
        if token == "endmodule":
            break
        if token in ("input", "output", "inout", "wire"):
            parser.take()
            width = parser.range_() if parser.peek() == "[" else None
            names = [parser.identifier()]
            while parser.peek() == ",":
                parser.take(",")
                names.append(parser.identifier())
            parser.take(";")
            for name in names:
                if token != "wire":
                    module["directions"][name] = token
                if width:
                    module["widths"][name] = width
        elif token == "assign":
            parser.take()
            left = parser.net()
            parser.take("=")
            right = parser.net()
            parser.take(";")
            module["aliases"].append((left, right))
        else:
            cell = parser.identifier()
            name = parser.identifier()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.identifier()
                parser.take("(")
                net = None if parser.peek() == ")" else parser.net()
                parser.take(")")
                if pin in pins:
                    raise ConversionError(f"pin {pin} of {name} connected twice")
                pins[pin] = net
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module["instances"].append((cell, name, pins))
    return module


def spice_name(net):
    match = re.fullmatch(r"(.+)\[(\d+)\]", net)
    if match:
        net = match.group(1) + match.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def bit_ports(module):
    ports = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise ConversionError(f"port {port} has no direction")
        width = module["widths"].get(port)
        if width:
            high, low = width
            step = 1 if high >= low else -1
            ports += [f"{port}[{bit}]" for bit in range(low, high + step, step)]
        else:
            ports.append(port)
    return ports


def convert(verilog_text, spice_text, port_order=None):
    cells = read_cell_pins(spice_text)
    module = parse_module(verilog_text)
    ports = bit_ports(module)

    # resolve aliases onto one name per net
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module["aliases"]:
        a, b = find(left), find(right)
        if a != b:
            if a in ports and b in ports:
                raise ConversionError(f"ports {a} and {b} are shorted, buffer one of them")
            if a in ports:
                parent[b] = a
            else:
                parent[a] = b

    # name the subcircuit ports
    names = {port: spice_name(port) for port in ports}
    if port_order is not None:
        if sorted(port_order) != sorted(names.values()):
            raise ConversionError("port order does not match the module ports")
        ordered = list(port_order)
    else:
        ordered = [names[port] for port in ports]
    taken = {}
    for port, name in names.items():
        if name in taken:
            raise ConversionError(f"ports {taken[name]} and {port} map to the same name {name}")
        taken[name] = port

    lines = [f".subckt {module['name']} {' '.join(POWER_PINS + tuple(ordered))}"]
    unconnected = 0
    for cell, instance, pins in module["instances"]:
        if cell not in cells:
            raise ConversionError(f"cell {cell} of {instance} is not in the cell library")
        nodes = []
        for pin in cells[cell]:
            if pin in POWER_PINS:
                nodes.append(pin)
                continue
            if pin not in pins:
                raise ConversionError(f"pin {pin} of {instance} ({cell}) is not connected")
            net = pins[pin]
            if net is None:
                unconnected += 1
                nodes.append(f"nc{unconnected}")
                continue
            net = find(net)
            name = names.get(net) or spice_name(net)
            if net not in names and name in taken and taken[name] != net:
                raise ConversionError(f"net {net} collides with {taken[name]} as {name}")
            taken.setdefault(name, net)
            nodes.append(name)
        extra = set(pins) - set(cells[cell])
        if extra:
            raise ConversionError(f"{instance} ({cell}) has pins {sorted(extra)} that the cell lacks")
        lines.append(f"X{spice_name(instance).lstrip('_')} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n", len(module["instances"])


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("verilog")
    arguments.add_argument("cells", help="kit standard-cell SPICE library")
    arguments.add_argument("output")
    arguments.add_argument("--ports", help="subcircuit port order without VDD VSS, space separated")
    options = arguments.parse_args()

    try:
        with open(options.verilog) as handle:
            verilog = handle.read()
        with open(options.cells) as handle:
            cells = handle.read()
        order = options.ports.split() if options.ports else None
        text, count = convert(verilog, cells, order)
    except (OSError, ConversionError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    with open(options.output, "w") as handle:
        handle.write(f"* {options.verilog} on kit standard cells\n")
        handle.write(text)
    print(f"verilog_to_spice: wrote {count} instances to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
