import tomllib
from functools import cache

import pytest

from siacell import dac9, gallery
from siacell.logic_cell import M1_SPACE, LogicCell, _gap, read_netlist
from siacell.magic import ParameterError, Rect
from siacell.tech import DEVICES, RULES
from siacell.spice import ROOT, templates

INVERTERS = """* two inverters
.subckt pair A Y Z VDDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2 Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 Z Y VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends pair
"""

# a latch's two transmission gates, paired so that each column is one clock phase
GATES = """.subckt gates D Q CK CKB VDDD VSS
XTN Q CK D VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XTP Q CKB D VDDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XFN Q CKB F VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XFP Q CK F VDDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XIN F Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XIP F Q VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XCN CKB CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XCP CKB CK VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends gates
"""
GATES_ORDER = [("CP", "CN"), ("TP", "FN"), ("FP", "TN"), ("IP", "IN")]


def test_netlist_ports_and_devices():
    ports, devices = read_netlist(INVERTERS, "pair")
    assert ports == ["A", "Y", "Z", "VDDD", "VSS"]
    assert [device.name for device in devices] == ["N1", "P1", "N2", "P2"]
    p1 = devices[1]
    assert (p1.drain, p1.gate, p1.source, p1.body, p1.w, p1.l) == ("Y", "A", "VDDD", "VDDD", 840, 150)
    assert p1.polarity == "p"


@pytest.mark.parametrize("line, message", [
    ("XN3 Z Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15", "not a kit device line"),
    ("XN3 Z Y VSS VSS sky130_fd_pr__nfet_01v8_hvt w=0.42 l=0.15", "nfet_01v8_hvt is not drawn"),
    ("XN3 Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42", "w= and l= only"),
    ("XN3 Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.1525", "off the 0.005 um grid"),
    ("R1 Z Y 1k", "not a kit device line"),
])
def test_netlist_refuses(line, message):
    text = INVERTERS.replace(".ends pair", line + "\n.ends pair")
    with pytest.raises(ParameterError, match=message):
        read_netlist(text, "pair")


def test_netlist_without_the_cell():
    with pytest.raises(ParameterError, match="no subcircuit other"):
        read_netlist(INVERTERS, "other")


def test_inverters_share_the_rail_strip():
    rows = LogicCell("pair", INVERTERS, [("P1", "N1"), ("P2", "N2")]).rows
    assert sorted(column for column in rows["p"] if column % 2) == [1, 3]
    assert rows["p"][2] == "VDDD" and rows["n"][2] == "VSS"


def test_a_break_where_no_strip_is_shared():
    # the output of one inverter beside the output of the other
    rows = LogicCell("pair", INVERTERS, [("P1", "N1"), ("P2", None), (None, "N2")]).rows
    assert sorted(column for column in rows["n"] if column % 2) == [1, 5]
    assert 3 in rows["p"] and 3 not in rows["n"]


@pytest.mark.parametrize("order, message", [
    ([("N1", "P1")], "not a pfet"),
    ([("P1", "N1"), ("P1", "N2")], "names a device twice"),
    ([("P1", "N9")], "not in pair: N9"),
    ([(None, None)], "an empty column"),
])
def test_order_refused(order, message):
    with pytest.raises(ParameterError, match=message):
        LogicCell("pair", INVERTERS, order)


def test_one_row_refused():
    with pytest.raises(ParameterError, match="a pfet row and an nfet row"):
        LogicCell("pair", INVERTERS, [("P1", None), ("P2", None)])


def test_strip_on_the_wrong_rail_refused():
    text = INVERTERS.replace("XN1 Y A VSS VSS", "XN1 Y A VDDD VSS")
    with pytest.raises(ParameterError, match="the n row has a strip on VDDD"):
        LogicCell("pair", text, [("P1", "N1")])


def test_body_and_rail_gates_refused():
    with pytest.raises(ParameterError, match="body on VSS"):
        LogicCell("pair", INVERTERS.replace("VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\nXN2",
                                            "VDDD VSS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\nXN2"),
                  [("P1", "N1")])
    with pytest.raises(ParameterError, match="gate tied to a rail"):
        LogicCell("pair", INVERTERS.replace("XN2 Z Y VSS", "XN2 Z VDDD VSS"), [("P2", "N2")])


LOGIC_CASES = ROOT / "tests" / "cases" / "logic" / "cells.toml"
CROSSED = gallery.load_cases(LOGIC_CASES)


def dac9_cell():
    return LogicCell("dac9_cell", templates.get_template("dac9_cell.spice.j2").render(dac9.CELL),
                     dac9.CELL_ORDER, apart=[("GP", "GN")])


