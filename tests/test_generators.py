import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from siacell import dac9, gallery
from siacell.__main__ import main
from siacell.array import ROW_GAP, CommonCentroidArray
from siacell.magic import ParameterError, Rect, nm
from siacell.primitives import (CONTACT_INSET, HEAD_GAP, LI_END, FetRow, GuardRing, centroids, check_pattern,
                                mirror_pattern, row_cell, strip_nets)
from siacell.spice import templates

ROOT = Path(__file__).resolve().parent.parent


def array(**changes):
    return dict(dac9.ARRAY, **changes)


def test_pfet_length_under_limit():
    FetRow("pfet_01v8_lvt", 1.0, 0.35, 2)
    with pytest.raises(ParameterError, match=r"^l = 0.345 um"):
        FetRow("pfet_01v8_lvt", 1.0, 0.345, 2)


def test_nfet_width_under_limit():
    FetRow("nfet_01v8_lvt", 0.42, 0.15, 2)
    with pytest.raises(ParameterError, match=r"^w = 0.415 um"):
        FetRow("nfet_01v8_lvt", 0.415, 0.15, 2)


def test_off_grid():
    with pytest.raises(ParameterError, match=r"^w = 5.002 um is off the 0.005 um grid"):
        FetRow("pfet_01v8_lvt", 5.002, 5.0, 2)
    with pytest.raises(ParameterError, match=r"^l = 5.0001 um is off"):
        FetRow("pfet_01v8_lvt", 5.0, 5.0001, 2)
    with pytest.raises(ParameterError, match="off the"):
        Rect(0, 0, 12, 10)


def test_wrong_kit_device():
    with pytest.raises(ParameterError, match="^device = 'nokit_pfet'"):
        FetRow("nokit_pfet", 1.0, 1.0, 2)


def test_ring_kind_and_width():
    with pytest.raises(ParameterError, match="^kind = 'nwell'"):
        GuardRing("nwell")
    with pytest.raises(ParameterError, match="^width = 0.4 um"):
        GuardRing("ntap", 0.4)
    GuardRing("ntap", 0.41)


def test_units_the_pattern_cannot_place():
    with pytest.raises(ParameterError, match="^segments = 3"):
        CommonCentroidArray(**array(segments=3))
    with pytest.raises(ParameterError, match="^units = 1"):
        CommonCentroidArray(**array(units=1))
    with pytest.raises(ParameterError, match="^pattern: units hold"):
        check_pattern([[0, 1], [0, 0]], 2, 2)
    with pytest.raises(ParameterError, match="^pattern: unit 2"):
        check_pattern([[0, 1], [2, 0]], 2, 2)


def test_mirror_pattern_centroids_coincide():
    for units, segments in [(8, 4), (8, 2), (16, 4), (4, 6)]:
        pattern = mirror_pattern(units, segments)
        check_pattern(pattern, units, segments)
        assert set(centroids(pattern).values()) == {((units - 1) / 2, (segments - 1) / 2)}


def test_nothing_written_on_bad_parameters(tmp_path):
    out = tmp_path / "dac9_array"
    with pytest.raises(ParameterError, match="^l = 0.3 um"):
        dac9.build_array(out, array(l=0.3))
    assert not out.exists()


def test_nm_rounding():
    assert nm(5.0) == 5000
    assert nm(0.345) == 345
    assert nm(10.68) == 10680


def test_schematic_devices_and_ports():
    text = dac9.array_schematic()
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 32
    assert all(" w=10 l=5" in line for line in devices)
    assert ".subckt dac9_array VDDA VBP D0 D1 D2 D3 D4 D5 D6 D7" in text
    assert sum(line.split()[1] == "D3" for line in devices) == 4


def test_manifest_names_every_segment():
    generator = CommonCentroidArray(**dac9.ARRAY)
    generator.draw()
    devices = generator.manifest["devices"]
    units = [d for d in devices if d["role"] == "unit"]
    assert len(units) == 32 and len(devices) == 10 * 6
    assert generator.manifest["primitives"][0]["ring"] == "ring"


