"""Small logic cells from a netlist and a device order: a pfet row in an n-well on the logic
supply over an nfet row, gates on a common column grid, nets on met2 tracks reached by met1
bars, the whole inside a p+ guard ring."""

import re
from dataclasses import dataclass, field

from .magic import NM_GRID, Cell, ParameterError, Rect, nm
from .primitives import CONTACT, ENDCAP, VIA, GuardRing, HEAD_GAP, HEAD_POLY, LI_END
from .primitives import VIA_M1_END as VIA_END
from .tech import DEVICES, RULES

HALF_PITCH = 400        # strip to gate centres, so that two 260 nm bars keep met1 spacing
BAR = 260               # met1 pad, as wide as magic's via1 area
WIRE = 140              # met1 and met2 between pads, m1.1 and m2.1, for less coupling to the next column
TRACK_PITCH = 480       # met2 tracks; opposing bar ends at one column stay 140 nm apart
M1_SPACE = 140          # m1.2
M2_SPACE = 140          # m2.2
STRIP_INSET = 60        # licon.5c
SOURCE_DRAIN = round(RULES["poly.7"] * 1000)
POLY_DIFF = round(RULES["poly.4"] * 1000)
CHANNEL_MIN = 1210      # n diff to p diff: two heads of 330 nm and poly.2
CHANNEL_SHARED = 680    # the same, with one contact a column: poly licon to both diffs
NWELL_DIFF = 180        # difftap.8
NWELL_NDIFF = 340       # difftap.9
NWELL_PTAP = 130        # difftap.11
RAIL = 480              # supply rail, tap under met1
RAIL_TAP = 410          # tap strip under the rail: licon and 120 nm of tap each side
RAIL_CLEAR = 420        # row diff to a rail's tap
RING_CLEAR = 500        # cell contents to the guard ring
RING_WIDTH = 0.5
SEARCH_STEPS = 3000     # nets tried in the track search before a larger channel

DEVICE_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+(.*)$", re.I)


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: int              # nm
    l: int

    @property
    def polarity(self):
        return DEVICES[self.model]["polarity"]


def read_netlist(text, cell):
    """Ports and kit devices of one subcircuit of a rendered schematic."""
    ports, devices, inside = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        match = DEVICE_LINE.match(line.strip())
        if not match:
            raise ParameterError(f"{cell} line {number}: not a kit device line: {line.strip()}")
        name, drain, gate, source, body, model, rest = match.groups()
        if model not in DEVICES:
            raise ParameterError(f"{cell} line {number}: device {model} is not drawn")
        sizes = dict(re.findall(r"(\w+)=(\S+)", rest))
        if set(sizes) != {"w", "l"}:
            raise ParameterError(f"{cell} line {number}: a device needs w= and l= only")
        devices.append(Device(name[1:], model, drain, gate, source, body,
                              nm(float(sizes["w"]), f"{name} w"), nm(float(sizes["l"]), f"{name} l")))
    if ports is None:
        raise ParameterError(f"no subcircuit {cell} in the schematic")
    return ports, devices


@dataclass
class Pin:
    net: str
    column: int         # position on the column grid: even for strips, odd for gates
    side: str           # "p", "n" or "both" for a gate contact on a shared poly
    anchor: Rect        # the met1 it starts from


@dataclass
class Routed:
    """What a logic cell drew: its cell, and for each net the level and x span of its track."""

    cell: Cell
    tracks: dict = field(default_factory=dict)  # net: [(y, x1, x2)] of its m2 track pieces, nm
    ring: Rect = None       # outer edge of the guard ring
    inner: Rect = None
    well: Rect = None
    supply: Rect = None     # supply rail, met1
    ground: Rect = None     # bottom side of the ring, met1


def _orientations(device):
    if device is None:
        return [None]
    if device.drain == device.source:
        return [(device.drain, device.source)]
    return [(device.source, device.drain), (device.drain, device.source)]