def case_cell(name):
    params = CROSSED[name][1]
    return LogicCell(name, params["schematic"], [tuple(device or None for device in pair)
                                                 for pair in params["order"]])


CELLS = {
    "pair": lambda: LogicCell("pair", INVERTERS, [("P1", "N1"), ("P2", "N2")]),
    "gates": lambda: LogicCell("gates", GATES, GATES_ORDER),
    "dac9_cell": dac9_cell,
    "dac9_clock": lambda: LogicCell("dac9_clock", templates.get_template("dac9_clock.spice.j2").render(dac9.CLOCK),
                                    dac9.CLOCK_ORDER),
    **{name: lambda name=name: case_cell(name) for name in CROSSED},
}


@cache
def fitted(name):
    cell = CELLS[name]()
    layout, chosen = cell.fit()
    return cell, layout, chosen


def jogs(cell, chosen):
    """(net, column) of every bar at a column where its net has no pin."""
    pinned = {(pin.net, pin.column) for pin in cell.pins()}
    return [(net, column) for net, (_, _, bars, _) in chosen.items() for column, _ in bars
            if (net, column) not in pinned]


@pytest.mark.parametrize("name", ["gates", "dac9_cell", *CROSSED])
def test_every_pin_on_its_track_and_bars_apart(name):
    cell, _, chosen = fitted(name)
    for pin in cell.pins():
        if pin.net in (cell.supply, cell.ground) or pin.net not in chosen:
            continue
        vias = chosen[pin.net][3]
        assert any(column == pin.column for column, _ in vias), f"{pin.net} has no via at column {pin.column}"
    for net, (_, pieces, _, vias) in chosen.items():
        for column, level in vias:
            assert any(level == piece and x1 < cell.x(column) < x2 for piece, x1, x2 in pieces), (net, column)
    bars = [(net, column, bar) for net, (_, _, found, _) in chosen.items() for column, bar in found]
    for index, (net, column, bar) in enumerate(bars):
        for other, other_column, other_bar in bars[index + 1:]:
            if other != net and other_column == column:
                assert _gap(bar, other_bar) >= M1_SPACE, (net, other, column)
    for net, (_, pieces, _, _) in chosen.items():
        for other, (_, other_pieces, _, _) in chosen.items():
            if other <= net:
                continue
            for level, x1, x2 in pieces:
                for other_level, a1, a2 in other_pieces:
                    assert level != other_level or x2 + 140 <= a1 or a2 + 140 <= x1, (net, other)


# wire cost (met1 bar heights and met2 piece lengths, nm), extra track levels and every level
@pytest.mark.parametrize("name, cost, layout, levels", [
    ("pair", 7770, (0, 0, 0), [-480, 0, 480, 960, 1440]),
    ("gates", 28000, (1, 0, 0), [-480, 0, 480, 960, 1440]),
    ("dac9_cell", 105390, (0, 2, 0), [-480, 0, 480, 960, 1440, 1920, 2400]),
    ("dac9_clock", 15410, (0, 0, 0), [-960, -480, 0, 480, 960, 1440, 1920, 2400]),
    ("crossed_nand2", 17260, (0, 0, 0), [-480, 0, 480, 960, 1440]),
    ("crossed_aoi21", 26740, (2, 0, 0), [-480, 0, 480, 960, 1440, 1920]),
])
def test_cost_and_levels(name, cost, layout, levels):
    cell, found_layout, chosen = fitted(name)
    assert sum(choice[0] for choice in chosen.values()) == cost
    assert found_layout == layout
    assert cell.levels == levels


def test_crossed_gate_pair_takes_two_levels():
    # D and F cross between the two rows, so one of them needs a second level
    _, _, chosen = fitted("gates")
    assert any(len(pieces) == 2 for _, pieces, _, _ in chosen.values())


def test_uncrossed_cells_take_no_jog():
    for name in ("pair", "gates", "dac9_cell", "dac9_clock"):
        cell, _, chosen = fitted(name)
        assert not jogs(cell, chosen), name


def test_no_routing_in_too_few_levels():
    with pytest.raises(ParameterError, match=r"no routing with 0 track levels \(no tracks for every net within 3000 steps\)$"):
        dac9_cell().draw(max_levels=0)


@pytest.mark.parametrize("name, crossings", [
    ("crossed_nand2", ["B and A cross between order columns 1 (PB, NA) and 2 (PA, NB)"]),
    ("crossed_nor2", ["A and B cross between order columns 1 (PA, NB) and 2 (PB, NA)"]),
    ("crossed_nor2_lvt", ["B and A cross between order columns 1 (PB, NA) and 2 (PA, NB)"]),
    ("crossed_nand3", ["C and A cross between order columns 1 (PC, NA) and 3 (PA, NC)"]),
    ("crossed_aoi21", ["B, A1 and A2 cross between order columns 1 (PB, NA1), 2 (PA1, NA2) and 3 (PA2, NB)"]),
])
def test_crossed_inputs_change_level_at_a_free_column(name, crossings):
    cell, layout, chosen = fitted(name)
    assert cell.crossings() == crossings
    assert jogs(cell, chosen)
    cell.layout(*layout)
    assert cell.route(set(cell.ports)) is None
    assert cell.route(set(cell.ports), jogs=True)


