"""FET rows, guard rings and common-centroid arrays, drawn into a Cell."""

from dataclasses import dataclass

from .magic import ParameterError, Rect, nm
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

KINDS = {"p": ("pdiff", "pdc", "pfetlvt"), "n": ("ndiff", "ndc", "nfetlvt")}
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

    def __post_init__(self):
        limits = _device(self.device)
        if self.l < limits["l_min"]:
            raise ParameterError(f"l = {self.l} um is under the {limits['l_min']} um of {self.device}")
        if self.w < limits["w_min"]:
            raise ParameterError(f"w = {self.w} um is under the {limits['w_min']} um of {self.device}")
        self.w_nm = nm(self.w, "w")
        self.l_nm = nm(self.l, "l")
        if self.fingers < 1:
            raise ParameterError(f"fingers = {self.fingers}: at least one finger")
        if self.dummies < 0:
            raise ParameterError(f"dummies = {self.dummies}: not negative")
        self.kind = KINDS[limits["polarity"]]
        head = max(self.l_nm, CONTACT + 2 * HEAD_POLY)
        # a poly head wider than the gate must keep poly.2 to its neighbour
        self.sd = max(SD_MIN, nm(RULES["poly.2"]) + head - self.l_nm)
        self.head_width = head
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

        Returns the pc rectangles of the heads, one per finger.
        """
        diff, contact, fet = self.kind
        cell.paint(diff, Rect(x0, y0, x0 + self.width(), y0 + self.w_nm))
        pcs = []
        for index in range(self.total):
            gate = self.gate(x0, y0, index)
            centre = (gate.x1 + gate.x2) // 2
            half = self.head_width // 2
            if heads[index] == "top":
                cell.paint("poly", Rect(gate.x1, y0 - ENDCAP, gate.x2, gate.y2 + HEAD_GAP))
                head = Rect(centre - half, gate.y2 + HEAD_GAP - HEAD_POLY, centre + half, gate.y2 + HEAD_LENGTH)
                pc = Rect(head.x1 + HEAD_POLY, gate.y2 + HEAD_GAP, head.x2 - HEAD_POLY, gate.y2 + HEAD_GAP + CONTACT)
            else:
                cell.paint("poly", Rect(gate.x1, y0 - HEAD_GAP, gate.x2, gate.y2 + ENDCAP))
                head = Rect(centre - half, y0 - HEAD_LENGTH, centre + half, y0 - HEAD_GAP + HEAD_POLY)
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
        cell.paint("m1", Rect(cut.x1 - M1_SIDE, cut.y1 - M1_END, cut.x2 + M1_SIDE, cut.y2 + M1_END))

    def strip_m1(self, xc, y0):
        half = CONTACT // 2
        return Rect(xc - half - M1_SIDE, y0 + CONTACT_INSET - M1_END,
                    xc + half + M1_SIDE, y0 + self.w_nm - CONTACT_INSET + M1_END)


def via1(cell, xc, yc):
    """A via1 with met1 and met2 pads, centred on the grid point given."""
    half = VIA // 2
    cell.paint("m1", Rect(xc - half - VIA_M1_END, yc - half, xc + half + VIA_M1_END, yc + half))
    cell.paint("m2", Rect(xc - half, yc - half - VIA_M1_END, xc + half, yc + half + VIA_M1_END))
    cell.paint("via1", Rect(xc - half, yc - half, xc + half, yc + half))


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
        x_mid = [(outer.x1 + inner.x1) // 2, (inner.x2 + outer.x2) // 2]
        y_mid = [(outer.y1 + inner.y1) // 2, (inner.y2 + outer.y2) // 2]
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