CASES = ROOT / "tests" / "cases" / "drawn"


def refused_cases():
    tables = tomllib.loads((CASES / "refused.toml").read_text())
    return [(kind, entry) for kind in ("row", "array") for entry in tables[kind]]


def test_drawn_cases_are_the_signoff_cells():
    cases = gallery.load_cases(CASES / "cells.toml")
    config = tomllib.loads((ROOT / "signoff" / "drawn_cells.toml").read_text())
    assert config["library"]["cells"] == list(cases)
    assert len(cases) >= 12


def test_drawn_cases_cover_the_review():
    cases = gallery.load_cases(CASES / "cells.toml")
    kinds = {(kind, params["device"]) for kind, params in cases.values()}
    assert {("row", "pfet_01v8_lvt"), ("row", "nfet_01v8_lvt"), ("row", "pfet_01v8"), ("array", "pfet_01v8_lvt"),
            ("array", "pfet_01v8")} <= kinds
    rows = [params for kind, params in cases.values() if kind == "row"]
    assert any(row["fingers"] % 2 and row["dummies"] == 0 for row in rows)
    assert any(row["fingers"] % 2 == 0 and row["dummies"] > 0 for row in rows)
    assert any(row["fingers"] % 2 and row["dummies"] > 1 for row in rows)
    assert any(row["fingers"] == 1 and row["dummies"] > 0 for row in rows)
    assert any(params["l"] < 0.33 for kind, params in cases.values() if kind == "array")
    assert any(round(params["l"] * 1000) % 10 == 5 for kind, params in cases.values() if kind == "array")
    assert any(round(params["w"] * 1000) % 10 == 5 for kind, params in cases.values() if kind == "array")
    assert any(round(row["l"] * 1000) % 10 == 5 for row in rows)


@pytest.mark.parametrize("name", list(gallery.load_cases(CASES / "cells.toml")))
def test_drawn_case_on_grid(name):
    # every shape is a Rect, which refuses a coordinate off the 5 nm grid
    kind, params = gallery.load_cases(CASES / "cells.toml")[name]
    if kind == "row":
        row_cell(name, FetRow(**params))
    else:
        CommonCentroidArray(name=name, **params).draw()


@pytest.mark.parametrize("kind, entry", refused_cases(), ids=lambda value: None)
def test_refused_parameters_write_nothing(tmp_path, kind, entry):
    params = {key: value for key, value in entry.items() if key != "refused"}
    out = tmp_path / "refused"
    with pytest.raises(ParameterError) as error:
        gallery.build_case({"refused": (kind, params)}, "refused", out)
    assert str(error.value).startswith(entry["refused"])
    assert not out.exists()