def test_netlist_order_has_no_crossing():
    params = CROSSED["crossed_nand2"][1]
    cell = LogicCell("crossed_nand2", params["schematic"], [("PA", "NA"), ("PB", "NB")])
    assert cell.crossings() == []
    assert not jogs(cell, cell.fit()[1])


def test_refusal_names_the_crossed_inputs():
    with pytest.raises(ParameterError, match=r"crossed_aoi21: no routing with 1 track levels \(no tracks for "
                       r"every net; B, A1 and A2 cross between order columns 1 \(PB, NA1\), 2 \(PA1, NA2\) "
                       r"and 3 \(PA2, NB\)\)"):
        case_cell("crossed_aoi21").draw(max_levels=1)


# a pfet of 0.84 um and one of 0.42 um share the VDDD strip; the nfets the other way round
UNEQUAL = """.subckt unequal A Y Z VDDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2 Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XP2 Z Y VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends unequal
"""


@pytest.mark.parametrize("order, p_heights, n_heights", [
    ([("P1", "N1"), ("P2", "N2")], {0: 840, 2: 420, 4: 420}, {0: 420, 2: 420, 4: 840}),
    ([("P2", "N2"), ("P1", "N1")], {0: 420, 2: 420, 4: 840}, {0: 840, 2: 420, 4: 420}),
])
def test_shared_strip_as_high_as_the_narrower_device(order, p_heights, n_heights):
    cell = LogicCell("unequal", UNEQUAL, order)
    assert {column: cell.strip_height("p", column) for column in (0, 2, 4)} == p_heights
    assert {column: cell.strip_height("n", column) for column in (0, 2, 4)} == n_heights
    cell.layout(0, 0, 0)
    assert (cell.p_top - cell.yp, cell.yn - cell.n_bottom) == (840, 840)
    strips = {(pin.side, pin.column): pin.anchor.height for pin in cell.pins() if pin.column % 2 == 0}
    assert strips == {**{("p", column): height for column, height in p_heights.items()},
                      **{("n", column): height for column, height in n_heights.items()}}


def test_logic_cases_are_signed_off():
    config = tomllib.loads((ROOT / "signoff" / "drawn_cells.toml").read_text())
    assert [cell["name"] for cell in config["cell"]] == list(CROSSED)
    assert {kind for kind, _ in CROSSED.values()} == {"logic"}
    assert not set(CROSSED) & set(gallery.load_cases(ROOT / "tests" / "cases" / "drawn" / "cells.toml"))


def test_logic_case_labels_every_port():
    cell, manifest = gallery.logic_case("crossed_nand3", CROSSED["crossed_nand3"][1])
    assert {label.text: label.layer for label in cell.labels} == {
        "A": "m2", "B": "m2", "C": "m2", "Y": "m2", "VDDD": "m1", "VSS": "m1"}
    assert manifest["rings"][0]["net"] == "VSS"
    assert manifest["primitives"][0]["ring"] == "logic_ring"


@pytest.mark.parametrize("entry, message", [
    ('order = [["PA", "NA"]]\n', "schematic and order are needed"),
    ('order = [["PA", "NA"]]\nschematic = 3\n', "schematic is not a SPICE text"),
    ('order = [["PA"]]\nschematic = ""\n', "order is not a list"),
    ('order = []\nschematic = ""\n', "order is not a list"),
    ('order = [["PA", 1]]\nschematic = ""\n', "order is not a list"),
    ('order = [["PA", "NA"]]\nschematic = ""\nfingers = 2\n', "unknown keys fingers"),
])
def test_garbled_logic_case(tmp_path, entry, message):
    path = tmp_path / "cases.toml"
    path.write_text('[[logic]]\nname = "bad"\n' + entry)
    with pytest.raises(gallery.CaseError, match=message):
        gallery.load_cases(path)


def test_logic_case_without_its_subcircuit():
    params = dict(CROSSED["crossed_nand2"][1])
    with pytest.raises(ParameterError, match="no subcircuit other in the schematic"):
        gallery.logic_case("other", params)


# poly.7, for which sky130A_mr.drc, the kit deck that signoff runs, has no rule: diff past each
# gate along the row, over the gate's whole width
FETS = {device["magic"] for device in DEVICES.values()}
DIFFS = {"pdiff", "ndiff", "pdc", "ndc"}


