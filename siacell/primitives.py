"""FET rows, guard rings and common-centroid arrays, drawn into a Cell."""

from dataclasses import dataclass

from .magic import NM_GRID, ParameterError, Rect, nm
from .tech import DEVICES, RULES

# drawn sizes, nm
CONTACT = 170
SD_MIN = 340            # source or drain strip between gates, and at the row ends
CONTACT_INSET = 60      # diff past licon, licon.5c
LI_END = 80             # li1 past licon at the strip ends, li.5
M1_SIDE = 30            # met1 past mcon, m1.4
M1_END = 60             # met1 past mcon at the strip ends, m1.5
ENDCAP = 130            # poly past diff, poly.8
HEAD_GAP = 250          # diff to poly licon, licon.14 with margin
HEAD_POLY = 80          # poly past poly licon, licon.8a
HEAD_LENGTH = HEAD_GAP + CONTACT + HEAD_POLY
VIA = 260               # magic's via1 area: 0.15 um cut with 0.055 um border
VIA_M1_END = 30         # met1 past magic's via1 area, via.5a
STRAP = 400             # signal and supply wires
NWELL_TAP = 180         # nwell enclosure of n+ tap, difftap.10
BUS_FAR = 1200          # outer edge of the source and drain buses from the diff
GATE_PAD = 1000         # gate pad left of the row
RING_SPACE = 1000       # buses to guard ring
PAD_SIDE = 140          # met1 pad past mcon, wide enough for met1.6

KINDS = {"p": ("pdiff", "pdc"), "n": ("ndiff", "ndc")}
TAP_KINDS = {"ntap": ("nsd", "nsc"), "ptap": ("psd", "psc")}


def _device(device):
    if device not in DEVICES:
        raise ParameterError(f"device = {device!r}: only {', '.join(DEVICES)} are drawn")
    return DEVICES[device]


