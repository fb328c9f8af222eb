"""The dac9 bias cell: the nfet mirror pair, the pfet diode that gives VBP, and its decoupling."""

from contextlib import contextmanager

from . import dac9, magic
from .magic import NM_GRID, Cell, ParameterError, Rect, nm
from .primitives import (BUS_FAR, CONTACT, CONTACT_INSET, LI_END, NWELL_TAP, RING_SPACE, STRAP, FetRow,
                         GuardRing, row_cell, via1)
from .spice import templates

MIRROR = "nfet_01v8_lvt"
DIODE = "pfet_01v8_lvt"
DECAP = "pfet_01v8_lvt"

BLOCK_GAP = 2000        # pair ring to the n-well rings, room for one met2 track
WELL_GAP = 1000         # diode ring to decap ring, both in one n-well
LOW_BUS = 1000          # VBP bus centre above the pair's diff
HIGH_BUS = 1600         # IREF bus centre above the pair's diff
TIE_DOWN = 100          # dummy tie in li1, into the strip beside it
HALF = STRAP // 2


@contextmanager
def _named(names):
    # a primitive's refusal, renamed to the key of BIAS it came from
    try:
        yield
    except ParameterError as error:
        key, equals, rest = str(error).partition(" = ")
        if not equals or key not in names:
            raise
        raise ParameterError(f"{names[key]} = {rest}") from None


def _whole(name, value, least):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not a whole number")
    if value < least:
        raise ParameterError(f"{name} = {value}: at least {least}")


def _snap(value):
    return value // NM_GRID * NM_GRID


def _moved(rect, dx, dy):
    return Rect(rect.x1 + dx, rect.y1 + dy, rect.x2 + dx, rect.y2 + dy)


def _from_um(box):
    return Rect(*(round(value * 1000) for value in box))


def _place(cell, part, dx, dy):
    # shapes only, without the part's port labels
    for layer, rect in part.shapes:
        cell.paint(layer, _moved(rect, dx, dy))


