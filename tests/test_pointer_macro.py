import copy
import importlib.util
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
MANIFEST = ROOT / "build" / "dac9_logic" / "dac9_logic.manifest.json"

spec = importlib.util.spec_from_file_location("pointer_gds", ROOT / "flow" / "pointer_gds.py")
pointer_gds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pointer_gds)
PointerGdsError = pointer_gds.PointerGdsError

PORTS = ["CLK", "RST_N", "C0", "C1", "C2", "C3", *(f"EN{k}" for k in range(8)), "VDDD", "VSS"]
DEF_NAMES = ["clk", "rst_n", *(f"c[{k}]" for k in range(4)), *(f"en[{k}]" for k in range(8))]

# tiny die of 20 x 5 um: enables south, the rest north, two straps a supply
WIDTH = 20000
HEIGHT = 5000


def pin_box(name):
    if name.startswith("en["):
        x = 1000 + 2000 * int(name[3])
        return db.Box(x, 0, x + 280, 1000)
    x = 600 + 3000 * DEF_NAMES.index(name)
    return db.Box(x, HEIGHT - 1000, x + 280, HEIGHT)


def strap_boxes(name):
    first = 2000 if name == "VDDD" else 4000
    return [db.Box(x, 0, x + 480, HEIGHT) for x in (first, first + 8000)]


