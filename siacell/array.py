"""The common-centroid array of unit current sources with its dummy ring and guard ring."""

from dataclasses import dataclass

from .magic import NM_GRID, Cell, ParameterError, Rect
from .primitives import (CONTACT, GuardRing, FetRow, HEAD_GAP, LI_END, STRAP, VIA, check_pattern,
                         centroids, mirror_pattern, via1)

ROW_GAP = 2000          # diff to diff between rows
BUS_LOW = 800           # supply bus, above the diff top of the row below
RING_CLEAR = 1500       # array to guard ring
PORT_TRACK = 600        # pitch of the tracks that join a unit's drain lines
LINE_CLEAR = 415        # drain strip to a drain line's via pad, with met1 spacing
TAP_HALF = 300          # half height of the well taps between rows
TAP_CLEAR = 1000        # well taps short of the guard ring


@dataclass
class CommonCentroidArray:
    name: str
    device: str
    w: float                    # per finger; a segment is two fingers about its drain
    l: float
    units: int
    segments: int
    pattern: list = None
    ring: str = "ntap"
    supply: str = "VDDA"
    gate: str = "VBP"
    drain: str = "D{unit}"

    def __post_init__(self):
        if self.pattern is None:
            self.pattern = mirror_pattern(self.units, self.segments)
        check_pattern(self.pattern, self.units, self.segments)
        # short gates get wider strips, so that a drain line fits between two strips
        self.row = FetRow(self.device, self.w, self.l, fingers=2 * (len(self.pattern[0]) + 2), dummies=0,
                          pitch_min=2 * LINE_CLEAR)
        if self.row.kind[0] != "pdiff" or self.ring != "ntap":
            raise ParameterError(f"device = {self.device}: the array is drawn for pfets in an ntap ring")
        self.columns = len(self.pattern[0]) + 2
        self.rows = len(self.pattern) + 2
        self.ring_primitive = GuardRing(self.ring)

    def unit_at(self, row, column):
        if 0 < row < self.rows - 1 and 0 < column < self.columns - 1:
            return self.pattern[row - 1][column - 1]
        return None

    def column_lines(self, column):
        """Units whose drain lines run over a column, in order of their first row."""
        units = []
        for row in range(self.rows):
            unit = self.unit_at(row, column)
            if unit is not None and unit not in units:
                units.append(unit)
        if len(units) > 2:
            raise ParameterError(f"pattern: column {column - 1} holds {len(units)} units, two at most")
        return units

    def draw(self):
        cell = Cell(self.name)
        row = self.row
        row_pitch = row.w_nm + ROW_GAP
        width = row.width()
        devices = []
        last_heads = {}

        # rows of segments
        for r in range(self.rows):
            y0 = r * row_pitch
            heads = []
            for column in range(self.columns):
                heads += 2 * ["top" if self.unit_at(r, column) is not None else "bottom"]
            pcs = row.draw(cell, 0, y0, heads)
            last_heads[r] = pcs[2 * self.columns - 3]

            for column in range(self.columns):
                unit = self.unit_at(r, column)
                first, second = pcs[2 * column], pcs[2 * column + 1]
                drain_x = row.sd_centre(0, 2 * column + 1)
                strip = row.strip_m1(drain_x, y0)
                gates = [row.gate(0, y0, 2 * column + finger) for finger in (0, 1)]
                if unit is None:
                    # dummy: gate tied to its drain in li1, drain to the supply bus below
                    cell.paint("li", Rect(first.x1 - LI_END, first.y1, second.x2 + LI_END, first.y2))
                    cell.paint("li", Rect(drain_x - CONTACT // 2, first.y1, drain_x + CONTACT // 2, strip.y1 + 100))
                    cell.paint("m1", Rect(strip.x1, y0 - ROW_GAP + BUS_LOW, strip.x2, strip.y2))
                else:
                    line = self.line_x(column, unit)
                    ym = y0 + row.w_nm // (2 * NM_GRID) * NM_GRID
                    cell.paint("m1", Rect(min(strip.x1, line), ym - STRAP // 2, max(strip.x2, line), ym + STRAP // 2))
                    via1(cell, line, ym)
                devices.append({
                    "name": f"u{unit}r{r}c{column}" if unit is not None else f"dummy_r{r}c{column}",
                    "primitive": "array", "device": self.device,
                    "unit": unit, "role": "unit" if unit is not None else "dummy",
                    "w": self.w, "l": self.l, "fingers": 2, "row": r, "column": column,
                    "gates": [g.um() for g in gates],
                })

            # sources to the buses above and below
            for column in range(self.columns + 1):
                xc = row.sd_centre(0, 2 * column)
                strip = row.strip_m1(xc, y0)
                cell.paint("m1", Rect(strip.x1, y0 - ROW_GAP + BUS_LOW, strip.x2,
                                      y0 + row.w_nm + BUS_LOW + STRAP))

        # supply buses, ring to ring
        inner = Rect(-RING_CLEAR - 2 * STRAP, -ROW_GAP + BUS_LOW - RING_CLEAR,
                     width + RING_CLEAR, self.rows * row_pitch - ROW_GAP + BUS_LOW + STRAP + RING_CLEAR)
        outer = self.ring_primitive.draw(cell, inner)
        for b in range(self.rows + 1):
            y = b * row_pitch - ROW_GAP + BUS_LOW
            cell.paint("m1", Rect(inner.x1, y, inner.x2, y + STRAP))
            if 0 < b < self.rows:
                # well taps between rows keep every p+ diff within reach (LU.3)
                centre = y + STRAP // 2
                tap = Rect(inner.x1 + TAP_CLEAR, centre - TAP_HALF, inner.x2 - TAP_CLEAR, centre + TAP_HALF)
                cut = Rect(tap.x1 + 200, centre - CONTACT // 2, tap.x2 - 200, centre + CONTACT // 2)
                cell.paint("nsd", tap)
                cell.paint("li", cut.grown(LI_END, 0))
                cell.paint("nsc", cut)
                cell.paint("mcon", cut)

        # gate straps of the unit rows to the gate line at the left; a head wider than the
        # gate puts the last contact past the gate's edge, so the strap ends past the contact
        gate_x = -RING_CLEAR // 2 - STRAP
        for r in range(1, self.rows - 1):
            last = last_heads[r]
            strap = Rect(gate_x - VIA // 2, last.y1, last.x2 + LI_END, last.y2)
            cell.paint("li", strap)
            cell.paint("mcon", Rect(gate_x - CONTACT // 2, last.y1, gate_x + CONTACT // 2, last.y2))
            via1(cell, gate_x, last.y1 + CONTACT // 2)
        gate_low = outer.y1 - 2 * STRAP
        gate_high = (self.rows - 2) * row_pitch + row.w_nm + HEAD_GAP + CONTACT // 2 + VIA
        cell.paint("m2", Rect(gate_x - STRAP // 2, gate_low, gate_x + STRAP // 2, gate_high))
        cell.port(self.gate, "m2", Rect(gate_x - STRAP // 2, gate_low, gate_x + STRAP // 2, gate_low + STRAP))

        # drain lines out through the top, joined in pairs above the ring
        top = outer.y2 + STRAP
        low = row_pitch - VIA
        tracks = {}
        for column in range(1, self.columns - 1):
            for unit in self.column_lines(column):
                x = self.line_x(column, unit)
                tracks.setdefault(unit, []).append(x)
        for unit, xs in sorted(tracks.items()):
            y = top + unit * PORT_TRACK
            for x in xs:
                cell.paint("m2", Rect(x - STRAP // 2, low, x + STRAP // 2, y + STRAP))
                via1(cell, x, y + STRAP // 2)
            cell.paint("m1", Rect(min(xs) - VIA // 2, y + STRAP // 2 - STRAP // 2,
                                  max(xs) + VIA // 2, y + STRAP // 2 + STRAP // 2))
            x = xs[0]
            cell.port(self.drain.format(unit=unit), "m2",
                      Rect(x - STRAP // 2, y - STRAP, x + STRAP // 2, y))

        cell.port(self.supply, "m1", Rect(outer.x1, outer.y1, inner.x2, inner.y1))

        box = cell.bbox()
        self.manifest = {
            "cell": self.name,
            "grid_um": 0.005,
            "generator": "siacell.array.CommonCentroidArray",
            "parameters": {"device": self.device, "w": self.w, "l": self.l, "units": self.units,
                           "segments": self.segments, "pattern": self.pattern, "ring": self.ring},
            "primitives": [{"name": "array", "kind": "cc_array", "ring": "ring", "bbox": box.um()}],
            "devices": devices,
            "rings": [{"name": "ring", "kind": self.ring, "net": self.supply,
                       "outer": outer.um(), "inner": inner.um()}],
            "centroids": {str(u): c for u, c in centroids(self.pattern).items()},
            "bbox": box.um(),
        }
        return cell

    def line_x(self, column, unit):
        units = self.column_lines(column)
        drain_x = self.row.sd_centre(0, 2 * column + 1)
        # lines run midway between the drain strip and the source strips
        offset = self.row.pitch // 2 // 5 * 5
        if len(units) == 1:
            return drain_x - offset
        return drain_x + (offset if units.index(unit) else -offset)
