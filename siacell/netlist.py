import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .spice import CELL_LIBRARY as LIBRARY, NetlistError, cell_library, subcircuits

SUBCKT = "dac9_logic"
SUPPLIES = ("VDDD", "VSS")
POWER = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}
GROUND = ("0", "gnd")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+'[bodh][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE | re.DOTALL)
BASES = {"b": 2, "o": 8, "d": 10, "h": 16}
DECLARATIONS = ("input", "output", "inout", "wire")


# verilog

@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    source: str
    name: str
    ports: list
    ranges: dict
    directions: dict
    assigns: list
    instances: list


def tokens(text, source):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].split("\n", 1)[0]
            raise NetlistError(f"{source}:{line}: cannot read {rest.strip()!r}")
        if match.lastgroup not in ("space", "comment"):
            word = match.group()
            kind = match.lastgroup
            if kind == "escaped":
                kind, word = "name", word[1:]
            found.append(Token(kind, word, line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def error(self, message, token=None):
        token = token or self.peek()
        where = f"{self.source}:{token.line}" if token else f"{self.source}: at the end"
        return NetlistError(f"{where}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of file")
        self.position += 1
        return token

    def expect(self, text):
        token = self.take()
        if token.text != text:
            raise self.error(f"expected {text!r}, found {token.text!r}", token)
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.kind == "symbol" and token.text == text:
            self.position += 1
            return True
        return False

    def name(self):
        token = self.take()
        if token.kind != "name":
            raise self.error(f"expected a name, found {token.text!r}", token)
        return token.text

    def integer(self):
        token = self.take()
        if token.kind != "number":
            raise self.error(f"expected a number, found {token.text!r}", token)
        return int(token.text)

    def module(self):
        if self.name() != "module":
            raise self.error("expected module", self.tokens[self.position - 1])
        name = self.name()
        self.expect("(")
        ports = []
        if not self.accept(")"):
            ports.append(self.name())
            while self.accept(","):
                ports.append(self.name())
            self.expect(")")
        self.expect(";")
        module = Module(self.source, name, ports, {}, {}, [], [])

        while True:
            token = self.peek()
            if token is None:
                raise self.error("no endmodule")
            if token.kind != "name":
                raise self.error(f"unexpected {token.text!r}", token)
            if token.text == "endmodule":
                self.take()
                break
            if token.text in DECLARATIONS:
                self.declaration(module)
            elif token.text == "assign":
                self.take()
                target = self.expression(module)
                self.expect("=")
                value = self.expression(module)
                self.expect(";")
                module.assigns.append((target, value, token.line))
            else:
                module.instances.append(self.instance(module))
        if self.peek() is not None:
            raise self.error(f"unexpected {self.peek().text!r} after endmodule")
        return module

    def declaration(self, module):
        kind = self.take()
        bits = None
        if self.accept("["):
            msb = self.integer()
            self.expect(":")
            lsb = self.integer()
            self.expect("]")
            bits = (msb, lsb)
        names = [self.name()]
        while self.accept(","):
            names.append(self.name())
        self.expect(";")
        for name in names:
            if name in module.ranges and module.ranges[name] != bits:
                raise self.error(f"{name} declared again with another width", kind)
            if kind.text == "wire":
                if name in module.ranges and name not in module.directions:
                    raise self.error(f"wire {name} declared twice", kind)
            else:
                if name not in module.ports:
                    raise self.error(f"{kind.text} {name} is not in the port list", kind)
                if name in module.directions:
                    raise self.error(f"port {name} declared twice", kind)
                module.directions[name] = kind.text
            module.ranges[name] = bits

    def instance(self, module):
        start = self.peek()
        cell = self.name()
        name = self.name()
        self.expect("(")
        pins = {}
        if not self.accept(")"):
            while True:
                token = self.take()
                if token.text != ".":
                    raise self.error(f"{name}: expected a named connection (.PIN(net)), "
                                     f"found {token.text!r}", token)
                pin = self.name()
                if pin in pins:
                    raise self.error(f"{name}: pin {pin} connected twice", token)
                self.expect("(")
                pins[pin] = [] if self.accept(")") else self.expression(module)
                if pins[pin]:
                    self.expect(")")
                if len(pins[pin]) > 1:
                    raise self.error(f"{name}: pin {pin} is given {len(pins[pin])} bits", token)
                if not self.accept(","):
                    break
            self.expect(")")
        self.expect(";")
        return Instance(cell, name, pins, start.line)

    def expression(self, module):
        """Bits of an expression, most significant first."""
        token = self.take()
        if token.text == "{":
            bits = self.expression(module)
            while self.accept(","):
                bits += self.expression(module)
            self.expect("}")
            return bits
        if token.kind == "constant":
            return self.constant(token)
        if token.kind != "name":
            raise self.error(f"expected a net or a constant, found {token.text!r}", token)
        name = token.text
        if name not in module.ranges:
            raise self.error(f"{name} is not declared", token)
        bits = module.ranges[name]
        if not self.accept("["):
            if bits is None:
                return [(name, None)]
            msb, lsb = bits
            step = -1 if msb >= lsb else 1
            return [(name, index) for index in range(msb, lsb + step, step)]
        if bits is None:
            raise self.error(f"{name} is not a bus", token)
        high = low = self.integer()
        if self.accept(":"):
            low = self.integer()
        self.expect("]")
        step = -1 if high >= low else 1
        selected = list(range(high, low + step, step))
        inside = range(min(bits), max(bits) + 1)
        if any(index not in inside for index in selected):
            raise self.error(f"{name}[{high}] is outside {name}[{bits[0]}:{bits[1]}]", token)
        return [(name, index) for index in selected]

    def constant(self, token):
        width, value = token.text.split("'")
        width, base, digits = int(width), BASES[value[0]], value[1:].replace("_", "")
        if re.search(r"[xXzZ?]", digits):
            raise self.error(f"constant {token.text} is not a logic level", token)
        try:
            number = int(digits, base)
        except ValueError:
            raise self.error(f"constant {token.text} is not a number", token) from None
        if width < 1 or number >= 2 ** width:
            raise self.error(f"constant {token.text} does not fit its width", token)
        return [int(bit) for bit in format(number, f"0{width}b")]


def read_module(path):
    return Parser(Path(path).read_text(), Path(path).name).module()


# spice

def node_name(name, index):
    base = name
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        base = re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
    return base if index is None else f"{base}_{index}"


def port_name(port, index=None):
    """The schematic's name of a Verilog port bit: c[0] is C0, clk is CLK."""
    return port.upper() if index is None else f"{port.upper()}{index}"


def port_bits(module):
    bits = []
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        span = module.ranges[port]
        if span is None:
            bits.append(((port, None), port_name(port)))
        else:
            for index in range(min(span), max(span) + 1):
                bits.append(((port, index), port_name(port, index)))
    return bits


def nodes(module):
    """SPICE node of every bit, with assigned bits joined."""
    parent = {}

    def root(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for target, value, line in module.assigns:
        if len(target) != len(value):
            raise NetlistError(f"{module.source}:{line}: assign of {len(value)} bits "
                               f"to {len(target)} bits")
        for left, right in zip(target, value):
            if isinstance(left, int):
                raise NetlistError(f"{module.source}:{line}: assign to a constant")
            parent[root(left)] = root(right)

    ports = dict(port_bits(module))
    classes = {}
    for bit in list(parent):
        classes.setdefault(root(bit), []).append(bit)

    names = {}
    for members in classes.values():
        levels = sorted({bit for bit in members if isinstance(bit, int)})
        joined = sorted(ports[bit] for bit in members if bit in ports)
        nets = sorted((bit for bit in members if not isinstance(bit, int)), key=bit_order)
        if len(levels) > 1:
            raise NetlistError(f"{describe(nets)} tied to both 0 and 1")
        if len(joined) > 1:
            raise NetlistError(f"ports {' and '.join(joined)} are one net, "
                               "which a subcircuit cannot express")
        if levels and joined:
            raise NetlistError(f"port {joined[0]} is tied to a constant")
        if levels:
            node = SUPPLIES[0] if levels[0] else SUPPLIES[1]
        elif joined:
            node = joined[0]
        else:
            node = node_name(*nets[0])
        for bit in members:
            names[bit] = node
    for bit, node in ports.items():
        names.setdefault(bit, node)
    return names


def bit_order(bit):
    return bit[0], -1 if bit[1] is None else bit[1]


def describe(bits):
    return ", ".join(name if index is None else f"{name}[{index}]" for name, index in bits)


def convert(verilog, spice, kit="sky130A", subckt=SUBCKT):
    library = cell_library(kit)
    cells = subcircuits(library)
    module = read_module(verilog)
    names = nodes(module)
    ports = [node for _, node in port_bits(module)] + list(SUPPLIES)

    used = {}

    def claim(node, owner):
        key = node.lower()
        if key in GROUND:
            raise NetlistError(f"{owner} would be named {node}, which is ground in SPICE")
        if used.setdefault(key, owner) != owner:
            raise NetlistError(f"{owner} and {used[key]} would both be named {node}")
        return node

    for node in ports:
        claim(node, f"port {node}")

    def node_of(bit):
        if isinstance(bit, int):
            return SUPPLIES[0] if bit else SUPPLIES[1]
        if bit not in names:
            names[bit] = claim(node_name(*bit), f"net {describe([bit])}")
        return names[bit]

    joined = {}
    for bit, node in names.items():
        if not isinstance(bit, int) and node not in ports:
            joined.setdefault(node, []).append(bit)
    for node, bits in joined.items():
        claim(node, f"net {describe(sorted(bits, key=bit_order))}")

    lines = [f"* {subckt}, converted from {Path(verilog).name}",
             f".subckt {subckt} {' '.join(ports)}"]
    instances = set()
    for instance in module.instances:
        where = f"{Path(verilog).name}:{instance.line}: {instance.name}"
        if not instance.cell.startswith(f"{LIBRARY}__"):
            raise NetlistError(f"{where}: unknown cell {instance.cell}, "
                               f"not a {LIBRARY} cell")
        if instance.cell not in cells:
            raise NetlistError(f"{where}: unknown cell {instance.cell}, not in {library}")
        pins = cells[instance.cell]
        if any("=" in pin for pin in pins):
            raise NetlistError(f"{where}: {instance.cell} has parameters in the kit")
        for pin in instance.pins:
            if pin not in pins:
                raise NetlistError(f"{where}: {instance.cell} in the kit has no pin {pin}")
            if pin in POWER:
                raise NetlistError(f"{where}: power pin {pin} is connected in the netlist")

        label = f"X{node_name(instance.name, None)}"
        if label.lower() in instances:
            raise NetlistError(f"{where}: instance name used twice")
        instances.add(label.lower())
        connected = []
        for pin in pins:
            if pin in POWER:
                connected.append(POWER[pin])
            elif pin not in instance.pins:
                raise NetlistError(f"{where}: pin {pin} of {instance.cell} is not connected")
            elif not instance.pins[pin]:
                # an explicit .PIN() gets a node of its own
                connected.append(claim(f"{label}_{pin}", f"{instance.name}.{pin}"))
            else:
                connected.append(node_of(instance.pins[pin][0]))
        lines.append(f"{label} {' '.join(connected)} {instance.cell}")
    lines.append(f".ends {subckt}")

    Path(spice).parent.mkdir(parents=True, exist_ok=True)
    Path(spice).write_text("\n".join(lines) + "\n")
    return len(module.instances)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell.netlist")
    parser.add_argument("verilog", help="yosys gate netlist (write_verilog -noattr)")
    parser.add_argument("spice", help="subcircuit to write")
    arguments = parser.parse_args(argv)
    try:
        count = convert(arguments.verilog, arguments.spice)
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.spice}: {SUBCKT}, {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
