import json

import pytest

from siacell.checks import centroid

GRID = 0.005


def gate(x, y, size=1.0):
    return [x - size / 2, y - size / 2, x + size / 2, y + size / 2]


def manifest(units):
    """units: {unit: [(x, y), ...]} gate centres, each gate 1 um square."""
    devices = [{"name": f"u{unit}s{index}", "role": "unit", "unit": unit, "gates": [gate(x, y)]}
               for unit, places in units.items() for index, (x, y) in enumerate(places)]
    devices.append({"name": "dummy", "role": "dummy", "unit": None, "gates": [gate(50.0, 50.0)]})
    return {"cell": "test", "grid_um": GRID, "devices": devices}


def mirrored(shift_a=0.0, shift_b=0.0):
    # units 0 and 1 on a 2 x 2 grid about (1, 1), each shifted in x at one of its segments
    return {0: [(0.0 + shift_a, 0.0), (2.0, 2.0)], 1: [(2.0 + shift_b, 0.0), (0.0, 2.0)]}


def test_common_centroid_passes():
    faults, worst = centroid.check(manifest(mirrored()))
    assert faults == [] and worst[1] == pytest.approx(0.0)


def test_dummies_do_not_count():
    faults, _ = centroid.check(manifest(mirrored()))
    assert faults == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_an_unequal_pair(order):
    # unit 0 moves 4 grid steps at its centroid, unit 1 two the other way; the box stays put
    units = mirrored(shift_a=8 * GRID, shift_b=-4 * GRID)
    ordered = {unit: units[unit] for unit in order}
    faults, worst = centroid.check(manifest(ordered))
    assert worst[0] == 0
    assert len(faults) == 2


def test_just_past_one_grid_step():
    # a segment moved by two grid steps moves the unit centroid by one
    faults, worst = centroid.check(manifest(mirrored(shift_a=2 * GRID, shift_b=-2 * GRID)))
    assert faults == []
    faults, _ = centroid.check(manifest(mirrored(shift_a=2.2 * GRID, shift_b=-2.2 * GRID)))
    assert len(faults) == 2


def test_missing_manifest(tmp_path, capsys):
    assert centroid.main([str(tmp_path / "none.json")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_garbled_manifest(tmp_path, capsys):
    path = tmp_path / "bad.json"
    path.write_text("{devices: [")
    assert centroid.main([str(path)]) == 2
    path.write_text(json.dumps({"grid_um": GRID}))
    assert centroid.main([str(path)]) == 2
    path.write_text(json.dumps({"grid_um": GRID, "devices": [{"role": "unit", "unit": 0, "gates": [[0, 0]]}]}))
    assert centroid.main([str(path)]) == 2


def test_command_passes_and_fails(tmp_path, capsys):
    path = tmp_path / "array.json"
    path.write_text(json.dumps(manifest(mirrored())))
    assert centroid.main([str(path)]) == 0
    path.write_text(json.dumps(manifest(mirrored(shift_a=1.0))))
    assert centroid.main([str(path)]) == 1
    assert "more than one grid step" in capsys.readouterr().out
