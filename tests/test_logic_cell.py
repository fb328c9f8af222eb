import pytest

from siacell import dac9
from siacell.logic_cell import M1_SPACE, LogicCell, _gap, read_netlist
from siacell.magic import ParameterError
from siacell.spice import templates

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


def routes(cell):
    for total in range(13):
        for channel in range(total, -1, -1):
            for above in range(total - channel, -1, -1):
                cell.layout(channel, above, total - channel - above)
                chosen = cell.route(set(cell.ports))
                if chosen:
                    return chosen
    raise AssertionError(cell.failure)


@pytest.mark.parametrize("name, text, order", [
    ("gates", GATES, GATES_ORDER),
    ("dac9_cell", templates.get_template("dac9_cell.spice.j2").render(dac9.CELL), dac9.CELL_ORDER),
])
def test_every_pin_on_its_track_and_bars_apart(name, text, order):
    cell = LogicCell(name, text, order)
    chosen = routes(cell)
    for pin in cell.pins():
        if pin.net in (cell.supply, cell.ground) or pin.net not in chosen:
            continue
        _, pieces, _, vias = chosen[pin.net]
        levels = [level for column, level in vias if column == pin.column]
        assert levels, f"{pin.net} has no via at column {pin.column}"
        for level in levels:
            assert any(level == piece and x1 < cell.x(pin.column) < x2 for piece, x1, x2 in pieces)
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


def test_crossed_gate_pair_takes_two_levels():
    # D and F cross between the two rows, so one of them needs a second level
    cell = LogicCell("gates", GATES, GATES_ORDER)
    chosen = routes(cell)
    assert any(len(pieces) == 2 for _, pieces, _, _ in chosen.values())


def test_no_routing_in_too_few_levels():
    cell = LogicCell("dac9_cell", templates.get_template("dac9_cell.spice.j2").render(dac9.CELL),
                     dac9.CELL_ORDER)
    with pytest.raises(ParameterError, match="no routing with 0 track levels"):
        cell.draw(max_levels=0)