@dataclass
class FetRow:
    """One diffusion strip: fingers side by side, neighbours share a strip."""

    device: str
    w: float
    l: float
    fingers: int
    dummies: int = 1
    pitch_min: int = 0          # nm, gate to gate

    def __post_init__(self):
        limits = _device(self.device)
        for name, value in (("l", self.l), ("w", self.w)):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ParameterError(f"{name} = {value!r} is not a number")
            if value < limits[f"{name}_min"]:
                raise ParameterError(f"{name} = {value} um is under the {limits[f'{name}_min']} um of {self.device}")
            if value > limits[f"{name}_max"]:
                raise ParameterError(f"{name} = {value} um is over the {limits[f'{name}_max']} um of {self.device}")
        self.w_nm = nm(self.w, "w")
        self.l_nm = nm(self.l, "l")
        for name, value in (("fingers", self.fingers), ("dummies", self.dummies)):
            if not isinstance(value, int) or isinstance(value, bool):
                raise ParameterError(f"{name} = {value!r} is not a whole number")
        if self.fingers < 1:
            raise ParameterError(f"fingers = {self.fingers}: at least one finger")
        if self.dummies < 0:
            raise ParameterError(f"dummies = {self.dummies}: not negative")
        self.kind = KINDS[limits["polarity"]] + (limits["magic"],)

        # a head wider than the gate hangs over both sides, the odd grid step to the right
        head = max(self.l_nm, CONTACT + 2 * HEAD_POLY)
        self.head_width = head
        self.head_left = (head - self.l_nm) // (2 * NM_GRID) * NM_GRID

        # strips are a whole number of double grid steps wide, so their centres stay on the grid
        sd = max(SD_MIN, nm(RULES["poly.2"]) + head - self.l_nm, self.pitch_min - self.l_nm)
        self.sd = -(-sd // (2 * NM_GRID)) * 2 * NM_GRID
        self.pitch = self.l_nm + self.sd

    @property
    def total(self):
        return self.fingers + 2 * self.dummies

    def width(self):
        return self.total * self.pitch + self.sd

    def sd_centre(self, x0, index):
        return x0 + self.sd // 2 + index * self.pitch

    def gate(self, x0, y0, index):
        x1 = x0 + self.sd + index * self.pitch
        return Rect(x1, y0, x1 + self.l_nm, y0 + self.w_nm)

    def draw(self, cell, x0, y0, heads):
        """Diffusion, gates and contacted strips; heads[i] is 'top' or 'bottom'.

        Returns the pc rectangles of the heads, one per finger."""
        diff, contact, fet = self.kind
        top = y0 + self.w_nm
        cell.paint(diff, Rect(x0, y0, x0 + self.width(), top))
        pcs = []
        for index in range(self.total):
            gate = self.gate(x0, y0, index)
            left = gate.x1 - self.head_left
            right = left + self.head_width
            if heads[index] == "top":
                cell.paint("poly", Rect(gate.x1, y0 - ENDCAP, gate.x2, top + HEAD_GAP))
                head = Rect(left, top + HEAD_GAP - HEAD_POLY, right, top + HEAD_LENGTH)
                pc = Rect(head.x1 + HEAD_POLY, top + HEAD_GAP, head.x2 - HEAD_POLY, top + HEAD_GAP + CONTACT)
            else:
                cell.paint("poly", Rect(gate.x1, y0 - HEAD_GAP, gate.x2, gate.y2 + ENDCAP))
                head = Rect(left, y0 - HEAD_LENGTH, right, y0 - HEAD_GAP + HEAD_POLY)
                pc = Rect(head.x1 + HEAD_POLY, y0 - HEAD_GAP - CONTACT, head.x2 - HEAD_POLY, y0 - HEAD_GAP)
            cell.paint("poly", head)
            cell.paint("pc", pc)
            cell.paint(fet, gate)
            pcs.append(pc)
        for index in range(self.total + 1):
            self.contact_strip(cell, self.sd_centre(x0, index), y0)
        return pcs

    def contact_strip(self, cell, xc, y0):
        diff, contact, fet = self.kind
        half = CONTACT // 2
        cut = Rect(xc - half, y0 + CONTACT_INSET, xc + half, y0 + self.w_nm - CONTACT_INSET)
        cell.paint("li", Rect(cut.x1, cut.y1 - LI_END, cut.x2, cut.y2 + LI_END))
        cell.paint(contact, cut)
        cell.paint("mcon", cut)
        cell.paint("m1", self.strip_m1(xc, y0))

    def strip_m1(self, xc, y0):
        half = CONTACT // 2
        return Rect(xc - half - M1_SIDE, y0 + CONTACT_INSET - M1_END,
                    xc + half + M1_SIDE, y0 + self.w_nm - CONTACT_INSET + M1_END)


def via1(cell, xc, yc, m1_along="x"):
    """A via1 with met1 and met2 pads, centred on the grid point given; the met1 pad runs
    past the via along m1_along and the met2 pad along the other axis."""
    half = VIA // 2
    wide = Rect(xc - half - VIA_M1_END, yc - half, xc + half + VIA_M1_END, yc + half)
    tall = Rect(xc - half, yc - half - VIA_M1_END, xc + half, yc + half + VIA_M1_END)
    cell.paint("m1", wide if m1_along == "x" else tall)
    cell.paint("m2", tall if m1_along == "x" else wide)
    cell.paint("via1", Rect(xc - half, yc - half, xc + half, yc + half))


def _middle(low, high):
    return (low + high) // (2 * NM_GRID) * NM_GRID


@dataclass
class GuardRing:
    """A closed tap ring around an inner box, contacted to li1 and met1 on every side."""

    kind: str
    width: float = 0.5

    def __post_init__(self):
        if self.kind not in TAP_KINDS:
            raise ParameterError(f"kind = {self.kind!r}: a ring is 'ntap' or 'ptap'")
        self.width_nm = nm(self.width, "width")
        if self.width_nm < CONTACT + 2 * 120:
            raise ParameterError(f"width = {self.width} um is too narrow for a contact row")

    def draw(self, cell, inner):
        tap, contact = TAP_KINDS[self.kind]
        outer = inner.grown(self.width_nm)
        wide = self.width_nm
        sides = [
            Rect(outer.x1, outer.y1, outer.x2, inner.y1),
            Rect(outer.x1, inner.y2, outer.x2, outer.y2),
            Rect(outer.x1, inner.y1, inner.x1, inner.y2),
            Rect(inner.x2, inner.y1, outer.x2, inner.y2),
        ]
        for side in sides:
            cell.paint(tap, side)
            cell.paint("li", side)
            cell.paint("m1", side)
        # contact rows stop short of the corners so that the cut grids never meet
        half = CONTACT // 2
        margin = wide + 200
        x_mid = [_middle(outer.x1, inner.x1), _middle(inner.x2, outer.x2)]
        y_mid = [_middle(outer.y1, inner.y1), _middle(inner.y2, outer.y2)]
        rows = [Rect(outer.x1 + margin, y - half, outer.x2 - margin, y + half) for y in y_mid]
        rows += [Rect(x - half, outer.y1 + margin, x + half, outer.y2 - margin) for x in x_mid]
        for row in rows:
            cell.paint(contact, row)
            cell.paint("mcon", row)
        if self.kind == "ntap":
            cell.paint("nwell", outer.grown(NWELL_TAP))
        return outer


def mirror_pattern(units, segments):
    """Rows of every unit, reversed in alternate pairs of rows: all centroids coincide."""
    for name, value in (("units", units), ("segments", segments)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise ParameterError(f"{name} = {value!r} is not a whole number")
    if units < 2:
        raise ParameterError(f"units = {units}: an array needs two units or more")
    if segments < 2 or segments % 2:
        raise ParameterError(
            f"segments = {segments}: the mirror pattern places an even number of segments per unit")
    rows = []
    for row in range(segments):
        order = list(range(units))
        reverse = row % 4 in (1, 2) if segments % 4 == 0 else row % 2 == 1
        rows.append(order[::-1] if reverse else order)
    return rows


def check_pattern(pattern, units, segments):
    counts = [0] * units
    for row in pattern:
        for unit in row:
            if not 0 <= unit < units:
                raise ParameterError(f"pattern: unit {unit} is not one of the {units} units")
            counts[unit] += 1
    if any(count != segments for count in counts):
        raise ParameterError(f"pattern: units hold {counts} segments, not {segments} each")
    if len({len(row) for row in pattern}) != 1:
        raise ParameterError("pattern: rows of unequal length")


def centroids(pattern):
    sums = {}
    for y, row in enumerate(pattern):
        for x, unit in enumerate(row):
            sx, sy, n = sums.get(unit, (0, 0, 0))
            sums[unit] = (sx + x, sy + y, n + 1)
    return {unit: (sx / n, sy / n) for unit, (sx, sy, n) in sorted(sums.items())}


def strip_nets(row):
    """The net of each strip of a row cell from the left, "S" or "D": the active strips
    alternate from a source, and the dummy strips at each end take the net of the end strip."""
    total = row.total
    nets = []
    for index in range(total + 1):
        drain = row.dummies < index <= total - row.dummies and (index - row.dummies) % 2
        nets.append("D" if drain else "S")
    return nets[:total - row.dummies + 1] + [nets[total - row.dummies]] * row.dummies


def row_devices(row):
    """Drain, gate and source nets of each finger of a row cell; dummy gates are on S."""
    nets = strip_nets(row)
    active = range(row.dummies, row.total - row.dummies)
    devices = []
    for index in range(row.total):
        left, right = nets[index], nets[index + 1]
        if index in active:
            devices.append({"role": "unit", "drain": "D", "gate": "G", "source": "S"})
        else:
            devices.append({"role": "dummy", "drain": left, "gate": "S", "source": right})
    return devices


def row_cell(name, row, ring_width=0.5):
    """A FET row as a cell of its own: ports D, G, S and B, dummy gates on S, in its guard ring."""
    from .magic import Cell

    cell = Cell(name)
    total = row.total
    active = range(row.dummies, total - row.dummies)
    nets = strip_nets(row)
    heads = ["top" if index in active else "bottom" for index in range(total)]
    pcs = row.draw(cell, 0, 0, heads)
    top = row.w_nm
    source_bus = Rect(-GATE_PAD, -BUS_FAR, row.width(), -BUS_FAR + STRAP)
    drain_bus = Rect(0, top + BUS_FAR - STRAP, row.width(), top + BUS_FAR)

    for index in range(total + 1):
        xc = row.sd_centre(0, index)
        strip = row.strip_m1(xc, 0)
        if nets[index] == "D":
            cell.paint("m1", Rect(strip.x1, strip.y1, strip.x2, drain_bus.y2))
        else:
            cell.paint("m1", Rect(strip.x1, source_bus.y1, strip.x2, strip.y2))

    # dummy gates in li1 to the source strip beside them; past a drain end the li1 runs
    # under the drain strip to the last active source
    half = CONTACT // 2
    for index in range(total):
        if index in active:
            continue
        pc = pcs[index]
        source = index if nets[index] == "S" else active.stop - 1
        xc = row.sd_centre(0, source)
        cell.paint("li", Rect(xc - half, pc.y1, row.sd_centre(0, index + 1) + half, pc.y2))
        cell.paint("li", Rect(xc - half, pc.y1, xc + half, CONTACT_INSET + 100))

    # gate strap in li1 over the heads, to a met1 pad at the left
    first, last = pcs[active.start], pcs[active.stop - 1]
    pad_x = -GATE_PAD // 2
    strap = Rect(pad_x - half, first.y1, last.x2 + LI_END, first.y2)
    cell.paint("li", strap)
    pad = Rect(pad_x - half, first.y1, pad_x + half, first.y2)
    cell.paint("mcon", pad)
    pad_m1 = Rect(pad.x1 - PAD_SIDE, pad.y1 - M1_SIDE, pad.x2 + PAD_SIDE, pad.y2 + M1_SIDE)
    cell.paint("m1", pad_m1)

    cell.paint("m1", source_bus)
    cell.paint("m1", drain_bus)
    kind = "ntap" if row.kind[0] == "pdiff" else "ptap"
    inner = Rect(source_bus.x1, source_bus.y1, source_bus.x2, drain_bus.y2).grown(RING_SPACE)
    outer = GuardRing(kind, ring_width).draw(cell, inner)
    cell.port("D", "m1", drain_bus)
    cell.port("G", "m1", pad_m1)
    cell.port("S", "m1", source_bus)
    cell.port("B", "m1", Rect(outer.x1, outer.y1, outer.x2, inner.y1))
    manifest = {
        "cell": name,
        "grid_um": 0.005,
        "generator": "siacell.primitives.row_cell",
        "parameters": {"device": row.device, "w": row.w, "l": row.l, "fingers": row.fingers,
                       "dummies": row.dummies},
        "primitives": [{"name": "row", "kind": "fet_row", "ring": "ring", "bbox": cell.bbox().um()}],
        "devices": [dict(nets, name=f"f{index}", primitive="row", device=row.device, w=row.w, l=row.l,
                         gates=[row.gate(0, 0, index).um()]) for index, nets in enumerate(row_devices(row))],
        "rings": [{"name": "ring", "kind": kind, "net": "B", "outer": outer.um(), "inner": inner.um()}],
    }
    return cell, manifest
