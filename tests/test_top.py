import json

import pytest

from siacell import dac9, top
from siacell.magic import Cell, ParameterError, Rect

MACRO = "tests/cases/top/macro.json"


@pytest.fixture(scope="module")
def parts():
    return top.subcells()


@pytest.fixture(scope="module")
def placed(parts):
    block = top.Top(MACRO)
    cell = block.draw(parts)
    return block, cell


def macro_copy(tmp_path, change):
    data = json.loads(open(MACRO).read())
    change(data)
    path = tmp_path / "macro.json"
    path.write_text(json.dumps(data))
    return path


def test_mirrored_placement():
    cell = Cell("part")
    cell.port("A", "m2", Rect(200, 0, 400, 100))
    placed = top.Placed(cell, 1000, 50, mirror=True)
    assert placed.point(200, 5) == (800, 55)
    assert placed.port("A") == Rect(600, 50, 800, 150)
    assert top.Placed(cell, 1000, 50).port("A") == Rect(1200, 50, 1400, 150)


def test_missing_macro_manifest(tmp_path):
    with pytest.raises(ParameterError, match="no macro manifest"):
        top.load_macro(tmp_path / "none.json")


def test_garbled_macro_manifest(tmp_path):
    path = tmp_path / "macro.json"
    path.write_text('{"bbox": [0, 0, 68')
    with pytest.raises(ParameterError, match="unreadable"):
        top.load_macro(path)


def test_macro_without_a_pin(tmp_path):
    path = macro_copy(tmp_path, lambda data: data["pins"].pop("EN5"))
    with pytest.raises(ParameterError, match="no pin EN5"):
        top.load_macro(path)


def test_macro_off_its_origin(tmp_path):
    path = macro_copy(tmp_path, lambda data: data.update(bbox=[0.46, 0, 68.46, 16.32]))
    with pytest.raises(ParameterError, match="origin"):
        top.load_macro(path)


def test_pin_off_its_edge(tmp_path):
    def lift(data):
        data["pins"]["EN3"][0]["rect"][1] = 0.1
    _, height, pins = top.load_macro(macro_copy(tmp_path, lift))
    with pytest.raises(ParameterError, match="EN3 has no met2 shape on the south edge"):
        top._edge_pin(pins, "EN3", "south", height)


def clearance(x_a, x_b, y_b=(0, 1000), nets=("A", "B")):
    block = top.Top.__new__(top.Top)
    block.cell = Cell("t")
    block.lines = []
    block.line(nets[0], "m3", x_a, 0, 1000, 330)
    block.line(nets[1], "m3", x_b, *y_b, 330)
    block.check_lines()


def test_lines_at_the_clearance():
    clearance(0, 330 + 360)
    clearance(330 + 360, 0)


def test_lines_just_inside_the_clearance():
    for a, b in ((0, 330 + 355), (330 + 355, 0)):
        with pytest.raises(top.ClearanceError, match="355 nm apart"):
            clearance(a, b)


def test_lines_of_one_net_may_touch():
    clearance(0, 100, nets=("A", "A"))


def test_lines_apart_in_y():
    clearance(0, 0, y_b=(1360, 2000))
    with pytest.raises(top.ClearanceError):
        clearance(0, 0, y_b=(1355, 2000))


def test_no_macro_place_clears_the_wires(tmp_path, parts, monkeypatch):
    def crowd(data):
        # an enable pin over the strap of VDDD: no shift parts them
        data["pins"]["EN1"][0]["rect"][0] = data["pins"]["VDDD"][0]["rect"][0] + 0.6
        data["pins"]["EN1"][0]["rect"][2] = data["pins"]["VDDD"][0]["rect"][0] + 0.88
    monkeypatch.setattr(top, "subcells", lambda: parts)
    with pytest.raises(ParameterError, match="no macro place within 4 shifts"):
        top.place(macro_copy(tmp_path, crowd), tries=4)


def test_ports_are_the_schematic_ports(placed):
    _, cell = placed
    header = next(line for line in dac9.schematic().splitlines() if line.startswith(".subckt dac9 "))
    names = header.split()[2:]
    assert [label.text for label in sorted({label.port: label for label in cell.labels}.values(),
                                           key=lambda label: label.port)] == names


def test_each_drain_track_joins_its_cell_to_its_unit(placed):
    block, cell = placed
    gen = block.array_gen
    for k in range(block.units):
        drain = block.cells[k].port("D")
        xd = (drain.x1 + drain.x2) // 2
        unit_x = [block.array.point(gen.line_x(column, k), 0)[0]
                  for column in range(1, gen.columns - 1) if k in gen.column_lines(column)]
        tracks = [rect for layer, rect in cell.shapes if layer == "m3" and rect.height == 330 and rect.width > 330
                  and rect.x1 <= xd <= rect.x2]
        assert any(any(rect.x1 <= x <= rect.x2 for x in unit_x) for rect in tracks), f"D{k}"


def test_row_of_eight_cells_in_ring_order(placed):
    block, _ = placed
    xs = [block.cells[k].port("D").x1 for k in range(block.units)]
    assert xs == sorted(xs)
    assert block.clock.port("CLK0").x1 < block.cells[4].port("D").x1
    assert block.cells[3].port("D").x1 < block.clock.port("CLK1").x1