def tiny_gds(path, labels=None, extra=()):
    """A routed-looking top cell as KLayout's DEF reader writes it, with every port on met2."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac9_pointer")
    top.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, WIDTH, HEIGHT))
    pins = top.shapes(layout.layer(69, 16))
    drawing = top.shapes(layout.layer(69, 20))
    texts = top.shapes(layout.layer(69, 5))
    labels = {name: name for name in DEF_NAMES + ["VDDD", "VSS"]} if labels is None else labels
    for name in DEF_NAMES:
        pins.insert(pin_box(name))
        if name in labels:
            texts.insert(db.Text(labels[name], db.Trans(pin_box(name).center())))
    for name in ("VDDD", "VSS"):
        for box in strap_boxes(name):
            pins.insert(box, layout.properties_id([(1, name)]))
            drawing.insert(box)
        if name in labels:
            texts.insert(db.Text(labels[name], db.Trans(strap_boxes(name)[0].center())))
    for layer, datatype, box in extra:
        top.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(str(path))
    read = db.Layout()
    read.read(str(path))
    return read


def finished(tmp_path, **options):
    layout = tiny_gds(tmp_path / "tiny.gds", **options)
    pointer_gds.finish(layout, PORTS)
    return layout


def test_tiny_layout(tmp_path):
    layout = finished(tmp_path)
    top = layout.top_cell()
    assert top.name == "dac9_logic"

    texts = sorted(text.text_string for text in top.shapes(layout.layer(69, 5)).each(db.Shapes.STexts))
    assert texts == sorted(PORTS + ["VDDD", "VSS"])
    drawing = db.Region(top.shapes(layout.layer(69, 20)))
    assert (db.Region(top.shapes(layout.layer(69, 16))) - drawing).is_empty()

    record = pointer_gds.manifest(layout, PORTS, "tiny")
    assert record["cell"] == "dac9_logic"
    assert record["bbox"] == [0, 0, 20, 5]
    assert list(record["pins"]) == PORTS
    assert record["pins"]["EN3"] == [{"layer": "met2", "rect": [7, 0, 7.28, 1]}]
    assert record["pins"]["C1"] == [{"layer": "met2", "rect": [9.6, 4, 9.88, 5]}]
    assert record["pins"]["VDDD"] == [{"layer": "met2", "rect": [2, 0, 2.48, 5]},
                                      {"layer": "met2", "rect": [10, 0, 10.48, 5]}]
    assert pointer_gds.contract_problems(record) == []


@pytest.mark.parametrize("name, port", [("clk", "CLK"), ("en[3]", "EN3"), ("c[0]", "C0"), ("VSS", "VSS")])
def test_missing_label(tmp_path, name, port):
    labels = {label: label for label in DEF_NAMES + ["VDDD", "VSS"] if label != name}
    with pytest.raises(PointerGdsError, match=f"no label for {port}$"):
        finished(tmp_path, labels=labels)


@pytest.mark.parametrize("garbled", ["en[8]", "c[4]", "clk_", "en3]", "en[3", "rst-n", ""])
def test_garbled_label(tmp_path, garbled):
    labels = {label: label for label in DEF_NAMES + ["VDDD", "VSS"]}
    labels["en[3]"] = garbled
    with pytest.raises(PointerGdsError, match="names no port of dac9_logic"):
        finished(tmp_path, labels=labels)


def test_label_off_its_pin(tmp_path):
    layout = tiny_gds(tmp_path / "tiny.gds")
    texts = layout.top_cell().shapes(layout.layer(69, 5))
    for shape in texts.each(db.Shapes.STexts):
        if shape.text_string == "en[2]":
            shape.text = db.Text("en[2]", db.Trans(db.Vector(5000, 2500)))
    with pytest.raises(PointerGdsError, match="has 0 names"):
        pointer_gds.finish(layout, PORTS)


def test_two_labels_on_a_pin(tmp_path):
    layout = tiny_gds(tmp_path / "tiny.gds")
    layout.top_cell().shapes(layout.layer(69, 5)).insert(db.Text("c[1]", db.Trans(pin_box("c[0]").center())))
    with pytest.raises(PointerGdsError, match="has 2 names: C0, C1"):
        pointer_gds.finish(layout, PORTS)


@pytest.mark.parametrize("layer, datatype", [(71, 20), (70, 44), (72, 20)])
def test_above_met3(tmp_path, layer, datatype):
    with pytest.raises(PointerGdsError, match="above met3"):
        finished(tmp_path, extra=[(layer, datatype, db.Box(0, 2000, 1000, 3000))])


def test_met3_is_allowed(tmp_path):
    finished(tmp_path, extra=[(70, 20, db.Box(0, 2000, 1000, 3000)), (69, 44, db.Box(0, 2000, 150, 2150))])


def test_no_outline(tmp_path):
    layout = finished(tmp_path)
    layout.top_cell().shapes(layout.layer(235, 4)).clear()
    with pytest.raises(PointerGdsError, match="no die outline"):
        pointer_gds.manifest(layout, PORTS, "tiny")


def test_schematic_ports(tmp_path):
    schematic = tmp_path / "tiny.spice"
    schematic.write_text("* tiny\n.subckt other A B\n.ends\n.subckt dac9_logic " + " ".join(PORTS) + "\n.ends\n")
    assert pointer_gds.schematic_ports(schematic) == PORTS
    schematic.write_text("* tiny\n.subckt dac9_logic\n.ends\n")
    with pytest.raises(PointerGdsError, match="no .subckt dac9_logic"):
        pointer_gds.schematic_ports(schematic)


def test_missing_def(tmp_path):
    with pytest.raises(PointerGdsError, match="missing input .*absent.def"):
        pointer_gds.stream(tmp_path / "absent.def", pointer_gds.kit_paths())


# contract of the manifest, a tiny passing record changed one way at a time
def tiny_record(tmp_path):
    return pointer_gds.manifest(finished(tmp_path), PORTS, "tiny")


def set_rect(record, name, rect):
    record["pins"][name][0]["rect"] = rect


def set_height(record, height):
    """Move the north edge and its pins."""
    shift = height - record["bbox"][3]
    record["bbox"][3] = height
    for name in pointer_gds.NORTH:
        left, bottom, right, top = record["pins"][name][0]["rect"]
        set_rect(record, name, [left, bottom + shift, right, top + shift])


@pytest.mark.parametrize("change, problem", [
    (lambda record: record["bbox"].__setitem__(2, 84.005), "over 84.0 x 28.0"),
    (lambda record: set_height(record, 28.005), "over 84.0 x 28.0"),
    (lambda record: set_rect(record, "EN3", [7, 0.005, 7.28, 1]), "EN3 .* is not on the die edge"),
    (lambda record: set_rect(record, "C1", [9.6, 3.995, 9.88, 4.995]), "C1 .* is not on the die edge"),
    (lambda record: set_rect(record, "EN3", [7, -0.005, 7.28, 1]), "EN3 .* leaves the die"),
    (lambda record: set_rect(record, "EN3", [9.005, 0, 9.285, 1]), "enable pins out of order"),
    (lambda record: set_rect(record, "EN4", [6.995, 0, 7.275, 1]), "enable pins out of order"),
    (lambda record: set_rect(record, "EN3", [7, 4, 7.28, 5]), "enable pin is off the south edge"),
    (lambda record: set_rect(record, "CLK", [1, 0, 1.28, 1]), "is off the north edge"),
    (lambda record: record["pins"]["VSS"].pop(), "1 VSS straps reach the south edge"),
    (lambda record: record["pins"]["VDDD"][0].__setitem__("layer", "met3"), "VDDD on met3"),
    (lambda record: record["pins"].pop("RST_N"), "no pin RST_N"),
    (lambda record: set_rect(record, "VDDD", [2.385, 0, 2.865, 5]), r"VDDD strap .* is 0\.135 um from EN1"),
    (lambda record: set_rect(record, "VDDD", [3.415, 0, 3.895, 5]), r"VDDD strap .* is 0\.135 um from EN1"),
])
def test_contract_broken(tmp_path, change, problem):
    record = tiny_record(tmp_path)
    change(record)
    assert any(re.search(problem, text) for text in pointer_gds.contract_problems(record)), \
        pointer_gds.contract_problems(record)


@pytest.mark.parametrize("change", [
    lambda record: record["bbox"].__setitem__(2, 84.0),
    lambda record: set_height(record, 28.0),
    lambda record: set_rect(record, "VDDD", [2.38, 0, 2.86, 5]),
    lambda record: set_rect(record, "VDDD", [3.42, 0, 3.9, 5]),
])
def test_contract_at_its_limits(tmp_path, change):
    record = tiny_record(tmp_path)
    change(record)
    assert pointer_gds.contract_problems(record) == []


def built_manifest():
    assert MANIFEST.is_file(), f"{MANIFEST.relative_to(ROOT)} not found, run make"
    sources = [ROOT / "flow" / "pointer.tcl", ROOT / "flow" / "pointer_gds.py", ROOT / "rtl" / "dac9_pointer.v"]
    assert MANIFEST.stat().st_mtime >= max(path.stat().st_mtime for path in sources), \
        f"{MANIFEST.relative_to(ROOT)} is older than its sources, run make"
    return json.loads(MANIFEST.read_text())


def test_built_manifest():
    record = built_manifest()
    assert record["cell"] == "dac9_logic"
    assert pointer_gds.contract_problems(copy.deepcopy(record)) == []

    width = record["bbox"][2]
    south = [record["pins"][f"EN{k}"][0]["rect"] for k in range(8)]
    assert all(rect[1] == 0 for rect in south)
    centres = [(rect[0] + rect[2]) / 2 for rect in south]
    assert centres == sorted(centres)
    assert all(abs(centre - (k + 0.5) * width / 8) < 0.25 for k, centre in enumerate(centres))
