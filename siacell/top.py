"""Top level of dac9: the array and its bias at the bottom, the row of unit cells with the
clock tree in its middle above them, and the pointer macro above the row.

Layers: met1 for the supplies and rings, met2 for vertical lines below the row and for
horizontal tracks above it, met3 for horizontal tracks below the row and for vertical lines
above it, met4 over the macro.
"""

import json
from dataclasses import dataclass
from pathlib import Path

from . import dac9, dac9_cells
from .array import CommonCentroidArray
from .bias import draw as draw_bias
from .dac9_cells import M3, VIA2, via2
from .magic import NM_GRID, Cell, ParameterError, Rect, build
from .primitives import STRAP, via1

SLOT_GAP = 270          # ring to ring between row slots, difftap.3; nwells stay 1.53 um apart
SIDE_GAP = 2000         # bias ring to array ring, nwell.2a with margin
ROW_LEFT = 2000         # block edge to the row, room for the VSS line beside it
D_PITCH = 700           # met3 tracks of the drains
TRACK_PITCH = 1000      # met2 tracks above the row, spread for less coupling between enables
M2_LINE = 320
M3_LINE = 330
M4_LINE = 400
M3_CLEAR = 300          # met3.2
M3_PITCH = 750          # centre to centre of two met3 lines, met3.2 with margin
M2_CLEAR = 140          # met2.2
STUB = 800              # macro pin to its via, outside the die
TOP_MARGIN = 2800       # macro's north edge to the block's
VIA3 = 320              # magic's via3 area
VDDA_LINE = 1000
ROW_DRAIN_CLEAR = 700
ARRAY_CLEAR = 700
SITE = 460              # the standard cells' site width
SHIFT_TRIES = 40


class ClearanceError(ParameterError):
    """Two wires of one layer too close; another macro place may clear them."""


@dataclass
class Line:
    """A vertical wire, for the clearance check of its layer."""
    net: str
    layer: str
    x: int
    y1: int
    y2: int
    width: int


def _m(value_um):
    return round(value_um * 1000 / NM_GRID) * NM_GRID


