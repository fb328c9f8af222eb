import shutil

import pytest

from siacell import bias, dac9
from siacell.checks import guard_ring
from siacell.magic import ParameterError


def params(**changes):
    return dict(dac9.BIAS, **changes)


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def test_schematic_devices_and_ports():
    lines = bias.schematic().splitlines()
    assert ".subckt dac9_bias IREF VBP VDDA VSS" in lines
    devices = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("X")}
    assert list(devices) == ["XN0", "XN1", "XP0", "XC0"]
    assert devices["XN0"][:4] == ["IREF", "IREF", "VSS", "VSS"]
    assert devices["XN1"][:4] == ["VBP", "IREF", "VSS", "VSS"]
    assert devices["XN0"][5:] == ["w=2.5", "l=4.0", "m=4"]
    assert devices["XN1"][5:] == ["w=2.5", "l=4.0", "m=2"]
    assert devices["XC0"][:4] == ["VDDA", "VBP", "VDDA", "VDDA"]
    assert lines[-1] == ".ends dac9_bias"


def test_ports_on_metal_in_order():
    cell, _ = bias.draw()
    assert [(label.text, label.port) for label in cell.labels] == [("IREF", 1), ("VBP", 2), ("VDDA", 3), ("VSS", 4)]
    assert {label.layer for label in cell.labels} <= {"m1", "m2"}


def test_manifest_lists_every_ring():
    _, manifest = bias.draw()
    rings = {ring["name"]: (ring["kind"], ring["net"]) for ring in manifest["rings"]}
    assert rings == {"pair_ring": ("ptap", "VSS"), "diode_ring": ("ntap", "VDDA"), "decap_ring": ("ntap", "VDDA")}
    assert {primitive["ring"] for primitive in manifest["primitives"]} == set(rings)


def test_every_gate_inside_its_ring():
    _, manifest = bias.draw()
    inner = {ring["name"]: ring["inner"] for ring in manifest["rings"]}
    for device in manifest["devices"]:
        for gate in device["gates"]:
            assert inside(gate, inner[f"{device['primitive']}_ring"]), device["name"]


def test_pair_interleaved_with_dummies():
    _, manifest = bias.draw()
    pair = [device for device in manifest["devices"] if device["primitive"] == "pair"]
    assert [device["instance"] for device in pair] == [None] + 2 * ["XN0"] + 2 * ["XN1"] + 2 * ["XN0"] + [None]
    assert manifest["centroids"]["XN0"] == manifest["centroids"]["XN1"]
    for instance, key in (("XN0", "mirror_w"), ("XN1", "branch_w")):
        assert sum(device["w"] for device in pair if device["instance"] == instance) == dac9.BIAS[key]


@pytest.mark.parametrize("changes, segments", [
    ({}, "ABA"),
    ({"branch_w": 10.0}, "ABBA"),
    ({"branch_w": 15.0}, "ABBBA"),
    ({"mirror_fingers": 8, "mirror_w": 20.0}, "AABAA"),
    ({"mirror_fingers": 8, "mirror_w": 20.0, "branch_w": 10.0}, "ABAABA"),
    ({"mirror_fingers": 6, "mirror_w": 15.0, "branch_w": 10.0}, "ABABA"),
])
def test_segments_follow_the_keys(changes, segments):
    chosen = params(**changes)
    _, manifest = bias.draw(chosen)
    assert manifest["segments"] == [{"A": "XN0", "B": "XN1"}[letter] for letter in segments]
    assert manifest["centroids"]["XN0"] == manifest["centroids"]["XN1"]
    branch = next(line for line in bias.schematic(chosen).splitlines() if line.startswith("XN1"))
    assert branch.endswith(f" m={2 * segments.count('B')}")


@pytest.mark.parametrize("changes, message", [
    ({"mirror_fingers": 6, "mirror_w": 15.0}, "branch_w = 5.0: XN1 and XN0 have 1 and 3 pairs of fingers"),
    ({"mirror_fingers": 5}, "mirror_fingers = 5: the fingers pair about a drain"),
    ({"mirror_fingers": 2.0}, "mirror_fingers = 2.0 is not a whole number"),
    ({"branch_w": 7.5}, "branch_w = 7.5: 3 fingers of 2.5 um, which do not pair about a drain"),
    ({"branch_w": 4.0}, "branch_w = 4.0: not a whole number of fingers of 2.5 um"),
    ({"branch_w": 2.5}, "branch_w = 2.5: under one pair of fingers of 2.5 um"),
    ({"branch_w": "5"}, "branch_w = '5' is not a number"),
    ({"mirror_dummies": 0}, "mirror_dummies = 0: at least 1"),
    ({"mirror_w": 10.01}, "mirror_w / mirror_fingers = 2.5025 um is off the 0.005 um grid"),
    ({"mirror_l": 9.0}, "mirror_l = 9.0 um is over the 8.0 um of nfet_01v8_lvt"),
    ({"decap_l": 0.3}, "decap_l = 0.3 um is under the 0.35 um of pfet_01v8_lvt"),
    ({"ring_width": 0.3}, "ring_width = 0.3 um is too narrow"),
])
def test_refused_parameters_write_nothing(tmp_path, changes, message):
    out = tmp_path / "dac9_bias"
    with pytest.raises(ParameterError) as error:
        bias.build(out, params(**changes))
    assert str(error.value).startswith(message)
    assert not out.exists()


@pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")
def test_build_is_clean(tmp_path):
    assert bias.build(tmp_path) == 0
    assert (tmp_path / "dac9_bias.spice").read_text() == bias.schematic()
    report = guard_ring.inspect(tmp_path / "dac9_bias.gds", tmp_path / "dac9_bias.manifest.json")
    assert report.faults == []
    assert (report.guarded, report.loops) == (10, 3)


def test_odd_diode_row_with_dummies(tmp_path):
    changes = params(diode_dummies=1)
    assert bias.build(tmp_path, changes) == 0
    lines = (tmp_path / "dac9_bias.spice").read_text().splitlines()
    assert "XPD0 VBP VDDA VBP VDDA sky130_fd_pr__pfet_01v8_lvt w=5.0 l=5.0" in lines
    assert not any(line.startswith("XPD") for line in bias.schematic(params(diode_fingers=2, diode_dummies=1))
                   .splitlines())
    report = guard_ring.inspect(tmp_path / "dac9_bias.gds", tmp_path / "dac9_bias.manifest.json")
    assert report.faults == []
