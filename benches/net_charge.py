"""Capacitance and charge of named nets of a cell extracted by Magic: the wiring from its C
lines, the gate capacitance of the devices whose gate is on a net and the junctions of the
device terminals on it, each from the kit's ngspice model cards."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from siacell.spice import kit_root

EPSILON0 = 8.8541878128e-12     # F/m
SCALE = 1e-6                    # the kit's .option scale, for W, L, PD and PS; its square for AD and AS
# binning tolerance, m, so that a drawn 0.42 um meets a bin edge of 4.2e-7 after scaling
BIN_EDGE = 1e-15
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnum]?)")
# the card's value with the mismatch term off (MC_MM_SWITCH=0)
MISMATCH = re.compile(r"\{\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*\+\s*MC_MM_SWITCH\s*\*.*\}")
REQUIRED = ("toxe", "epsrox", "dlc", "dwc", "xl", "xw", "cgso", "cgdo", "cjs", "cjsws", "cjswgs", "permod",
            "lmin", "lmax", "wmin", "wmax")


class NetChargeError(ValueError):
    pass


def value(word, what):
    match = VALUE.fullmatch(word)
    if not match:
        raise NetChargeError(f"{what}: {word!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def net_of(node):
    """The net of an extracted node: gp__a_1535_n84t4 and gp are both gp."""
    return node.split("__", 1)[0].lower()


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict


@dataclass
class Netlist:
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)     # (net, net, F)
    nets: set = field(default_factory=set)


def logical_lines(text):
    """(line number, text) with + continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_netlist(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetChargeError(f"cannot read {path}: {error.strerror}") from None
    netlist = Netlist()
    inside = ended = False
    for number, line in logical_lines(text):
        words = line.split()
        where = f"{path.name} line {number}"
        if not inside:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                inside = True
                netlist.nets.update(net_of(port) for port in words[2:])
            continue
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if words[0].lower() == ".ends":
            ended = True
            break
        if kind in "RC":
            if len(words) != 4:
                raise NetChargeError(f"{where}: expected NAME NODE NODE VALUE, got {line.strip()!r}")
            first, second = net_of(words[1]), net_of(words[2])
            netlist.nets.update((first, second))
            if kind == "C":
                netlist.capacitors.append((first, second, value(words[3], where)))
            else:
                value(words[3], where)
        elif kind == "X":
            nodes = words[1:5]
            params = {}
            for word in words[6:]:
                key, equals, text = word.partition("=")
                if not equals:
                    raise NetChargeError(f"{where}: {word!r} is not KEY=VALUE")
                params[key.lower()] = value(text, f"{where} {key}")
            if len(nodes) != 4 or len(words) < 6 or "w" not in params or "l" not in params:
                raise NetChargeError(f"{where}: expected X D G S B MODEL w=.. l=.., got {line.strip()!r}")
            if params.get("nf", 1) != 1 or params.get("m", 1) != 1 or params.get("mult", 1) != 1:
                raise NetChargeError(f"{where}: nf, m and mult other than 1 are not read")
            nets = [net_of(node) for node in nodes]
            netlist.nets.update(nets)
            netlist.devices.append(Device(words[0], *nets, words[5], params))
        else:
            raise NetChargeError(f"{where}: not a device, R or C line: {line.strip()!r}")
    if not inside:
        raise NetChargeError(f"{path} has no subcircuit {cell}")
    if not ended:
        raise NetChargeError(f"{path}: subcircuit {cell} has no .ends")
    return netlist


def card_value(text, name, card):
    text = text.strip()
    match = MISMATCH.fullmatch(text)
    if match:
        return float(match.group(1))
    try:
        return float(text)
    except ValueError:
        raise NetChargeError(f"{card}: cannot read {name} = {text}") from None


def parameters(text):
    """key = value pairs of the + lines of a model card; a braced value may hold spaces."""
    found = {}
    for key, braced, plain in re.findall(r"(\w+)\s*=\s*(?:(\{[^}]*\})|(\S+))", text):
        found[key.lower()] = braced or plain
    return found


class Models:
    """The model cards of the devices of a kit corner, as ngspice includes them."""

    def __init__(self, corner, root=None):
        self.folder = Path(root or kit_root()) / "libs.tech" / "ngspice"
        self.corner = self.folder / "corners" / f"{corner}.spice"
        if not self.corner.is_file():
            raise NetChargeError(f"no corner file {self.corner}")
        self.cards = {}

    def files(self, model):
        """The files that the corner includes, directly or further down, whose names begin with the model's."""
        found, queue, seen = [], [self.corner], set()
        while queue:
            path = queue.pop(0).resolve()
            if path in seen:
                continue
            seen.add(path)
            if path != self.corner.resolve():
                found.append(path)
            for include in re.findall(r'^\.include\s+"?([^"\s]+)"?', path.read_text(), re.M | re.I):
                child = path.parent / include
                if Path(include).name.startswith(f"{model}__") and child.is_file():
                    queue.append(child)
                elif Path(include).name.startswith(f"{model}__"):
                    raise NetChargeError(f"{path} includes {include}, which is missing")
        return found

    def bins(self, model):
        if model not in self.cards:
            bins = []
            for path in self.files(model):
                text = path.read_text()
                pattern = rf"^\.model\s+{re.escape(model)}__model\.(\d+)\s+\w+\s*\n((?:[+*].*\n?)*)"
                for index, body in re.findall(pattern, text, re.M | re.I):
                    lines = [line[1:] for line in body.splitlines() if line.startswith("+")]
                    bins.append((f"{path.name} {model}__model.{index}", parameters(" ".join(lines))))
            if not bins:
                raise NetChargeError(f"no model cards of {model} under {self.corner}")
            self.cards[model] = bins
        return self.cards[model]

    def card(self, model, width, length):
        """The bin that ngspice picks: lmin <= L < lmax and wmin <= W < wmax, in metres."""
        for name, params in self.bins(model):
            missing = [key for key in REQUIRED if key not in params]
            if missing:
                raise NetChargeError(f"{name} lacks {', '.join(missing)}")
            low, high = card_value(params["lmin"], "lmin", name), card_value(params["lmax"], "lmax", name)
            narrow, wide = card_value(params["wmin"], "wmin", name), card_value(params["wmax"], "wmax", name)
            if low - BIN_EDGE <= length < high - BIN_EDGE and narrow - BIN_EDGE <= width < wide - BIN_EDGE:
                return name, {key: card_value(params[key], key, name) for key in REQUIRED}
        raise NetChargeError(f"no bin of {model} holds W={width * 1e6:g} L={length * 1e6:g} um")


def gate(card, width, length):
    """Cox W L of the channel and the overlap at both ends, F."""
    channel_w = width + card["xw"] * SCALE - 2 * card["dwc"]
    channel_l = length + card["xl"] * SCALE - 2 * card["dlc"]
    oxide = card["epsrox"] * EPSILON0 / card["toxe"]
    return oxide * channel_w * channel_l + (card["cgso"] + card["cgdo"]) * channel_w


def junction(card, width, area, perimeter):
    """Zero-bias junction of one source or drain, F: the bottom, the sidewall and the sidewall
    under the gate edge, which the perimeter holds when permod is 1."""
    edge = width - 2 * card["dwc"]
    sidewall = max(perimeter - edge, 0.0) if card["permod"] == 1 else perimeter
    return card["cjs"] * area + card["cjsws"] * sidewall + card["cjswgs"] * edge


@dataclass
class Row:
    net: str
    wiring: float = 0.0     # F
    gates: float = 0.0
    junctions: float = 0.0

    @property
    def total(self):
        return self.wiring + self.gates + self.junctions


def tabulate(netlist, nets, models):
    rows = {}
    for net in nets:
        if net.lower() not in netlist.nets:
            raise NetChargeError(f"net {net} is not in the netlist")
        rows[net.lower()] = Row(net)
    used = {}
    for first, second, farads in netlist.capacitors:
        if first == second:
            continue
        for net in (first, second):
            if net in rows:
                rows[net].wiring += farads
    for device in netlist.devices:
        if not {device.gate, device.drain, device.source} & rows.keys():
            continue
        width, length = device.params["w"] * SCALE, device.params["l"] * SCALE
        name, card = models.card(device.model, width, length)
        used[name] = used.get(name, 0) + 1
        if device.gate in rows:
            rows[device.gate].gates += gate(card, width, length)
        for net, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            if net in rows:
                rows[net].junctions += junction(card, width, device.params.get(area, 0.0) * SCALE ** 2,
                                                device.params.get(perimeter, 0.0) * SCALE)
    return list(rows.values()), used


def report(rows, vdd):
    header = ("net", "wiring fF", "gates fF", "junctions fF", "total fF", f"charge fC at {vdd:g} V")
    lines = [[row.net] + [f"{value * 1e15:.2f}" for value in (row.wiring, row.gates, row.junctions, row.total)]
             + [f"{row.total * vdd * 1e15:.2f}"] for row in rows]
    sums = [sum(getattr(row, name) for row in rows) for name in ("wiring", "gates", "junctions", "total")]
    lines.append(["sum"] + [f"{value * 1e15:.2f}" for value in sums] + [f"{sums[-1] * vdd * 1e15:.2f}"])
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def join(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, join(header), rule, *map(join, lines), rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.net_charge", description=__doc__)
    parser.add_argument("netlist", help="a subcircuit extracted by Magic")
    parser.add_argument("cell")
    parser.add_argument("--vdd", type=float, required=True, help="V")
    parser.add_argument("--nets", required=True, help="names with commas between them")
    parser.add_argument("--corner", default="tt", help="a corner file of the kit's ngspice models")
    args = parser.parse_args(argv)
    try:
        netlist = read_netlist(args.netlist, args.cell)
        rows, used = tabulate(netlist, [net for net in args.nets.split(",") if net], Models(args.corner))
    except NetChargeError as error:
        print(f"net_charge: {error}", file=sys.stderr)
        return 2
    print(report(rows, args.vdd))
    print("bins: " + ", ".join(f"{name} ({count})" for name, count in sorted(used.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