def place(order):
    """Columns on the grid and the net of every strip, orientations chosen for the fewest breaks.

    order is a list of (pfet, nfet) Device pairs, either None. Returns {side: {column: entry}}
    with a Device and its (left, right) nets at odd columns and a net name at even ones."""
    options = [[(p, n) for p in _orientations(pair[0]) for n in _orientations(pair[1])] for pair in order]
    # fewest breaks by dynamic programming over the orientation of each column pair
    best = [{choice: (0, None) for choice in range(len(options[0]))}]
    for index in range(1, len(order)):
        row = {}
        for choice, (p, n) in enumerate(options[index]):
            candidates = []
            for before, (cost, _) in best[-1].items():
                bp, bn = options[index - 1][before]
                joined = all(a is None or b is None or a[1] == b[0] for a, b in ((bp, p), (bn, n)))
                candidates.append((cost + (0 if joined else 1), before))
            row[choice] = min(candidates)
        best.append(row)
    choice = min(best[-1], key=lambda key: (best[-1][key][0], key))
    chosen = []
    for index in range(len(order) - 1, -1, -1):
        chosen.append(choice)
        choice = best[index][choice][1]
    chosen.reverse()

    rows = {"p": {}, "n": {}}
    column = 1
    for index, pair in enumerate(order):
        nets = options[index][chosen[index]]
        if index:
            joined = all(
                a is None or b is None or a[1] == b[0]
                for a, b in zip(options[index - 1][chosen[index - 1]], nets))
            column += 2 if joined else 4
        for side, device, terminals in zip("pn", pair, nets):
            if device is None:
                continue
            rows[side][column - 1], rows[side][column + 1] = terminals
            rows[side][column] = (device, terminals)
    return rows