def short_source_drain(shapes, rule=round(RULES["poly.7"] * 1000)):
    """(gate, side) of every gate with less than rule of diff past it on that side."""
    gates = [rect for layer, rect in shapes if layer in FETS]
    diffs = [rect for layer, rect in shapes if layer in DIFFS]
    if not gates or not diffs:
        raise ValueError("no gate or no diff among the shapes")

    def inside(x, y, rects):
        return any(r.x1 < x < r.x2 and r.y1 < y < r.y2 for r in rects)

    def covered(area):
        xs = sorted({area.x1, area.x2, *(v for r in gates + diffs for v in (r.x1, r.x2) if area.x1 < v < area.x2)})
        ys = sorted({area.y1, area.y2, *(v for r in gates + diffs for v in (r.y1, r.y2) if area.y1 < v < area.y2)})
        return all(inside(x, y, diffs) and not inside(x, y, gates)
                   for x in ((a + b) / 2 for a, b in zip(xs, xs[1:]))
                   for y in ((a + b) / 2 for a, b in zip(ys, ys[1:])))

    return [(gate, side) for gate in gates
            for side, area in (("left", Rect(gate.x1 - rule, gate.y1, gate.x1, gate.y2)),
                               ("right", Rect(gate.x2, gate.y1, gate.x2 + rule, gate.y2)))
            if not covered(area)]


# a 1.68 um pfet of 0.35 um beside one of 0.84 um, the wide diff stopping at the shared strip's centre
STEP = [("pdiff", Rect(-200, 0, 800, 1680)), ("pdiff", Rect(800, 0, 1800, 840)),
        ("pfetlvt", Rect(225, 0, 575, 1680)), ("pfetlvt", Rect(1025, 0, 1375, 840))]


def mirrored(shapes):
    return [(layer, Rect(-rect.x2, rect.y1, -rect.x1, rect.y2)) for layer, rect in shapes]


@pytest.mark.parametrize("shapes, short", [
    (STEP, [(Rect(225, 0, 575, 1680), "right")]),
    (mirrored(STEP), [(Rect(-575, 0, -225, 1680), "left")]),
    ([*STEP, ("pdiff", Rect(800, 840, 825, 1680))], []),
    ([*STEP, ("pdiff", Rect(800, 840, 820, 1680))], [(Rect(225, 0, 575, 1680), "right")]),
    (mirrored([*STEP, ("pdiff", Rect(800, 840, 825, 1680))]), []),
    # a neighbour's gate within the rule is no diff
    ([("ndiff", Rect(0, 0, 1100, 420)), ("nfetlvt", Rect(300, 0, 450, 420)),
      ("nfetlvt", Rect(695, 0, 845, 420))], [(Rect(300, 0, 450, 420), "right"), (Rect(695, 0, 845, 420), "left")]),
])
def test_short_source_drain_finds(shapes, short):
    assert short_source_drain(shapes) == short


@pytest.mark.parametrize("shapes", [[], [("pdiff", Rect(0, 0, 800, 420))], [("pfetlvt", Rect(0, 0, 350, 420))]])
def test_short_source_drain_without_gates_or_diff(shapes):
    with pytest.raises(ValueError, match="no gate or no diff"):
        short_source_drain(shapes)


# two inverters with lvt pfets of 0.35 um, 0.84 um and 0.42 um wide
UNEQUAL_LVT = """.subckt unequal_lvt A Y Z VDDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XN2 Z Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XP2 Z Y VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends unequal_lvt
"""
CELLS["unequal_lvt"] = lambda: LogicCell("unequal_lvt", UNEQUAL_LVT, [("P1", "N1"), ("P2", "N2")])
CELLS["unequal_lvt_swapped"] = lambda: LogicCell("unequal_lvt", UNEQUAL_LVT, [("P2", "N2"), ("P1", "N1")])


@pytest.mark.parametrize("name", list(CELLS))
def test_diff_past_every_gate(name):
    assert short_source_drain(CELLS[name]().draw().cell.shapes) == []


@pytest.mark.parametrize("order", [[("P1", "N1"), ("P2", "N2")], [("P2", "N2"), ("P1", "N1")]])
def test_long_gates_beside_a_narrower_device(order):
    # 0.475 um leaves poly.4 exactly; 0.48 um leaves 70 nm
    LogicCell("unequal_lvt", UNEQUAL_LVT.replace("l=0.35", "l=0.475"), order)
    with pytest.raises(ParameterError, match=r"P1 beside the narrower P2: .* \(70 nm\)"):
        LogicCell("unequal_lvt", UNEQUAL_LVT.replace("l=0.35", "l=0.48"), order)