def segment_order(xn0, xn1):
    """Device of each two-finger segment, in an order that reads the same both ways, so that both
    centroids fall on the row centre; xn0 and xn1 are the segments of each."""
    middle = [device for device, count in ((0, xn0), (1, xn1)) if count % 2]
    half = xn0 // 2 + xn1 // 2
    places = {(2 * index + 1) * half // (2 * (xn1 // 2)) for index in range(xn1 // 2)}
    side = [1 if index in places else 0 for index in range(half)]
    return side + middle + side[::-1]


def _segments(params):
    """Segments of XN0 and XN1 and the finger width, from the keys of BIAS."""
    fingers = params["mirror_fingers"]
    _whole("mirror_fingers", fingers, 2)
    if fingers % 2:
        raise ParameterError(f"mirror_fingers = {fingers}: the fingers pair about a drain, so an even number")
    w = params["mirror_w"] / fingers
    nm(w, "mirror_w / mirror_fingers")
    branch_w = params["branch_w"]
    if not isinstance(branch_w, (int, float)) or isinstance(branch_w, bool):
        raise ParameterError(f"branch_w = {branch_w!r} is not a number")
    branch = round(branch_w / w)
    if abs(branch * w - branch_w) > 1e-9:
        raise ParameterError(f"branch_w = {branch_w}: not a whole number of fingers of {w:g} um")
    if branch < 2:
        raise ParameterError(f"branch_w = {branch_w}: under one pair of fingers of {w:g} um")
    if branch % 2:
        raise ParameterError(f"branch_w = {branch_w}: {branch} fingers of {w:g} um, which do not pair about a drain")
    if fingers // 2 % 2 and branch // 2 % 2:
        raise ParameterError(f"branch_w = {branch_w}: XN1 and XN0 have {branch // 2} and {fingers // 2} pairs "
                             f"of fingers (mirror_fingers = {fingers}), and two odd counts have no common centre")
    return fingers // 2, branch // 2, w


class MirrorPair:
    """XN0 and XN1 in one row of interleaved fingers on a common source, with dummies and a p+ ring."""

    def __init__(self, params):
        xn0, xn1, w = _segments(params)
        self.order = segment_order(xn0, xn1)
        _whole("mirror_dummies", params["mirror_dummies"], 1)
        names = {"w": "mirror_w / mirror_fingers", "l": "mirror_l", "dummies": "mirror_dummies"}
        with _named(names):
            self.row = FetRow(MIRROR, round(w, 6), params["mirror_l"], fingers=2 * len(self.order),
                              dummies=params["mirror_dummies"])
        with _named({"width": "ring_width"}):
            self.ring = GuardRing("ptap", params["ring_width"])

    def finger_device(self, index):
        offset = index - self.row.dummies
        if 0 <= offset < 2 * len(self.order):
            return self.order[offset // 2]
        return None

    def strip_device(self, index):
        """Device whose drain the strip is, or None for a source strip."""
        offset = index - self.row.dummies
        if 0 <= offset <= 2 * len(self.order) and offset % 2:
            return self.order[offset // 2]
        return None

    def draw(self):
        row = self.row
        cell = Cell("pair")
        total = row.total
        heads = ["bottom" if self.finger_device(index) is None else "top" for index in range(total)]
        pcs = row.draw(cell, 0, 0, heads)
        half = CONTACT // 2
        low = row.w_nm + LOW_BUS
        high = row.w_nm + HIGH_BUS

        drains = {0: [], 1: []}
        for index in range(total + 1):
            device = self.strip_device(index)
            if device is not None:
                drains[device].append(row.sd_centre(0, index))
        self.vbp = (drains[1][0], low)
        self.iref = (drains[0][-1], high)
        iref_bus = Rect(row.strip_m1(drains[0][0], 0).x1, high - HALF, row.strip_m1(drains[0][-1], 0).x2, high + HALF)
        self.inner = Rect(0, -BUS_FAR, row.width(), iref_bus.y2).grown(RING_SPACE)
        source_bus = Rect(self.inner.x1, -BUS_FAR, self.inner.x2, -BUS_FAR + STRAP)

        # sources down, drains up
        active = [index for index in range(total) if heads[index] == "top"]
        gate_low, gate_high = pcs[active[0]].y1, pcs[active[0]].y2
        for index in range(total + 1):
            xc = row.sd_centre(0, index)
            strip = row.strip_m1(xc, 0)
            device = self.strip_device(index)
            if device is None:
                cell.paint("m1", Rect(strip.x1, source_bus.y1, strip.x2, strip.y2))
            elif device == 0:
                # XN0 is the diode, so its drain lines take the gate strap where they cross it
                cell.paint("m1", Rect(strip.x1, strip.y1, strip.x2, iref_bus.y2))
                cell.paint("mcon", Rect(xc - half, gate_low, xc + half, gate_high))
            else:
                cell.paint("m1", Rect(strip.x1, strip.y1, strip.x2, low))
                via1(cell, xc, low)

        # gate strap
        cell.paint("li", Rect(pcs[active[0]].x1 - LI_END, gate_low, pcs[active[-1]].x2 + LI_END, gate_high))

        # dummy segments tied off
        for index in range(total):
            if heads[index] == "top":
                continue
            pc = pcs[index]
            xc = row.sd_centre(0, index)
            cell.paint("li", Rect(xc - half, pc.y1, row.sd_centre(0, index + 1) + half, pc.y2))
            cell.paint("li", Rect(xc - half, pc.y1, xc + half, CONTACT_INSET + TIE_DOWN))

        cell.paint("m1", iref_bus)
        cell.paint("m2", Rect(drains[1][0] - HALF, low - HALF, drains[1][-1] + HALF, low + HALF))
        cell.paint("m1", source_bus)
        self.outer = self.ring.draw(cell, self.inner)
        self.gates = [(self.finger_device(index), row.gate(0, 0, index)) for index in range(total)]
        return cell


def _legs(cell, bus, y, count=3):
    """Met1 legs from a bus to the ring side at y."""
    span = bus.width - STRAP
    for step in range(count):
        x = bus.x1 + _snap(span * step // (count - 1))
        cell.paint("m1", Rect(x, min(y, bus.y1), x + STRAP, max(y, bus.y2)))


def draw(params=dac9.BIAS):
    """The cell and its manifest; nothing is written."""
    pair = MirrorPair(params)
    _whole("diode_fingers", params["diode_fingers"], 1)
    _whole("decap_fingers", params["decap_fingers"], 1)
    names = {"w": "diode_w", "l": "diode_l", "fingers": "diode_fingers", "dummies": "diode_dummies",
             "width": "ring_width"}
    with _named(names):
        diode_row = FetRow(DIODE, params["diode_w"], params["diode_l"], params["diode_fingers"],
                           dummies=params["diode_dummies"])
        diode_cell, diode_manifest = row_cell("diode", diode_row, params["ring_width"])
    with _named({"w": "decap_w", "l": "decap_l", "fingers": "decap_fingers", "width": "ring_width"}):
        decap_row = FetRow(DECAP, params["decap_w"], params["decap_l"], params["decap_fingers"], dummies=0)
        decap_cell, decap_manifest = row_cell("decap", decap_row, params["ring_width"])
    pair_cell = pair.draw()
    cell = Cell(params["name"])

    # pair at the origin, the two n-well rings above it with their bottom edges level
    _place(cell, pair_cell, 0, 0)
    base = pair.outer.y2 + BLOCK_GAP
    diode_outer = _from_um(diode_manifest["rings"][0]["outer"])
    decap_outer = _from_um(decap_manifest["rings"][0]["outer"])
    diode_at = (pair.outer.x1 - diode_outer.x1, base - diode_outer.y1)
    decap_at = (diode_outer.x2 + diode_at[0] + WELL_GAP - decap_outer.x1, base - decap_outer.y1)
    rings = {"pair": ("ptap", "VSS", pair.outer, pair.inner)}
    ports = {}
    for name, part, manifest, at in (("diode", diode_cell, diode_manifest, diode_at),
                                     ("decap", decap_cell, decap_manifest, decap_at)):
        _place(cell, part, *at)
        ring = manifest["rings"][0]
        rings[name] = ("ntap", "VDDA", _moved(_from_um(ring["outer"]), *at), _moved(_from_um(ring["inner"]), *at))
        ports[name] = {label.text: _moved(label.rect, *at) for label in part.labels}
    diode_outer, diode_inner = rings["diode"][2:]
    decap_outer, decap_inner = rings["decap"][2:]

    # one n-well under both rings, and the rings joined in met1
    low = max(diode_outer.y1, decap_outer.y1)
    high = min(diode_outer.y2, decap_outer.y2)
    cell.paint("nwell", Rect(diode_outer.x2, low - NWELL_TAP, decap_outer.x1, high + NWELL_TAP))
    cell.paint("m1", Rect(diode_outer.x2, low, decap_outer.x1, high))

    # diode gate to its drain, source to the ring
    gate, drain = ports["diode"]["G"], ports["diode"]["D"]
    cell.paint("m1", Rect(gate.x1, gate.y1, gate.x2, drain.y2))
    cell.paint("m1", Rect(gate.x1, drain.y1, drain.x1, drain.y2))
    diode_via = (_snap((gate.x1 + gate.x2) // 2), _snap((drain.y1 + drain.y2) // 2))
    via1(cell, *diode_via)
    _legs(cell, ports["diode"]["S"], diode_inner.y1)

    # decap drain and source to the ring
    _legs(cell, ports["decap"]["D"], decap_inner.y2)
    _legs(cell, ports["decap"]["S"], decap_inner.y1)
    gate = ports["decap"]["G"]
    decap_via = (_snap((gate.x1 + gate.x2) // 2), _snap((gate.y1 + gate.y2) // 2))
    via1(cell, *decap_via)

    # VBP and IREF in met2, out to the sides along the gap between the rings
    left = min(pair.outer.x1, diode_outer.x1)
    right = max(pair.outer.x2, decap_outer.x2)
    track = pair.outer.y2 + BLOCK_GAP // 2
    x, y = pair.vbp
    cell.paint("m2", Rect(x - HALF, y - HALF, x + HALF, track + HALF))
    cell.paint("m2", Rect(left, track - HALF, x + HALF, track + HALF))
    x, y = diode_via
    cell.paint("m2", Rect(x - HALF, track - HALF, x + HALF, y + HALF))
    cell.paint("m2", Rect(x - HALF, y - HALF, decap_via[0] + HALF, y + HALF))
    cell.paint("m2", Rect(decap_via[0] - HALF, y - HALF, decap_via[0] + HALF, decap_via[1] + HALF))
    x, y = pair.iref
    via1(cell, x, y)
    cell.paint("m2", Rect(x - HALF, y - HALF, x + HALF, track + HALF))
    cell.paint("m2", Rect(x - HALF, track - HALF, right, track + HALF))

    cell.port("IREF", "m2", Rect(right - STRAP, track - HALF, right, track + HALF))
    cell.port("VBP", "m2", Rect(left, track - HALF, left + STRAP, track + HALF))
    cell.port("VDDA", "m1", Rect(decap_outer.x1, decap_inner.y2, decap_outer.x2, decap_outer.y2))
    cell.port("VSS", "m1", Rect(pair.outer.x1, pair.outer.y1, pair.outer.x2, pair.inner.y1))

    parts = {"diode": (diode_row, diode_manifest, diode_at), "decap": (decap_row, decap_manifest, decap_at)}
    return cell, _manifest(params, cell, pair, parts, rings)


def _manifest(params, cell, pair, parts, rings):
    primitives = []
    for name, (kind, net, outer, inner) in rings.items():
        bbox = outer.grown(NWELL_TAP) if kind == "ntap" else outer
        primitives.append({"name": name, "kind": "fet_row", "ring": f"{name}_ring", "bbox": bbox.um()})

    devices = []
    row = pair.row
    for index, (device, gate) in enumerate(pair.gates):
        devices.append({"name": f"pair_f{index}", "primitive": "pair", "device": MIRROR,
                        "instance": None if device is None else f"XN{device}",
                        "role": "dummy" if device is None else "unit", "w": row.w, "l": row.l,
                        "gates": [gate.um()]})
    for name, (fet, part, (dx, dy)) in parts.items():
        for index, entry in enumerate(part["devices"]):
            instance = "XC0" if name == "decap" else f"XP{index - fet.dummies}"
            devices.append({"name": f"{name}_f{index}", "primitive": name, "device": fet.device,
                            "instance": instance if entry["role"] == "unit" else None, "role": entry["role"],
                            "w": fet.w, "l": fet.l,
                            "gates": [_moved(_from_um(box), dx, dy).um() for box in entry["gates"]]})

    centroids = {}
    for device, gate in pair.gates:
        if device is not None:
            centroids.setdefault(f"XN{device}", []).append((gate.x1 + gate.x2) / 2000)
    box = cell.bbox()
    return {
        "cell": params["name"],
        "grid_um": 0.005,
        "generator": "siacell.bias.draw",
        "parameters": dict(params),
        "segments": ["XN0" if device == 0 else "XN1" for device in pair.order],
        "centroids": {instance: round(sum(xs) / len(xs), 4) for instance, xs in centroids.items()},
        "primitives": primitives,
        "devices": devices,
        "rings": [{"name": f"{name}_ring", "kind": kind, "net": net, "outer": outer.um(), "inner": inner.um()}
                  for name, (kind, net, outer, inner) in rings.items()],
        "bbox": box.um(),
    }


def schematic(params=dac9.BIAS):
    return templates.get_template("dac9_bias.spice.j2").render(params)


def build(outdir, params=dac9.BIAS):
    """Layout, manifest and schematic in outdir; returns Magic's drc count."""
    cell, manifest = draw(params)
    return magic.build(cell, manifest, outdir, schematic(params))
