import re

import pytest

from benches import drive
from siacell import spice
from siacell.spice import model_library, templates

CASES = """
[[row]]
name = "exact"
device = "nfet_01v8_lvt"
w = 2.0
l = 0.15
fingers = 2
dummies = 1

[[row]]
name = "narrow"
device = "pfet_01v8_lvt"
w = 2.0
l = 0.5
fingers = 3
dummies = 0

[[array]]
name = "units"
device = "pfet_01v8_lvt"
w = 1.0
l = 1.0
units = 2
segments = 2
"""


def figures(output):
    found, name = {}, None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 1 and words[0] in ("exact", "narrow", "units_0", "units_1"):
            name = words[0]
        elif len(words) == 3 and words[1] == "=" and words[0] in ("id_ua", "loss_pct"):
            found.setdefault(name, {})[words[0]] = float(words[2])
    return found


def test_deck_probes_every_row_and_unit(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text(CASES)
    cells = drive.cells(path)
    assert [cell["probes"] for cell in cells] == [["exact"], ["narrow"], ["units_0", "units_1"]]
    text = templates.get_template("drive.sp.j2").render(cases=path, cells=cells)
    assert len(re.findall(r"^XR_exact_\d ", text, re.M)) == 2
    assert len(re.findall(r"^XR_narrow_\d ", text, re.M)) == 3
    assert len(re.findall(r"^XR_units_\d ", text, re.M)) == 4
    assert " m=" not in text


def test_loss_against_a_narrower_schematic(tmp_path):
    # narrow's schematic fingers are 1% narrower than its references, inside one model bin
    path = tmp_path / "cases.toml"
    path.write_text(CASES)
    cells = drive.cells(path)
    deck = templates.get_template("drive.sp.j2").render(cases=path, cells=cells).replace("{vdd}", "1.2")
    rows = templates.get_template("fet_row.spice.j2")
    schematics = [
        rows.render(name="exact", device="nfet_01v8_lvt", w=2.0, l=0.15, fingers=2, dummies=1),
        rows.render(name="narrow", device="pfet_01v8_lvt", w=1.98, l=0.5, fingers=3, dummies=0),
        ".subckt units VDDA VBP D0 D1\n" + "".join(
            f"XM{unit}_{finger} D{unit} VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n"
            for unit in range(2) for finger in range(4)) + ".ends units\n",
    ]
    title, body = deck.split("\n", 1)
    deck = "\n".join([title, f".lib {model_library()} tt", *schematics, body])
    found = figures(spice.ngspice(deck, tmp_path / "run", "drive.sp"))
    assert set(found) == {"exact", "narrow", "units_0", "units_1"}
    assert abs(found["exact"]["loss_pct"]) < 1e-6
    assert abs(found["units_0"]["loss_pct"]) < 1e-6 and abs(found["units_1"]["loss_pct"]) < 1e-6
    assert found["narrow"]["loss_pct"] == pytest.approx(1.0, abs=0.05)
    assert found["exact"]["id_ua"] > 100


def test_garbled_cases(tmp_path, capsys):
    path = tmp_path / "cases.toml"
    path.write_text("[[row]\n")
    with pytest.raises(drive.gallery.CaseError, match="not TOML"):
        drive.deck(tmp_path / "drive.sp", path)
    assert drive.main(["deck", str(tmp_path / "drive.sp")]) == 0
    assert drive.main(["deck"]) == 2