def test_command_refuses_with_the_parameter(tmp_path, capsys):
    cases = tmp_path / "cases.toml"
    cases.write_text('[[row]]\nname = "short"\ndevice = "nfet_01v8_lvt"\nw = 1.0\nl = 8.005\nfingers = 2\n')
    assert main(["short", "--cases", str(cases), "--out", str(tmp_path / "build")]) == 2
    assert capsys.readouterr().err.startswith("siacell: l = 8.005 um is over the 8.0 um")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[[row]\n", "not TOML"),
    ('[[row]]\nname = "a"\ndevice = "nfet_01v8_lvt"\nw = 1.0\nl = 0.15\nfinger = 2\n', "unknown keys finger"),
    ('[[row]]\ndevice = "nfet_01v8_lvt"\nw = 1.0\nl = 0.15\n', "name None"),
    ('[[row]]\nname = "a"\ndevice = "nfet_01v8_lvt"\nw = 1.0\nl = 0.15\n' * 2, "name a is taken"),
    ('[[row]]\nname = "row_p_small"\ndevice = "nfet_01v8_lvt"\nw = 1.0\nl = 0.15\n', "name row_p_small is taken"),
    ('[[row]]\nname = "a"\ndevice = "nfet_01v8_lvt"\nw = 1.0\n', "device, w and l"),
    ('[[resistor]]\nname = "a"\n', "unknown tables resistor"),
    ("", "no cases"),
])
def test_garbled_case_file(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(gallery.CaseError, match=message):
        gallery.load_cases(path)


def test_odd_row_ends_on_a_drain():
    row = FetRow("nfet_01v8_lvt", 2.01, 0.15, 5, dummies=0)
    cell, _ = row_cell("odd", row)
    drain_bus = next(label.rect for label in cell.labels if label.text == "D")
    source_bus = next(label.rect for label in cell.labels if label.text == "S")
    to_drain = [rect for layer, rect in cell.shapes if layer == "m1" and rect.y2 == drain_bus.y2 and rect.width < 1000]
    to_source = [rect for layer, rect in cell.shapes if layer == "m1" and rect.y1 == source_bus.y1 and rect.width < 1000]
    assert [rect.x1 for rect in to_drain] == [row.strip_m1(row.sd_centre(0, index), 0).x1 for index in (1, 3, 5)]
    assert [rect.x1 for rect in to_source] == [row.strip_m1(row.sd_centre(0, index), 0).x1 for index in (0, 2, 4)]


@pytest.mark.parametrize("l, left, width, strip", [(0.15, 90, 330, 390), (0.155, 85, 330, 390),
                                                    (0.895, 0, 895, 340), (0.33, 0, 330, 340)])
def test_heads_and_strips_on_the_grid(l, left, width, strip):
    row = FetRow("nfet_01v8_lvt", 1.0, l, 2)
    assert (row.head_left, row.head_width, row.sd) == (left, width, strip)
    # heads of neighbours keep poly.2
    assert row.pitch - row.head_width >= 210


def test_short_array_gates_get_wide_strips():
    for l, strip in [(0.35, 480), (0.355, 480), (0.49, 340), (0.5, 340)]:
        generator = CommonCentroidArray(**array(l=l, w=1.0))
        assert generator.row.sd == strip and generator.row.pitch >= 830


def strip_buses(cell, row):
    """"D" or "S" for each strip, by the bus that its met1 reaches."""
    drain_bus = next(label.rect for label in cell.labels if label.text == "D")
    source_bus = next(label.rect for label in cell.labels if label.text == "S")
    buses = []
    for index in range(row.total + 1):
        strip = row.strip_m1(row.sd_centre(0, index), 0)
        reach = [rect for layer, rect in cell.shapes if layer == "m1" and rect.x1 == strip.x1 and rect.x2 == strip.x2]
        ends = {"D" for rect in reach if rect.y2 == drain_bus.y2} | {"S" for rect in reach if rect.y1 == source_bus.y1}
        assert len(ends) == 1, index
        buses.append(ends.pop())
    return buses


def li_strips(cell, row, contact):
    """Strips whose li1 column the li1 at a poly contact reaches."""
    li = db.Region([db.Box(rect.x1, rect.y1, rect.x2, rect.y2) for layer, rect in cell.shapes if layer == "li"])
    reached = li.merged().interacting(db.Region(db.Box(contact.x1, contact.y1, contact.x2, contact.y2)))
    middle = row.w_nm // 2
    return [index for index in range(row.total + 1)
            if not reached.interacting(db.Region(db.Box(row.sd_centre(0, index) - 5, middle - 5,
                                                        row.sd_centre(0, index) + 5, middle + 5))).is_empty()]


@pytest.mark.parametrize("fingers, dummies, nets", [
    (3, 1, "SSDSDD"), (5, 2, "SSSDSDSDDD"), (1, 1, "SSDD"), (4, 1, "SSDSDSS"), (3, 0, "SDSD")])
def test_row_dummies_take_the_end_strip(fingers, dummies, nets):
    row = FetRow("nfet_01v8_lvt", 1.0, 0.15, fingers, dummies=dummies)
    cell, manifest = row_cell("row", row)
    assert "".join(strip_nets(row)) == nets
    assert "".join(strip_buses(cell, row)) == nets
    for index, device in enumerate(manifest["devices"]):
        if device["role"] == "unit":
            assert (device["drain"], device["gate"], device["source"]) == ("D", "G", "S")
        else:
            assert device["drain"] == device["source"] == nets[index] == nets[index + 1]
            assert device["gate"] == "S"
    assert [device["role"] for device in manifest["devices"]] == ["dummy"] * dummies + ["unit"] * fingers + ["dummy"] * dummies


@pytest.mark.parametrize("fingers, dummies", [(3, 1), (5, 2), (1, 1), (4, 2)])
def test_row_dummy_gates_reach_only_source_strips(fingers, dummies):
    row = FetRow("pfet_01v8", 0.42, 0.15, fingers, dummies=dummies)
    cell, manifest = row_cell("row", row)
    contacts = sorted((rect for layer, rect in cell.shapes if layer == "pc"), key=lambda rect: rect.x1)
    nets = strip_nets(row)
    for index, device in enumerate(manifest["devices"]):
        if device["role"] == "dummy":
            reached = li_strips(cell, row, contacts[index])
            assert reached and {nets[strip] for strip in reached} == {"S"}, index
    # past a drain end the nearest source is the last active strip but one
    if fingers % 2 and dummies:
        assert row.total - dummies - 1 in li_strips(cell, row, contacts[-1])


@pytest.mark.parametrize("fingers, dummies", [(3, 1), (5, 2), (1, 1), (4, 1), (3, 0)])
def test_row_schematic_matches_its_manifest(fingers, dummies):
    # a dummy with drain, gate and source on S drops out of LVS, so the schematic leaves it out
    params = dict(device="nfet_01v8_lvt", w=1.0, l=0.15, fingers=fingers, dummies=dummies)
    _, manifest = row_cell("row", FetRow(**params))
    text = templates.get_template("fet_row.spice.j2").render(params, name="row")
    drawn = sorted((device["drain"], device["gate"], device["source"]) for device in manifest["devices"]
                   if {device["drain"], device["gate"], device["source"]} != {"S"})
    written = sorted(tuple(line.split()[1:4]) for line in text.splitlines() if line.startswith("X"))
    assert written == drawn
    assert all(line.split()[4] == "B" for line in text.splitlines() if line.startswith("X"))


@pytest.mark.parametrize("l", [0.15, 0.295, 0.325, 0.33, 0.35])
def test_array_gate_strap_encloses_the_last_contact(l):
    # li.5: the strap is as tall as the poly contact, so it must pass 0.08 um beyond both ends
    generator = CommonCentroidArray(name="short", device="pfet_01v8", w=0.42, l=l, units=2, segments=2)
    cell = generator.draw()
    row = generator.row
    li = [rect for layer, rect in cell.shapes if layer == "li"]
    for r in range(1, generator.rows - 1):
        y0 = r * (row.w_nm + ROW_GAP)
        contacts = [rect for layer, rect in cell.shapes if layer == "pc" and rect.y1 == y0 + row.w_nm + HEAD_GAP]
        last = max(contacts, key=lambda rect: rect.x2)
        gate = row.gate(0, y0, 2 * generator.columns - 3)
        assert (last.x2 + LI_END > gate.x2) == (l < 0.33)
        straps = [rect for rect in li if (rect.y1, rect.y2) == (last.y1, last.y2) and rect.x1 < last.x1 < rect.x2]
        assert len(straps) == 1
        assert straps[0].x2 - last.x2 == LI_END
        assert all(contact.x1 - straps[0].x1 >= LI_END for contact in contacts)
