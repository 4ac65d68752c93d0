#!/usr/bin/env python3
# =============================================================================
# verilog_to_spice.py: gate-level Verilog to kit-cell SPICE subcircuit
# =============================================================================

import argparse
import os
import re
import sys

POWER_PINS = ("VDD", "VSS")
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<number>(?:\d+)?'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
      | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<symbol>[()\[\]{}.,;:=#])
    )""",
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit cell ports
# -----------------------------------------------------------------------------

def read_cell_ports(path):
    with open(path) as handle:
        text = handle.read()

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [f for f in fields[2:] if "=" not in f]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# -----------------------------------------------------------------------------
# Verilog tokens
# -----------------------------------------------------------------------------

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)

    tokens = []
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].strip()
            if rest:
                raise NetlistError(f"cannot parse Verilog near '{rest[:40]}'")
            return tokens
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "ident", value[1:]
        tokens.append((kind, value))
        position = match.end()


class Tokens:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("unexpected end of Verilog")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected '{expected}', found '{value}'")
        self.index += 1
        return value

    def take_ident(self):
        if self.index >= len(self.tokens):
            raise NetlistError("unexpected end of Verilog")
        kind, value = self.tokens[self.index]
        if kind != "ident":
            raise NetlistError(f"expected a name, found '{value}'")
        self.index += 1
        return value

    def take_int(self):
        value = self.take()
        if not value.isdigit():
            raise NetlistError(f"expected a number, found '{value}'")
        return int(value)


# -----------------------------------------------------------------------------
# Netlist model
# -----------------------------------------------------------------------------

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        if name not in self.ranges:
            raise NetlistError(f"undeclared net '{name}'")
        span = self.ranges[name]
        if span is None:
            return [name]
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]

    def bit(self, name, index):
        span = self.ranges.get(name, "missing")
        if span == "missing":
            raise NetlistError(f"undeclared net '{name}'")
        if span is None or not min(span) <= index <= max(span):
            raise NetlistError(f"index {index} out of range for '{name}'")
        return f"{name}[{index}]"


def parse_range(stream):
    stream.take("[")
    msb = stream.take_int()
    stream.take(":")
    lsb = stream.take_int()
    stream.take("]")
    return msb, lsb


def parse_constant(text):
    match = re.fullmatch(r"(\d+)?'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)", text)
    if not match:
        width, value = 32, int(text)
    else:
        width = int(match.group(1) or 32)
        base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
        digits = match.group(3).replace("_", "")
        if re.search(r"[xXzZ?]", digits):
            raise NetlistError(f"undefined constant '{text}'")
        value = int(digits, base)
    return ["1" if value >> i & 1 else "0" for i in range(width - 1, -1, -1)]


def parse_expression(stream, module):
    token = stream.peek()
    if token == "{":
        stream.take("{")
        bits = parse_expression(stream, module)
        while stream.peek() == ",":
            stream.take(",")
            bits += parse_expression(stream, module)
        stream.take("}")
        return bits

    if token is not None and (token[0].isdigit() or token.startswith("'")):
        return parse_constant(stream.take())

    name = stream.take_ident()
    if stream.peek() != "[":
        return module.bits(name)

    stream.take("[")
    high = stream.take_int()
    if stream.peek() == ":":
        stream.take(":")
        low = stream.take_int()
        stream.take("]")
        step = -1 if high >= low else 1
        return [module.bit(name, i) for i in range(high, low + step, step)]
    stream.take("]")
    return [module.bit(name, high)]


def parse_declaration(stream, module, keyword):
    if stream.peek() in ("wire", "reg", "logic"):
        stream.take()
    span = parse_range(stream) if stream.peek() == "[" else None
    while True:
        name = stream.take_ident()
        module.ranges[name] = span
        if keyword in ("input", "output", "inout"):
            module.directions[name] = keyword
            if name not in module.ports:
                module.ports.append(name)
        if stream.peek() == ",":
            stream.take(",")
            continue
        stream.take(";")
        return


def parse_instance(stream, module, cell):
    name = stream.take_ident()
    stream.take("(")
    pins = {}
    while stream.peek() != ")":
        stream.take(".")
        pin = stream.take_ident()
        stream.take("(")
        if stream.peek() == ")":
            raise NetlistError(f"pin {pin} of {name} ({cell}) is unconnected")
        bits = parse_expression(stream, module)
        stream.take(")")
        if len(bits) != 1:
            raise NetlistError(f"pin {pin} of {name} takes {len(bits)} bits")
        if pin in pins:
            raise NetlistError(f"pin {pin} of {name} is connected twice")
        pins[pin] = bits[0]
        if stream.peek() == ",":
            stream.take(",")
    stream.take(")")
    stream.take(";")
    module.instances.append((name, cell, pins))


def parse_verilog(text):
    stream = Tokens(tokenize(text))
    modules = []
    while stream.peek() is not None:
        stream.take("module")
        module = Module(stream.take_ident())
        header = []
        if stream.peek() == "(":
            stream.take("(")
            while stream.peek() != ")":
                header.append(stream.take_ident())
                if stream.peek() == ",":
                    stream.take(",")
            stream.take(")")
        stream.take(";")

        while stream.peek() != "endmodule":
            keyword = stream.take_ident()
            if keyword in ("input", "output", "inout", "wire"):
                parse_declaration(stream, module, keyword)
            elif keyword == "assign":
                left = parse_expression(stream, module)
                stream.take("=")
                right = parse_expression(stream, module)
                stream.take(";")
                module.assigns.append((left, right))
            else:
                parse_instance(stream, module, keyword)
        stream.take("endmodule")

        if header:
            missing = [p for p in header if p not in module.directions]
            if missing:
                raise NetlistError(f"port without direction: {', '.join(missing)}")
            module.ports = header
        modules.append(module)
    return modules


# -----------------------------------------------------------------------------
# Net aliases
# -----------------------------------------------------------------------------

class Aliases:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def union(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def classes(self):
        groups = {}
        for node in list(self.parent):
            groups.setdefault(self.find(node), []).append(node)
        return groups.values()


def resolve_aliases(module, port_bits, power, ground):
    aliases = Aliases()
    for left, right in module.assigns:
        if len(left) != len(right):
            raise NetlistError(
                f"assign of {len(right)} bits to {len(left)} bits ({left[0]})"
            )
        for target, source in zip(left, right):
            if target in ("0", "1"):
                raise NetlistError("assign to a constant")
            aliases.union(target, source)

    rails = {"1": power, "0": ground}
    order = {bit: i for i, bit in enumerate(port_bits)}
    node_of = {"1": power, "0": ground}
    ties = []
    for group in aliases.classes():
        constants = sorted({rails[b] for b in group if b in rails})
        if len(constants) > 1:
            raise NetlistError(f"net {sorted(group)[0]} is tied to both rails")
        ports = sorted((b for b in group if b in order), key=order.get)
        if constants:
            node = constants[0]
        elif ports:
            node = ports[0]
        else:
            node = sorted(group)[0]
        for bit in group:
            node_of[bit] = node
        ties += [(port, node) for port in ports if port != node]
    return node_of, ties


# -----------------------------------------------------------------------------
# SPICE writer
# -----------------------------------------------------------------------------

def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_\[\]]", "_", text)


def wrap(words, width=78):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def one_module(verilog_text, top=None):
    modules = parse_verilog(verilog_text)
    if top is not None:
        modules = [m for m in modules if m.name == top]
        if not modules:
            raise NetlistError(f"module '{top}' not found")
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    return modules[0]


def ordered_ports(module, order):
    """The module's ports in the order of another netlist's module, which must declare the same ports."""
    if order is None:
        return module.ports
    if sorted(order.ports) != sorted(module.ports):
        missing = sorted(set(order.ports) ^ set(module.ports))
        raise NetlistError(f"the two netlists differ in ports: {', '.join(missing)}")
    for port in order.ports:
        if module.ranges[port] != order.ranges[port]:
            raise NetlistError(f"port '{port}' has another width in the order netlist")
    return order.ports


def convert(verilog_text, cells, source_name, top=None, power="vvc", ground="vss", order=None):
    """SPICE of the netlist; order, a Module of another netlist, gives the port order of the .subckt."""
    module = one_module(verilog_text, top)
    port_bits = [bit for port in ordered_ports(module, order) for bit in module.bits(port)]
    for rail in (power, ground):
        if rail in module.ranges:
            raise NetlistError(f"net '{rail}' clashes with a supply name")
    node_of, ties = resolve_aliases(module, port_bits, power, ground)

    def node(bit):
        return spice_name(node_of.get(bit, bit))

    lines = [
        f"* Generated by tools/verilog_to_spice.py from the gate netlist "
        f"{source_name}. Do not edit.",
        "",
    ]
    lines += wrap([".subckt", module.name] + [spice_name(b) for b in port_bits]
                  + [power, ground])

    used = set()
    for name, cell, pins in module.instances:
        if cell not in cells:
            raise NetlistError(f"unknown cell '{cell}' (instance {name})")
        kit_pins = cells[cell]
        extra = sorted(set(pins) - set(kit_pins))
        if extra:
            raise NetlistError(f"{cell} has no pin {', '.join(extra)} (instance {name})")
        nodes = []
        for pin in kit_pins:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in pins:
                nodes.append(node(pins[pin]))
            else:
                raise NetlistError(f"pin {pin} of {name} ({cell}) is unconnected")
        label = "X" + spice_name(name)
        if label.lower() in used:
            raise NetlistError(f"instance name '{label}' is not unique")
        used.add(label.lower())
        lines += wrap([label] + nodes + [cell])

    for index, (port, target) in enumerate(ties):
        lines.append(f"Vtie{index} {spice_name(port)} {spice_name(target)} 0")

    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a gate netlist to SPICE.")
    parser.add_argument("netlist", help="flat gate-level Verilog")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="kit standard-cell SPICE (default from PDK_ROOT)")
    parser.add_argument("--top", help="module to convert")
    parser.add_argument("--power", default="vvc")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--ports-like", help="gate netlist whose module gives the port order")
    args = parser.parse_args(argv)

    cells_path = args.cells
    if cells_path is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("--cells not given and PDK_ROOT not set")
        cells_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

    try:
        cells = read_cell_ports(cells_path)
        with open(args.netlist) as handle:
            text = handle.read()
        order = None
        if args.ports_like:
            with open(args.ports_like) as handle:
                order = one_module(handle.read(), args.top)
        spice = convert(text, cells, os.path.basename(args.netlist),
                        args.top, args.power, args.ground, order)
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
