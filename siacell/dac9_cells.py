"""Layouts of the unit cell and the clock tree of dac9."""

from . import dac9
from .logic_cell import BAR, NWELL_PTAP, VIA, VIA_END, LogicCell, label_tracks, logic_manifest
from .magic import NM_GRID, ParameterError, Rect, build
from .primitives import CONTACT, HEAD_GAP, LI_END, M1_END, NWELL_TAP, GuardRing, FetRow, via1
from .spice import templates

VIA2 = 280              # magic's via2 area
VIA2_M2_END = 45        # via2.4a past magic's via2 area, along the wire
M3 = 330                # met3 over via2, met3.4
M3_RAIL = 400
M3_SPACE = 300          # met3.2
SWITCH_RING = 0.5
SWITCH_CLEAR = 600      # switch row to its ring
SWITCH_PITCH = 1500    # gate to gate, so that the two met3 gate lines couple little


def via2(cell, xc, yc):
    half = VIA2 // 2
    cell.paint("m2", Rect(xc - half - VIA2_M2_END, yc - half, xc + half + VIA2_M2_END, yc + half))
    cell.paint("via2", Rect(xc - half, yc - half, xc + half, yc + half))
    cell.paint("m3", Rect(xc - M3 // 2, yc - M3 // 2, xc + M3 // 2, yc + M3 // 2))


def schematic(template, params):
    return templates.get_template(template).render(params).strip() + "\n"


def clock_cell(params=dac9.CLOCK, order=dac9.CLOCK_ORDER):
    name = params["name"]
    text = schematic("dac9_clock.spice.j2", params)
    logic = LogicCell(name, text, order)
    drawn = logic.draw()
    cell = drawn.cell
    label_tracks(cell, drawn, ["CLK", "CLK0", "CLK1"])
    cell.port("VDDD", "m1", drawn.supply)
    cell.port("VSS", "m1", drawn.ground)
    manifest = logic_manifest(name, "siacell.dac9_cells.clock_cell", params, drawn)
    return cell, manifest, text


def unit_cell(params=dac9.CELL, order=dac9.CELL_ORDER):
    """The switch pair in an n+ ring on VDDA below the latch and driver in a p+ ring."""
    name = params["name"]
    text = schematic("dac9_cell.spice.j2", params)
    logic = LogicCell(name, text, order, apart=[("GP", "GN")])
    drawn = logic.draw()
    cell = drawn.cell
    gates = {}
    for net in ("GP", "GN"):
        if net not in drawn.tracks:
            raise ParameterError(f"{name}: the logic routes no track for {net}")
        gates[net] = drawn.tracks[net]

    # switch pair: OUTP, D and OUTN strips, gates GP and GN
    row = FetRow("pfet_01v8_lvt", params["switch_w"], params["switch_l"], fingers=2, dummies=0,
                 pitch_min=SWITCH_PITCH)
    first_gate = _common(gates["GP"], gates["GN"], row.pitch)
    x0 = first_gate - row.sd - row.l_nm // 2 // NM_GRID * NM_GRID
    ring = GuardRing("ntap", SWITCH_RING)
    ring_width = ring.width_nm
    heads = row.w_nm + HEAD_GAP + CONTACT + VIA
    well_gap = NWELL_TAP + NWELL_PTAP
    y0 = drawn.ring.y1 - well_gap - ring_width - SWITCH_CLEAR - heads
    pcs = row.draw(cell, x0, y0, ["top", "top"])
    inner = Rect(x0, y0, x0 + row.width(), y0 + heads).grown(SWITCH_CLEAR)
    outer = ring.draw(cell, inner)

    # gates up to the driver's tracks in met3
    for pc, net in zip(pcs, ("GP", "GN")):
        xc = (pc.x1 + pc.x2) // 2
        cell.paint("li", Rect(pc.x1, pc.y1 - LI_END, pc.x2, pc.y2 + LI_END))
        cell.paint("mcon", pc)
        yc = (pc.y1 + pc.y2) // 2 + VIA // 2
        cell.paint("m1", Rect(xc - BAR // 2, pc.y1 - M1_END, xc + BAR // 2, yc + VIA // 2 + VIA_END))
        via1(cell, xc, yc, m1_along="y")
        via2(cell, xc, yc)
        level = _level_over(gates[net], xc)
        via2(cell, xc, level)
        cell.paint("m3", Rect(xc - M3 // 2, yc - M3 // 2, xc + M3 // 2, level + M3 // 2))

    # outputs on met3 rails across the cell, the drain down to the bottom edge
    box = Rect(min(outer.x1, drawn.ring.x1), outer.y1, max(outer.x2, drawn.ring.x2), drawn.ring.y2)
    rails = {}
    for index, net in ((0, "OUTP"), (2, "OUTN")):
        xc = row.sd_centre(x0, index)
        yc = y0 + (row.w_nm // 4 if net == "OUTP" else 3 * row.w_nm // 4) // NM_GRID * NM_GRID
        via1(cell, xc, yc, m1_along="y")
        via2(cell, xc, yc)
        rail = Rect(box.x1, yc - M3_RAIL // 2, box.x2, yc + M3_RAIL // 2)
        cell.paint("m3", rail)
        rails[net] = rail
    if rails["OUTN"].y1 - rails["OUTP"].y2 < M3_SPACE:
        raise ParameterError(f"switch_w = {params['switch_w']} um leaves no room for two output rails")
    xd = row.sd_centre(x0, 1)
    yd = y0 + row.w_nm // 2 // NM_GRID * NM_GRID
    via1(cell, xd, yd, m1_along="y")
    drain = Rect(xd - VIA // 2, outer.y1 - NWELL_TAP, xd + VIA // 2, yd)
    cell.paint("m2", drain)

    cell.port("D", "m2", Rect(drain.x1, drain.y1, drain.x2, drain.y1 + VIA))
    cell.port("OUTP", "m3", rails["OUTP"])
    cell.port("OUTN", "m3", rails["OUTN"])
    label_tracks(cell, drawn, ["EN", "CLK", "RST_N"])
    cell.port("VDDA", "m1", Rect(outer.x1, outer.y1, outer.x2, inner.y1))
    cell.port("VDDD", "m1", drawn.supply)
    cell.port("VSS", "m1", drawn.ground)
    manifest = logic_manifest(name, "siacell.dac9_cells.unit_cell", params, drawn,
                              rings=[("switches", "switch_ring", "ntap", "VDDA", outer, inner)])
    return cell, manifest, text


def _common(first, second, pitch):
    """The first gate's centre, under a piece of the first track, with the second gate a pitch
    to its right under a piece of the second."""
    margin = VIA2 // 2 + VIA2_M2_END
    for _, a1, a2 in first:
        for _, b1, b2 in second:
            low, high = max(a1, b1 - pitch) + margin, min(a2, b2 - pitch) - margin
            if high >= low:
                return (low + high) // (2 * NM_GRID) * NM_GRID
    raise ParameterError("the GP and GN tracks leave no place for the switch gates below them")


def _level_over(pieces, x):
    for level, x1, x2 in pieces:
        if x1 + VIA // 2 <= x <= x2 - VIA // 2:
            return level
    raise ParameterError(f"no track piece over x = {x} nm")


def build_clock(outdir, params=dac9.CLOCK):
    cell, manifest, text = clock_cell(params)
    return build(cell, manifest, outdir, text)


def build_unit(outdir, params=dac9.CELL):
    cell, manifest, text = unit_cell(params)
    return build(cell, manifest, outdir, text)