def label_tracks(cell, drawn, ports):
    """Port labels on met2 over the first track piece of each net, drawn full width there."""
    for net in ports:
        if net not in drawn.tracks:
            raise ParameterError(f"{cell.name}: the logic routes no track for port {net}")
        level, x1, x2 = drawn.tracks[net][0]
        # full width under the label, where the level above drops a via anywhere along it
        cell.paint("m2", Rect(x1, level - VIA // 2, x2, level + VIA // 2))
        cell.port(net, "m2", Rect(x1, level - VIA // 2, x2, level + VIA // 2))


def logic_manifest(name, generator, params, drawn, ground="VSS", rings=()):
    """The manifest of a drawn logic cell in its ptap ring, with the fet rows and rings beside it."""
    primitives = [{"name": "logic", "kind": "logic", "ring": "logic_ring", "bbox": drawn.inner.um()}]
    entries = [{"name": "logic_ring", "kind": "ptap", "net": ground, "outer": drawn.ring.um(),
                "inner": drawn.inner.um()}]
    for primitive, ring, kind, net, outer, inner in rings:
        primitives.append({"name": primitive, "kind": "fet_row", "ring": ring, "bbox": inner.um()})
        entries.append({"name": ring, "kind": kind, "net": net, "outer": outer.um(), "inner": inner.um()})
    return {"cell": name, "grid_um": 0.005, "generator": generator, "parameters": params,
            "primitives": primitives, "rings": entries}


def _listed(words):
    return f"{', '.join(words[:-1])} and {words[-1]}"


def _gap(a, b):
    """Vertical gap between two rectangles that share x, negative when they overlap."""
    return max(a.y1, b.y1) - min(a.y2, b.y2)


class LogicCell:
    """A logic cell drawn from its schematic and a device order, on supply and ground rails."""

    def __init__(self, name, schematic, order, supply="VDDD", ground="VSS", apart=()):
        """apart: pairs of nets that swing against each other; their tracks keep a free
        level between them where they overlap, because coupling between them counts twice."""
        self.name = name
        ports, devices = read_netlist(schematic, name)
        self.ports = ports
        self.supply, self.ground = supply, ground
        by_name = {device.name: device for device in devices}
        used = [name for pair in order for name in pair if name is not None]
        missing = [name for name in used if name not in by_name]
        if missing:
            raise ParameterError(f"order names devices not in {name}: {', '.join(missing)}")
        if len(set(used)) != len(used):
            raise ParameterError(f"order names a device twice in {name}")
        self.devices = [by_name[name] for name in used]
        self.apart = {frozenset(pair) for pair in apart}
        self.order = []
        for pair in order:
            p, n = (by_name.get(name) if name else None for name in pair)
            for device, side in ((p, "p"), (n, "n")):
                if device is not None and device.polarity != side:
                    raise ParameterError(f"{device.name} is not a {side}fet, so it cannot stand in the {side} row")
            if p is None and n is None:
                raise ParameterError("an empty column in the order")
            self.order.append((p, n))
        if {device.polarity for device in self.devices} != {"p", "n"}:
            raise ParameterError(f"order of {name}: a logic cell needs a pfet row and an nfet row")
        for device in self.devices:
            body = supply if device.polarity == "p" else ground
            if device.body != body:
                raise ParameterError(f"{device.name}: body on {device.body}, the row's well is {body}")
            if device.gate in (supply, ground):
                raise ParameterError(f"{device.name}: a gate tied to a rail is not drawn")
        self.rows = place(self.order)
        for side, rail in (("p", ground), ("n", supply)):
            for column, entry in self.rows[side].items():
                if entry == rail:
                    raise ParameterError(f"the {side} row has a strip on {rail}")
        # a diff reaching past a strip's centre beside a narrower device keeps poly.4 from its gate
        for side in "pn":
            for column, entry in self.rows[side].items():
                after = self.rows[side].get(column + 2)
                if not (column % 2 and isinstance(after, tuple)):
                    continue
                first, second = entry[0], after[0]
                for wide, narrow, reach, edge in (
                        (first, second, self.diff_reach(first)[1], self.gate_edges(second)[0]),
                        (second, first, self.diff_reach(second)[0], self.gate_edges(first)[1])):
                    space = 2 * HALF_PITCH - reach - edge
                    if wide.w > narrow.w and space < POLY_DIFF:
                        raise ParameterError(f"{wide.name} beside the narrower {narrow.name}: their gates are too "
                                             f"long for poly.7 past one and poly.4 to the other ({space} nm)")

    # geometry of the rows
    def x(self, column):
        return column * HALF_PITCH

    def width(self, side, column):
        entry = self.rows[side].get(column)
        return entry[0].w if isinstance(entry, tuple) else None

    def strip_height(self, side, column):
        heights = [self.width(side, column + step) for step in (-1, 1)]
        heights = [height for height in heights if height]
        return min(heights)

    @staticmethod
    def gate_edges(device):
        """Left and right gate edges from the gate's column centre, nm."""
        left = device.l // 2 // NM_GRID * NM_GRID
        return left, device.l - left

    def diff_reach(self, device):
        """Diff of a device from its gate's column centre, left and right: to the strips'
        centres, or further where the gate is so long that a narrower neighbour's strip would
        leave less than poly.7 past the gate (a 0.35 um pfet beside a narrower one)."""
        return tuple(max(HALF_PITCH, edge + SOURCE_DRAIN) for edge in self.gate_edges(device))

    def layout(self, channel_levels, above_levels, below_levels):
        self.wp = max(device.w for device in self.devices if device.polarity == "p")
        self.wn = max(device.w for device in self.devices if device.polarity == "n")
        columns = {column for side in "pn" for column in self.rows[side] if column % 2}
        pairs = [(self.rows["p"].get(column), self.rows["n"].get(column)) for column in columns]
        split = any(not (p and n and p[0].gate == n[0].gate) for p, n in pairs)
        channel = max(CHANNEL_MIN if split else CHANNEL_SHARED, (channel_levels + 1) * TRACK_PITCH)
        self.yn = 0                                  # n diff top
        self.yp = -(-channel // (2 * NM_GRID)) * 2 * NM_GRID   # p diff bottom
        self.p_top = self.yp + self.wp
        self.n_bottom = -self.wn
        rail = self.p_top + RAIL_CLEAR + above_levels * TRACK_PITCH
        self.supply_rail = Rect(0, rail, NM_GRID, rail + RAIL)
        self.ground_top = self.n_bottom - RAIL_CLEAR - below_levels * TRACK_PITCH
        low = self.ground_top + M1_SPACE + VIA // 2 + VIA_END
        high = self.supply_rail.y1 - M1_SPACE - VIA // 2 - VIA_END
        first = -(-low // TRACK_PITCH)
        self.levels = [level * TRACK_PITCH for level in range(first, high // TRACK_PITCH + 1)]

    def contacts(self):
        """pc rectangles: {(column, side): rect}, side 'both' for a shared gate."""
        found = {}
        n_pc = (self.yn + HEAD_GAP, self.yn + HEAD_GAP + CONTACT)
        p_pc = (self.yp - HEAD_GAP - CONTACT, self.yp - HEAD_GAP)
        columns = sorted({column for side in "pn" for column in self.rows[side] if column % 2})
        for column in columns:
            xc = self.x(column)
            p, n = (self.rows[side].get(column) for side in "pn")
            shared = p and n and p[0].gate == n[0].gate
            for side, device, (y1, y2) in (("p", p, p_pc), ("n", n, n_pc)):
                if device is None or (shared and side == "p"):
                    continue
                key = "both" if shared else side
                found[(column, key)] = Rect(xc - CONTACT // 2, y1, xc + CONTACT // 2, y2)
        return found

    def pins(self):
        pins = []
        for side in "pn":
            for column, entry in self.rows[side].items():
                if column % 2:
                    continue
                xc, height = self.x(column), self.strip_height(side, column)
                y1, y2 = (self.yp, self.yp + height) if side == "p" else (self.yn - height, self.yn)
                pins.append(Pin(entry, column, side, Rect(xc - CONTACT // 2 - 30, y1, xc + CONTACT // 2 + 30, y2)))
        for (column, side), pc in self.contacts().items():
            device = self.rows["p" if side == "both" else side][column][0]
            pins.append(Pin(device.gate, column, side, self.contact_pad(pc)))
        return pins

    @staticmethod
    def contact_pad(pc):
        xc = (pc.x1 + pc.x2) // 2
        return Rect(xc - BAR // 2, pc.y1 - 60, xc + BAR // 2, pc.y2 + 60)

    def bar(self, pin, level):
        xc = self.x(pin.column)
        return Rect(xc - BAR // 2, min(pin.anchor.y1, level - VIA // 2 - VIA_END),
                    xc + BAR // 2, max(pin.anchor.y2, level + VIA // 2 + VIA_END))

    def rail_bar(self, pin):
        xc = self.x(pin.column)
        if pin.net == self.supply:
            return Rect(xc - BAR // 2, pin.anchor.y1, xc + BAR // 2, self.supply_rail.y1)
        return Rect(xc - BAR // 2, self.ground_top, xc + BAR // 2, pin.anchor.y2)

    def route(self, ports, jogs=False):
        """Track pieces for every net with two pins or more, or that is a port.

        A net takes one track level, or two joined by one of its own bars where its pins
        cannot all reach one level past the other nets' strips and contacts. With jogs, the two
        levels may also be joined at a column where the net has no pin (a strip column, a gap
        or either edge of the cell), which is how two inputs whose gates change rows cross."""
        pins = self.pins()
        rails = (self.supply, self.ground)
        fixed = {}
        for pin in pins:
            shape = self.rail_bar(pin) if pin.net in rails else pin.anchor
            fixed.setdefault(pin.column, []).append((pin.net, shape))
        columns = range(min(fixed) - 1, max(fixed) + 2)
        for column in columns:
            fixed.setdefault(column, []).append((self.supply, Rect(0, self.supply_rail.y1, NM_GRID, self.supply_rail.y2)))
            fixed.setdefault(column, []).append((self.ground, Rect(0, self.ground_top - RAIL, NM_GRID, self.ground_top)))

        nets = {}
        for pin in pins:
            if pin.net not in rails:
                nets.setdefault(pin.net, []).append(pin)
        wanted = {net: found for net, found in nets.items()
                  if len({(pin.column, pin.side) for pin in found}) > 1 or net in ports}

        def clear(net, shape, column):
            return all(other == net or _gap(shape, rect) >= M1_SPACE for other, rect in fixed[column])

        def spanned(pin, low, high):
            bar = self.bar(pin, low)
            top = self.bar(pin, high)
            return Rect(bar.x1, min(bar.y1, top.y1), bar.x2, max(bar.y2, top.y2))

        def option(net, assigned, connector=None):
            """(cost, pieces, bars, vias) for pins assigned to levels."""
            bars, vias, spans = [], [], {}
            for pin, level in assigned:
                bars.append((pin.column, self.bar(pin, level)))
                vias.append((pin.column, level))
                spans.setdefault(level, []).append(self.x(pin.column))
            if connector is not None:
                column, bar, low, high = connector
                bars.append((column, bar))
                for level in (low, high):
                    vias.append((column, level))
                    spans.setdefault(level, []).append(self.x(column))
            pieces = [(level, min(xs) - VIA // 2 - VIA_END, max(xs) + VIA // 2 + VIA_END)
                      for level, xs in spans.items()]
            cost = sum(bar.height for _, bar in bars) + sum(x2 - x1 for _, x1, x2 in pieces)
            return cost, pieces, bars, vias

        def jogged(net, found, reach):
            """Two levels joined by a bar of the net's own at a column free of its pins, each
            pin on the nearer level that it reaches."""
            found_columns = {pin.column for pin in found}
            choices = []
            for index, low in enumerate(self.levels):
                for high in self.levels[index + 1:]:
                    assigned = []
                    for pin in found:
                        near = [level for level in (low, high) if pin in reach[level]]
                        if not near:
                            break
                        assigned.append((pin, min(near, key=lambda level: abs(level - pin.anchor.y1))))
                    if len(assigned) < len(found) or len({level for _, level in assigned}) < 2:
                        continue
                    span = range(min(found_columns) - 1, max(found_columns) + 2)
                    for column in sorted({*span, columns[0], columns[-1]} - found_columns):
                        xc = self.x(column)
                        bar = Rect(xc - BAR // 2, low - VIA // 2 - VIA_END, xc + BAR // 2, high + VIA // 2 + VIA_END)
                        if clear(net, bar, column):
                            choices.append(option(net, assigned, (column, bar, low, high)))
            return choices

        options = {}
        for net, found in wanted.items():
            reach = {level: [pin for pin in found if clear(net, self.bar(pin, level), pin.column)]
                     for level in self.levels}
            choices = []
            for level in self.levels:
                if len(reach[level]) == len(found):
                    choices.append(option(net, [(pin, level) for pin in found]))
            for index, low in enumerate(self.levels):
                for high in self.levels[index + 1:]:
                    if len(reach[low]) == len(found) or len(reach[high]) == len(found):
                        continue
                    if any(pin not in reach[low] and pin not in reach[high] for pin in found):
                        continue
                    joins = [pin for pin in found if clear(net, spanned(pin, low, high), pin.column)]
                    if not joins:
                        continue
                    connector = min(joins, key=lambda pin: spanned(pin, low, high).height)
                    assigned = []
                    for pin in found:
                        if pin is connector:
                            continue
                        near = [level for level in (low, high) if pin in reach[level]]
                        assigned.append((pin, min(near, key=lambda level: abs(level - pin.anchor.y1))))
                    choices.append(option(net, assigned, (connector.column, spanned(connector, low, high), low, high)))
            if jogs:
                choices += jogged(net, found, reach)
            if not choices:
                self.failure = f"no track level reaches every pin of {net}"
                return None
            choices.sort(key=lambda choice: choice[0])
            options[net] = choices

        # conflicts, judged once a pair of options
        known = {}

        def conflict(net, first, other_net, second):
            key = (id(first), id(second))
            if key not in known:
                known[key] = overlap(net, first, other_net, second)
            return known[key]

        def overlap(net, first, other_net, second):
            _, pieces, bars, _ = first
            _, other_pieces, other_bars, _ = second
            reach = TRACK_PITCH if frozenset((net, other_net)) in self.apart else 0
            for level, x1, x2 in pieces:
                for other_level, a1, a2 in other_pieces:
                    if abs(level - other_level) <= reach and x1 < a2 + M2_SPACE and a1 < x2 + M2_SPACE:
                        return True
            for column, bar in bars:
                for other_column, other in other_bars:
                    if column == other_column and _gap(bar, other) < M1_SPACE:
                        return True
            return False

        order = sorted(wanted, key=lambda net: (len(options[net]), net))
        chosen = {}
        steps = [0]

        def search(index):
            if index == len(order):
                return True
            steps[0] += 1
            if steps[0] > SEARCH_STEPS:
                return False
            net = order[index]
            for choice in options[net]:
                if not any(conflict(net, choice, other, taken) for other, taken in chosen.items()):
                    chosen[net] = choice
                    if search(index + 1):
                        return True
                    del chosen[net]
            return False

        if not search(0):
            self.failure = f"no tracks for every net within {SEARCH_STEPS} steps" if steps[0] > SEARCH_STEPS \
                else "no tracks for every net"
            return None
        return chosen

    def fit(self, max_levels=12):
        """The smallest layout that routes, as (channel, above, below) track levels, and its routing.

        At each size the nets are routed first without jogs, where a net changes level at a
        column free of its pins, and then with them."""
        ports = set(self.ports)
        for total in range(max_levels + 1):
            for channel in range(total, -1, -1):
                for above in range(total - channel, -1, -1):
                    below = total - channel - above
                    self.layout(channel, above, below)
                    routed = self.route(ports) or self.route(ports, jogs=True)
                    if routed:
                        return (channel, above, below), routed
        reason = "; ".join([self.failure, *self.crossings()])
        raise ParameterError(f"{self.name}: no routing with {max_levels} track levels ({reason})")

    def crossings(self):
        """Gate nets that change rows against each other, with the order columns where they do.

        A gate over another's lies above it in that column, so where such columns form a ring
        some net of the ring must change level at a column free of its pins."""
        above = {}
        for column, (p, n) in enumerate(self.order, 1):
            if p and n and p.gate != n.gate:
                above.setdefault(p.gate, {}).setdefault(n.gate, []).append(column)

        def below(net):
            seen, todo = set(), [net]
            while todo:
                for lower in above.get(todo.pop(), {}):
                    if lower not in seen:
                        seen.add(lower)
                        todo.append(lower)
            return seen

        under = {net: below(net) for net in above}
        found, done = [], set()
        for net in above:
            if net in done or net not in under[net]:
                continue
            ring = {net} | {other for other in under[net] if net in under.get(other, ())}
            done |= ring
            columns = sorted(column for upper in ring for lower, where in above[upper].items()
                             if lower in ring for column in where)
            pairs = [self.order[column - 1] for column in columns]
            nets = list(dict.fromkeys(device.gate for pair in pairs for device in pair))
            places = [f"{column} ({p.name}, {n.name})" for column, (p, n) in zip(columns, pairs)]
            found.append(f"{_listed(nets)} cross between order columns {_listed(places)}")
        return found

    def draw(self, cell=None, x0=0, y0=0, max_levels=12):
        """Draw into cell at (x0, y0); the smallest channel that routes is taken."""
        _, routed = self.fit(max_levels)
        return self._draw(cell or Cell(self.name), routed, x0, y0)

    def _draw(self, cell, routed, x0, y0):

        def shift(rect):
            return Rect(rect.x1 + x0, rect.y1 + y0, rect.x2 + x0, rect.y2 + y0)

        def paint(layer, rect):
            cell.paint(layer, shift(rect))

        columns = [column for side in "pn" for column in self.rows[side]]
        left, right = self.x(min(columns)), self.x(max(columns))

        # diffusion and gates
        for side in "pn":
            diff, contact = ("pdiff", "pdc") if side == "p" else ("ndiff", "ndc")
            for column, entry in self.rows[side].items():
                xc = self.x(column)
                if column % 2:
                    device = entry[0]
                    y1, y2 = (self.yp, self.yp + device.w) if side == "p" else (self.yn - device.w, self.yn)
                    before, after = self.diff_reach(device)
                    paint(diff, Rect(xc - before, y1, xc + after, y2))
                    continue
                height = self.strip_height(side, column)
                y1, y2 = (self.yp, self.yp + height) if side == "p" else (self.yn - height, self.yn)
                half = CONTACT // 2
                # row ends and breaks: the diff stops just past the contacts
                for step in (-1, 1):
                    if not isinstance(self.rows[side].get(column + step), tuple):
                        edge = xc + step * (half + STRIP_INSET)
                        paint(diff, Rect(min(xc, edge), y1, max(xc, edge), y2))
        for side in "pn":
            for column, entry in self.rows[side].items():
                if column % 2 == 0:
                    continue
                device = entry[0]
                xc = self.x(column)
                gl = xc - self.gate_edges(device)[0]
                y1, y2 = (self.yp, self.yp + device.w) if side == "p" else (self.yn - device.w, self.yn)
                fet = DEVICES[device.model]["magic"]
                paint(fet, Rect(gl, y1, gl + device.l, y2))
                if side == "p":
                    paint("poly", Rect(gl, y2, gl + device.l, y2 + ENDCAP))
                else:
                    paint("poly", Rect(gl, y1 - ENDCAP, gl + device.l, y1))
        contacts = self.contacts()
        for (column, side), pc in contacts.items():
            xc = self.x(column)
            sides = "pn" if side == "both" else side
            for row in sides:
                device = self.rows[row][column][0]
                gl = xc - self.gate_edges(device)[0]
                if row == "p":
                    paint("poly", Rect(gl, pc.y1 - HEAD_POLY, gl + device.l, self.yp))
                else:
                    paint("poly", Rect(gl, self.yn, gl + device.l, pc.y2 + HEAD_POLY))
            head = max(CONTACT + 2 * HEAD_POLY, max(self.rows[row][column][0].l for row in sides))
            paint("poly", Rect(xc - head // 2, pc.y1 - HEAD_POLY, xc + head // 2, pc.y2 + HEAD_POLY))
            paint("pc", pc)
            paint("li", Rect(pc.x1, pc.y1 - LI_END, pc.x2, pc.y2 + LI_END))
            paint("mcon", pc)
            paint("m1", self.contact_pad(pc))

        # contacted strips
        for side in "pn":
            diff, contact = ("pdiff", "pdc") if side == "p" else ("ndiff", "ndc")
            for column, net in self.rows[side].items():
                if column % 2:
                    continue
                xc, height = self.x(column), self.strip_height(side, column)
                y1, y2 = (self.yp, self.yp + height) if side == "p" else (self.yn - height, self.yn)
                cut = Rect(xc - CONTACT // 2, y1 + STRIP_INSET, xc + CONTACT // 2, y2 - STRIP_INSET)
                paint("li", Rect(cut.x1, cut.y1 - LI_END, cut.x2, cut.y2 + LI_END))
                paint(contact, cut)
                paint("mcon", cut)
                paint("m1", Rect(cut.x1 - 30, y1, cut.x2 + 30, y2))

        # rails and their bars
        ring_left = left - HALF_PITCH - RING_CLEAR
        ring_right = right + HALF_PITCH + RING_CLEAR
        supply = Rect(ring_left + RING_CLEAR // 2, self.supply_rail.y1, ring_right - RING_CLEAR // 2, self.supply_rail.y2)
        tap = supply.grown(-(RAIL - RAIL_TAP) // 2)
        paint("nsd", tap)
        cut = tap.grown(-200, -(RAIL_TAP - CONTACT) // 2)
        paint("li", cut.grown(LI_END, 0))
        paint("nsc", cut)
        paint("mcon", cut)
        paint("m1", supply)
        for pin in self.pins():
            if pin.net in (self.supply, self.ground):
                bar = self.rail_bar(pin)
                xc = (bar.x1 + bar.x2) // 2
                paint("m1", Rect(xc - WIRE // 2, bar.y1, xc + WIRE // 2, bar.y2))

        # tracks and their bars
        # a bar is thin between its pads, and full width where two pads come closer than m1.2
        wide = {}
        for pin in self.pins():
            wide.setdefault(pin.column, []).append((pin.anchor.y1, pin.anchor.y2))
        for _, (_, _, _, vias) in routed.items():
            for column, level in vias:
                wide.setdefault(column, []).append((level - VIA // 2 - VIA_END, level + VIA // 2 + VIA_END))
        for net, (_, pieces, bars, vias) in routed.items():
            for level, x1, x2 in pieces:
                paint("m2", Rect(x1, level - WIRE // 2, x2, level + WIRE // 2))
                pads = sorted(self.x(column) for column, at in vias if at == level and x1 <= self.x(column) <= x2)
                for left_pad, right_pad in zip(pads, pads[1:]):
                    low, high = left_pad + VIA // 2 + VIA_END, right_pad - VIA // 2 - VIA_END
                    if 0 < high - low < M2_SPACE:
                        paint("m2", Rect(low, level - VIA // 2, high, level + VIA // 2))
            for column, bar in bars:
                xc = (bar.x1 + bar.x2) // 2
                paint("m1", Rect(xc - WIRE // 2, bar.y1, xc + WIRE // 2, bar.y2))
                spans = sorted((y1, y2) for y1, y2 in wide.get(column, []) if y1 < bar.y2 and y2 > bar.y1)
                for (_, low), (high, _) in zip(spans, spans[1:]):
                    if 0 < high - low < M1_SPACE:
                        paint("m1", Rect(xc - BAR // 2, low, xc + BAR // 2, high))
            for column, level in vias:
                xc = self.x(column)
                paint("m1", Rect(xc - BAR // 2, level - VIA // 2 - VIA_END, xc + BAR // 2, level + VIA // 2 + VIA_END))
                paint("m2", Rect(xc - VIA // 2 - VIA_END, level - VIA // 2, xc + VIA // 2 + VIA_END, level + VIA // 2))
                paint("via1", Rect(xc - VIA // 2, level - VIA // 2, xc + VIA // 2, level + VIA // 2))

        # well over the p row and the supply tap
        well = Rect(left - HALF_PITCH - NWELL_DIFF, self.yp - NWELL_DIFF, right + HALF_PITCH + NWELL_DIFF,
                    supply.y2 + NWELL_DIFF)
        well = Rect(min(well.x1, tap.x1 - NWELL_DIFF), well.y1, max(well.x2, tap.x2 + NWELL_DIFF), well.y2)
        if well.y1 - self.yn < NWELL_NDIFF:
            raise ParameterError(f"{self.name}: the n-well comes within {well.y1 - self.yn} nm of the n diff")
        paint("nwell", well)

        # guard ring on ground; its bottom side is the ground rail
        inner = Rect(min(ring_left, well.x1 - NWELL_PTAP), self.ground_top,
                     max(ring_right, well.x2 + NWELL_PTAP), well.y2 + NWELL_PTAP)
        outer = GuardRing("ptap", RING_WIDTH).draw(cell, shift(inner))
        tracks = {net: [(level + y0, x1 + x0, x2 + x0) for level, x1, x2 in pieces]
                  for net, (_, pieces, _, _) in routed.items()}
        return Routed(cell, tracks, outer, shift(inner), shift(well), shift(supply),
                      Rect(outer.x1, outer.y1, outer.x2, shift(inner).y1))
