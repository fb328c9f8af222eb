import pytest

from siacell import dac9, dac9_cells
from siacell.magic import ParameterError
from siacell.spice import templates


def ports(template, params):
    text = templates.get_template(template).render(params)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return header.split()[2:]


@pytest.fixture(scope="module")
def unit():
    return dac9_cells.unit_cell()


def test_unit_ports_are_the_schematic_ports(unit):
    cell, _, _ = unit
    assert {label.text for label in cell.labels} == set(ports("dac9_cell.spice.j2", dac9.CELL))


def test_unit_drain_on_the_bottom_edge(unit):
    cell, _, _ = unit
    drain = next(label for label in cell.labels if label.text == "D")
    assert drain.layer == "m2"
    assert drain.rect.y1 == cell.bbox().y1


def test_unit_outputs_run_across_the_cell(unit):
    cell, _, _ = unit
    box = cell.bbox()
    for name in ("OUTP", "OUTN"):
        rail = next(label for label in cell.labels if label.text == name).rect
        assert rail.x1 <= box.x1 + 1000 and rail.x2 >= box.x2 - 1000


def test_unit_rings(unit):
    _, manifest, _ = unit
    rings = {ring["name"]: (ring["kind"], ring["net"]) for ring in manifest["rings"]}
    assert rings == {"logic_ring": ("ptap", "VSS"), "switch_ring": ("ntap", "VDDA")}
    assert {primitive["ring"] for primitive in manifest["primitives"]} == set(rings)


def test_unit_schematic_is_the_template(unit):
    _, _, text = unit
    assert text == templates.get_template("dac9_cell.spice.j2").render(dac9.CELL).strip() + "\n"


def test_unit_logic_pfets_are_standard_threshold(unit):
    cell, _, text = unit
    assert {"pfet", "pfetlvt", "nfetlvt"} <= {layer for layer, _ in cell.shapes}
    assert text.count("sky130_fd_pr__pfet_01v8 ") == 12
    assert text.count("sky130_fd_pr__pfet_01v8_lvt ") == 2


def test_unit_with_lvt_logic():
    params = dict(dac9.CELL, p_device="pfet_01v8_lvt", p_l=0.35, clock_p_l=0.35)
    cell, _, text = dac9_cells.unit_cell(params)
    assert "pfet" not in {layer for layer, _ in cell.shapes}
    assert text.count("sky130_fd_pr__pfet_01v8_lvt ") == 14


def test_unit_switch_too_narrow_for_two_rails():
    with pytest.raises(ParameterError, match="no room for two output rails"):
        dac9_cells.unit_cell(dict(dac9.CELL, switch_w=0.84))


def test_clock_ports():
    cell, manifest, _ = dac9_cells.clock_cell()
    assert {label.text for label in cell.labels} == set(ports("dac9_clock.spice.j2", dac9.CLOCK))
    assert [ring["kind"] for ring in manifest["rings"]] == ["ptap"]