def via3(cell, xc, yc):
    half = VIA3 // 2
    cell.paint("m3", Rect(xc - half - 60, yc - 350, xc + half + 60, yc + 350))
    cell.paint("via3", Rect(xc - half, yc - half, xc + half, yc + half))
    cell.paint("m4", Rect(xc - M4_LINE // 2, yc - M4_LINE // 2, xc + M4_LINE // 2, yc + M4_LINE // 2))


def _label(cell, name):
    for label in cell.labels:
        if label.text == name:
            return label.rect
    raise ParameterError(f"{cell.name} has no port {name}")


def _centre(rect):
    return ((rect.x1 + rect.x2) // 2 // NM_GRID * NM_GRID, (rect.y1 + rect.y2) // 2 // NM_GRID * NM_GRID)


def _ring(manifest, name):
    """Outer and inner box of a ring that a generator's manifest lists, in nm."""
    for ring in manifest["rings"]:
        if ring["name"] == name:
            return (Rect(*(_m(value) for value in ring["outer"])), Rect(*(_m(value) for value in ring["inner"])))
    raise ParameterError(f"{manifest['cell']} has no ring {name}")


class Placed:
    """A subcell's points and ports, moved to where the top level places it."""

    def __init__(self, cell, x, y, mirror=False):
        self.cell, self.x, self.y, self.mirror = cell, x, y, mirror

    def point(self, x, y):
        return (self.x - x if self.mirror else self.x + x, self.y + y)

    def rect(self, rect):
        x1, y1 = self.point(rect.x1, rect.y1)
        x2, y2 = self.point(rect.x2, rect.y2)
        return Rect(x1, y1, x2, y2)

    def port(self, name):
        return self.rect(_label(self.cell, name))


def load_macro(path):
    """The pointer macro's outline and pins from its manifest, in nm."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no macro manifest {path}; make build/dac9_logic/dac9_logic.gds first")
    try:
        data = json.loads(path.read_text())
        x1, y1, x2, y2 = (_m(value) for value in data["bbox"])
        pins = {}
        for name, shapes in data["pins"].items():
            pins[name] = [(shape["layer"], Rect(*(_m(value) for value in shape["rect"]))) for shape in shapes]
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{path}: unreadable macro manifest ({error})") from None
    if (x1, y1) != (0, 0):
        raise ParameterError(f"{path}: the macro's origin is not its lower-left corner")
    needed = ["CLK", "RST_N", "C0", "C1", "C2", "C3", "VDDD", "VSS"] + [f"EN{k}" for k in range(8)]
    missing = [name for name in needed if not pins.get(name)]
    if missing:
        raise ParameterError(f"{path}: no pin {', '.join(missing)}")
    return x2, y2, pins


def _edge_pin(pins, name, edge, height):
    """The met2 shape of a pin on the die's south or north edge."""
    for layer, rect in pins[name]:
        if layer == "met2" and (rect.y1 == 0 if edge == "south" else rect.y2 == height):
            return rect
    raise ParameterError(f"macro pin {name} has no met2 shape on the {edge} edge")


class Top:
    def __init__(self, macro_manifest, units=8, macro_shift=0):
        self.units = units
        self.cell = Cell(dac9.TOP["name"])
        self.lines = []
        self.parts = {}
        self.macro_w, self.macro_h, self.macro_pins = load_macro(macro_manifest)
        self.macro_shift = macro_shift

    # clearance between vertical lines of one layer, named by net
    def line(self, net, layer, x, y1, y2, width, paint=True):
        if y1 > y2:
            y1, y2 = y2, y1
        self.lines.append(Line(net, layer, x, y1, y2, width))
        if paint:
            self.cell.paint(layer, Rect(x - width // 2, y1, x + width // 2, y2))

    def check_lines(self):
        clear = {"m2": M2_CLEAR + 100, "m3": M3_CLEAR + 60, "m4": M3_CLEAR}
        for i, a in enumerate(self.lines):
            for b in self.lines[i + 1:]:
                if a.layer != b.layer or a.net == b.net:
                    continue
                gap = abs(a.x - b.x) - (a.width + b.width) // 2
                if gap < clear[a.layer] and a.y1 < b.y2 + clear[a.layer] and b.y1 < a.y2 + clear[a.layer]:
                    raise ClearanceError(f"{a.layer} lines of {a.net} and {b.net} at x = {a.x / 1000} and "
                                         f"{b.x / 1000} um come {gap} nm apart")

    def draw(self, parts):
        self.parts = parts
        self.bias_placed(parts["bias"])
        self.array_placed(parts["array"], parts["array_gen"])
        self.row_placed(parts["unit"], parts["clock"])
        self.drains(parts["array_gen"])
        self.supplies()
        self.channel()
        self.inputs()
        self.check_lines()
        self.ports()
        return self.cell

    def bias_placed(self, bias):
        box = bias.bbox()
        x = box.x2          # mirrored, so that VBP faces the array
        y = 200 - box.y1
        self.cell.place(bias.name, x, y, mirror=True)
        self.bias = Placed(bias, x, y, mirror=True)
        self.bias_box = self.bias.rect(box)

    def array_placed(self, array, gen):
        box = array.bbox()
        x = self.bias_box.x2 + SIDE_GAP - box.x1
        y = self.bias_box.y1 - box.y1
        self.cell.place(array.name, x, y)
        self.array = Placed(array, x, y)
        self.array_box = self.array.rect(box)
        self.array_gen = gen

    def row_placed(self, unit, clock):
        half = self.units // 2
        cell_ring = _ring(self.parts["unit_manifest"], "logic_ring")[0]
        clock_ring = _ring(self.parts["clock_manifest"], "logic_ring")[0]
        self.ring_top = cell_ring.y2
        slots = [("cell", k) for k in range(half)] + [("clock", None)] + [("cell", k) for k in range(half, self.units)]
        # the row sits so that its lowest drain track clears the array's drain lines
        top_line = self.array_box.y2
        self.row_y = top_line + ARRAY_CLEAR + self.units * D_PITCH + ROW_DRAIN_CLEAR - unit_port_low(unit)
        left = ROW_LEFT
        self.cells = {}
        self.slot_edges = []
        for kind, k in slots:
            ring = cell_ring if kind == "cell" else clock_ring
            width = ring.width
            mirror = kind == "cell" and k >= half
            x = left + ring.x2 if mirror else left - ring.x1
            name = unit.name if kind == "cell" else clock.name
            self.cell.place(name, x, self.row_y, mirror=mirror)
            placed = Placed(unit if kind == "cell" else clock, x, self.row_y, mirror)
            if kind == "cell":
                self.cells[k] = placed
                # the cell's own met3 gate lines, for the clearance check
                for layer, rect in unit.shapes:
                    if layer == "m3" and rect.height > rect.width:
                        moved = placed.rect(rect)
                        self.line(f"cell{k}", "m3", (moved.x1 + moved.x2) // 2, moved.y1, moved.y2, moved.width,
                                  paint=False)
            else:
                self.clock = placed
            self.slot_edges.append((left, left + width, ring.y2))
            left += width + SLOT_GAP
        self.row_x1 = ROW_LEFT
        self.row_x2 = left - SLOT_GAP
        y = self.row_y
        # tap, li1 and met1 across the gaps between rings, for one VSS and one p+ implant
        for (_, right, top_a), (next_left, _, top_b) in zip(self.slot_edges, self.slot_edges[1:]):
            bridge = Rect(right, y + cell_ring.y1, next_left, y + min(top_a, top_b))
            self.cell.paint("psd", bridge)
            self.cell.paint("li", bridge)
            self.cell.paint("m1", bridge)

    def drains(self, gen):
        """Each cell's D down to a met3 track, along it to the nearer of its unit's two lines."""
        lines = {}
        for column in range(1, gen.columns - 1):
            for unit in gen.column_lines(column):
                lines.setdefault(unit, []).append(gen.line_x(column, unit))
        # a unit's drain bar lies on its port label, a strap wide
        bar_low = {unit: self.array.port(f"D{unit}").y2 for unit in lines}
        first = self.row_y + unit_port_low(self.cells[0].cell) - ROW_DRAIN_CLEAR
        for k in range(self.units):
            drain = self.cells[k].port("D")
            xd = _centre(drain)[0]
            xa = min((self.array.point(x, 0)[0] for x in lines[k]), key=lambda x: abs(x - xd))
            yt = first - k * D_PITCH
            self.line(f"D{k}", "m2", xd, yt - VIA2 // 2, drain.y2, M2_LINE)
            via2(self.cell, xd, yt)
            self.line(f"D{k}", "m2", xa, bar_low[k], yt + VIA2 // 2, STRAP)
            via2(self.cell, xa, yt)
            self.cell.paint("m3", Rect(min(xa, xd) - M3 // 2, yt - M3 // 2, max(xa, xd) + M3 // 2, yt + M3 // 2))

    def supplies(self):
        y = self.row_y
        cell = self.cell
        # VDDA along the switch rings, down to the array's ring at both ends
        vdda = self.cells[0].port("VDDA")
        self.vdda_bus = Rect(self.row_x1, vdda.y1, self.row_x2, vdda.y2)
        cell.paint("m1", self.vdda_bus)
        outer, inner = _ring(self.array_gen.manifest, "ring")
        ring = self.array.rect(Rect(outer.x1, inner.y2, outer.x2, outer.y2))
        for x in (ring.x1, ring.x2 - VDDA_LINE):
            cell.paint("m1", Rect(x, ring.y1, x + VDDA_LINE, vdda.y2))
        # VDDA of the bias to the array's ring
        top = self.bias.port("VDDA")
        self.vdda_strap = Rect(top.x1, top.y1, ring.x1 + 500, top.y2)
        cell.paint("m1", self.vdda_strap)
        # VBP of the bias to the array's gate line
        vbp = self.array.port("VBP")
        gate_x = (vbp.x1 + vbp.x2) // 2
        source = self.bias.port("VBP")
        ys = _centre(source)[1]
        cell.paint("m2", Rect(source.x1, ys - STRAP // 2, gate_x + STRAP // 2, ys + STRAP // 2))
        # VDDD on met2 over the cells' rails, one via each rail end
        rail = self.cells[0].port("VDDD")
        self.vddd_y = (rail.y1 + rail.y2) // 2
        self.vddd_strap = Rect(self.row_x1, self.vddd_y - 150, self.row_x2, self.vddd_y + 250)
        cell.paint("m2", self.vddd_strap)
        for k, placed in self.cells.items():
            local = _label(placed.cell, "VDDD")
            for x in (local.x1 + 2000, local.x2 - 2000):
                via1(cell, *placed.point(x, _centre(local)[1]), m1_along="x")
        local = _label(self.clock.cell, "VDDD")
        xc, yc = self.clock.point(local.x2 - 350, _centre(local)[1])
        via1(cell, xc, yc, m1_along="x")
        cell.paint("m2", Rect(xc - 140, yc, xc + 140, self.vddd_strap.y1 + 10))
        # RST_N on met2 along the cells' bars, a line each side of the clock cell, whose VDDD
        # goes up to the strap through the row's RST_N level
        half = self.units // 2
        self.rst_halves = []
        for first, last in ((0, half - 1), (half, self.units - 1)):
            ends = [self.cells[k].port("RST_N") for k in (first, last)]
            line = Rect(min(r.x1 for r in ends), ends[0].y1, max(r.x2 for r in ends), ends[0].y2)
            cell.paint("m2", line)
            self.rst_halves.append(line)
        self.rst_y = (line.y1 + line.y2) // 2
        # OUTP and OUTN across the slots and out to the right
        self.block_x2 = max(self.row_x2, self.array_box.x2) + 1000
        for net in ("OUTP", "OUTN"):
            rail = self.cells[0].port(net)
            cell.paint("m3", Rect(self.row_x1, rail.y1, self.block_x2, rail.y2))
        # VSS of the bias up the left edge to the row's first ring
        outer, inner = _ring(self.parts["bias_manifest"], "pair_ring")
        vss = self.bias.rect(Rect(inner.x2, outer.y1, outer.x2, outer.y2))
        xv = _centre(vss)[0]
        yv = vss.y1 + 3000
        via1(cell, xv, yv, m1_along="y")
        via2(cell, xv, yv)
        target_y = y + 1500
        self.line("VSS", "m3", xv, yv, target_y + M3 // 2, M3_LINE)
        xr = self.row_x1 + 250
        cell.paint("m3", Rect(xv - M3 // 2, target_y - M3 // 2, xr + M3 // 2, target_y + M3 // 2))
        via2(cell, xr, target_y)
        via1(cell, xr, target_y, m1_along="y")
        self.vss_ring = vss

    def channel(self):
        """Enables and the two clock halves on met2 tracks between the row and the macro."""
        y = self.row_y
        cell = self.cell
        row_top = y + self.ring_top
        self.track_y0 = row_top + 700
        tracks = ["CLK0", "CLK1"] + [f"EN{k}" for k in range(self.units)]
        self.track_y = {net: self.track_y0 + i * TRACK_PITCH for i, net in enumerate(tracks)}
        self.macro_y = self.track_y[tracks[-1]] + 1350
        self.macro_x = ((self.row_x1 + self.row_x2) // 2 - self.macro_w // 2 + self.macro_shift) // NM_GRID * NM_GRID
        cell.place("dac9_logic", self.macro_x, self.macro_y)
        self.top_y = self.macro_y + self.macro_h + TOP_MARGIN
        self.stub_y = self.macro_y - STUB
        spans = {net: [] for net in tracks}

        # enables: macro pin, stub, met3 down to its track, met3 down into the cell
        for k in range(self.units):
            net = f"EN{k}"
            pin = self._on_macro(_edge_pin(self.macro_pins, net, "south", self.macro_h))
            xp = _centre(pin)[0]
            cell.paint("m2", Rect(pin.x1, self.stub_y - VIA2 // 2, pin.x2, pin.y1 + 100))
            via2(cell, xp, self.stub_y)
            yt = self.track_y[net]
            self.line(net, "m3", xp, yt - M3 // 2, self.stub_y + M3 // 2, M3_LINE)
            via2(cell, xp, yt)
            xe, ye = self.cells[k].point(*_centre(_label(self.cells[k].cell, "EN")))
            via2(cell, xe, ye)
            self.line(net, "m3", xe, ye - M3 // 2, yt + M3 // 2, M3_LINE)
            via2(cell, xe, yt)
            spans[net] += [xp, xe]
        # clock halves: up from the tree, down into each cell's clock bar
        for half, net in enumerate(("CLK0", "CLK1")):
            xo, yo = self.clock.point(*_centre(_label(self.clock.cell, net)))
            via2(cell, xo, yo)
            yt = self.track_y[net]
            self.line(net, "m3", xo, yo - M3 // 2, yt + M3 // 2, M3_LINE)
            via2(cell, xo, yt)
            spans[net].append(xo)
            for k in range(half * self.units // 2, (half + 1) * self.units // 2):
                xc, yc = self.cells[k].point(*_centre(_label(self.cells[k].cell, "CLK")))
                via2(cell, xc, yc)
                self.line(net, "m3", xc, yc - M3 // 2, yt + M3 // 2, M3_LINE)
                via2(cell, xc, yt)
                spans[net].append(xc)
        for net, xs in spans.items():
            yt = self.track_y[net]
            cell.paint("m2", Rect(min(xs) - 185, yt - 140, max(xs) + 185, yt + 140))
        # the macro's supplies: met3 down from its straps to the row
        for name in ("VDDD", "VSS"):
            for layer, rect in self.macro_pins[name]:
                if layer != "met2" or rect.y1 != 0:
                    continue
                pin = self._on_macro(rect)
                xp = _centre(pin)[0]
                cell.paint("m2", Rect(pin.x1, self.stub_y - VIA2 // 2, pin.x2, pin.y1 + 100))
                via2(cell, xp, self.stub_y)
                if name == "VDDD":
                    yl = self.vddd_y + 50
                    via2(cell, xp, yl)
                else:
                    yl = y + self.ring_top - 250
                    if not any(p.port("VSS").x1 <= xp <= p.port("VSS").x2 for p in self.cells.values()):
                        raise ClearanceError(f"macro VSS strap at x = {xp / 1000} um is over no unit cell")
                    via2(cell, xp, yl)
                    via1(cell, xp, yl, m1_along="x")
                self.line(name, "m3", xp, yl - M3 // 2, self.stub_y + M3 // 2, M3_LINE)

    def inputs(self):
        """CLK and RST_N from the macro's north edge over it on met4; the codes straight up."""
        cell = self.cell
        ytop = self.macro_y + self.macro_h
        for name in ("C0", "C1", "C2", "C3", "CLK", "RST_N"):
            pin = self._on_macro(_edge_pin(self.macro_pins, name, "north", self.macro_h))
            stub = Rect(pin.x1, pin.y2 - 100, pin.x2, self.top_y)
            cell.paint("m2", stub)
            setattr(self, f"pin_{name}", stub)
        turn = self.stub_y + 600
        # clock: met4 down to the channel, across to the tree's input, met3 down to it
        clock_in = self.clock.point(*_centre(_label(self.clock.cell, "CLK")))
        for name, target, y_jog in (("CLK", clock_in, ytop + 1000),
                                    ("RST_N", None, ytop + 2000)):
            stub = getattr(self, f"pin_{name}")
            xs = _centre(stub)[0]
            via2(cell, xs, y_jog)
            via3(cell, xs, y_jog)
            if target is None:
                near = min(self.rst_halves, key=lambda line: abs((line.x1 + line.x2) // 2 - xs))
                target = (self._free_x(xs, near), self.rst_y)
            xt, yt = target
            self.line(name, "m4", xs, turn - M4_LINE // 2, y_jog, M4_LINE)
            cell.paint("m4", Rect(min(xs, xt) - M4_LINE // 2, turn - M4_LINE // 2, max(xs, xt) + M4_LINE // 2,
                                  turn + M4_LINE // 2))
            via3(cell, xt, turn)
            via2(cell, xt, yt)
            self.line(name, "m3", xt, yt - M3 // 2, turn + 350, M3_LINE)
        # the two RST_N lines joined on met4 over the clock cell
        left, right = self.rst_halves
        ends = [self._free_x(left.x2, left), self._free_x(right.x1, right)]
        for x in ends:
            via2(cell, x, self.rst_y)
            via3(cell, x, self.rst_y)
            self.line("RST_N", "m3", x, self.rst_y - M3 // 2, self.rst_y + M3 // 2, M3_LINE)
        cell.paint("m4", Rect(ends[0] - M4_LINE // 2, self.rst_y - M4_LINE // 2, ends[1] + M4_LINE // 2,
                              self.rst_y + M4_LINE // 2))

    def _on_macro(self, rect):
        return Rect(rect.x1 + self.macro_x, rect.y1 + self.macro_y, rect.x2 + self.macro_x, rect.y2 + self.macro_y)

    def _free_x(self, x, within):
        """The x nearest x, over the met2 line within, where a met3 line from the row to the channel top is clear."""
        taken = [line.x for line in self.lines if line.layer == "m3"]
        for step in range(0, 40000, NM_GRID * 10):
            for candidate in (x + step, x - step):
                if within.x1 + 2000 < candidate < within.x2 - 2000 and all(abs(candidate - t) >= M3_PITCH
                                                                            for t in taken):
                    return candidate
        raise ParameterError("no free place for the RST_N line into the row")

    def ports(self):
        cell = self.cell
        vdda = Rect(self.vdda_strap.x2 - 1500, self.vdda_strap.y1, self.vdda_strap.x2 - 500, self.vdda_strap.y2)
        cell.port("VDDA", "m1", vdda)
        cell.port("VDDD", "m2", Rect(self.row_x1, self.vddd_strap.y1, self.row_x1 + 500, self.vddd_strap.y2))
        vss = Rect(self.vss_ring.x1, self.vss_ring.y1 + 500, self.vss_ring.x2, self.vss_ring.y1 + 1500)
        cell.paint("m1", vss)
        cell.port("VSS", "m1", vss)
        for name in ("CLK", "RST_N", "C0", "C1", "C2", "C3"):
            stub = getattr(self, f"pin_{name}")
            cell.port(name, "m2", Rect(stub.x1, self.top_y - 300, stub.x2, self.top_y))
        iref = self.bias.port("IREF")
        yi = _centre(iref)[1]
        cell.port("IREF", "m2", Rect(iref.x1, yi - 100, iref.x1 + 200, yi + 100))
        for net in ("OUTP", "OUTN"):
            rail = self.cells[0].port(net)
            cell.port(net, "m3", Rect(self.block_x2 - 500, rail.y1, self.block_x2, rail.y2))

    def manifest(self):
        return {
            "cell": self.cell.name,
            "grid_um": 0.005,
            "generator": "siacell.top.Top",
            "parameters": dict(dac9.TOP, macro_shift=self.macro_shift),
            "bbox": [0.0, 0.0, self.block_x2 / 1000, self.top_y / 1000],
            "parts": {
                "bias": self.bias_box.um(),
                "array": self.array_box.um(),
                "row": [self.row_x1 / 1000, (self.row_y + unit_port_low(self.parts["unit"])) / 1000,
                        self.row_x2 / 1000, (self.row_y + self.ring_top) / 1000],
                "macro": [self.macro_x / 1000, self.macro_y / 1000, (self.macro_x + self.macro_w) / 1000,
                          (self.macro_y + self.macro_h) / 1000],
            },
        }


def unit_port_low(unit):
    return _label(unit, "D").y1


def subcells():
    """The drawn subcells and their manifests, as their builders make them."""
    array_gen = CommonCentroidArray(**dac9.ARRAY)
    unit, unit_manifest, _ = dac9_cells.unit_cell()
    clock, clock_manifest, _ = dac9_cells.clock_cell()
    bias, bias_manifest = draw_bias(dac9.BIAS)[:2]
    return {"unit": unit, "unit_manifest": unit_manifest, "clock": clock, "clock_manifest": clock_manifest,
            "array_gen": array_gen, "array": array_gen.draw(), "bias": bias, "bias_manifest": bias_manifest}


def place(macro, tries=SHIFT_TRIES):
    """The top level with the macro at the first shift from the middle, in sites, that
    clears every vertical line."""
    parts = subcells()
    for step in range(tries):
        # 0, +1, -1, +2, -2 ... sites
        shift = (step + 1) // 2 * (1 if step % 2 else -1) * SITE
        top = Top(macro, macro_shift=shift)
        try:
            return top, top.draw(parts)
        except ClearanceError as error:
            last = error
    raise ParameterError(f"no macro place within {tries} shifts clears the wires: {last}")


def build_top(outdir, build_dir="build"):
    """The top level from the subcells' views in build_dir, which make builds first."""
    root = Path(build_dir).resolve()
    top, cell = place(root / "dac9_logic" / "dac9_logic.manifest.json")
    cell.paths = [str(root / name) for name in ("dac9_array", "dac9_bias", "dac9_cell", "dac9_clock")]
    cell.gds_cells = [str(root / "dac9_logic" / "dac9_logic.gds")]
    return build(cell, top.manifest(), outdir, dac9.schematic())
