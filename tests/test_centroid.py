import json

import pytest

from siacell.checks import centroid

GRID = 0.005


def gate(x, y, size=1.0):
    return [x - size / 2, y - size / 2, x + size / 2, y + size / 2]


def manifest(units, dummies=((50.0, 50.0),)):
    """units: {unit: [(x, y), ...]} gate centres, each gate 1 um square."""
    devices = [{"name": f"u{unit}s{index}", "role": "unit", "unit": unit, "gates": [gate(x, y)]}
               for unit, places in units.items() for index, (x, y) in enumerate(places)]
    devices += [{"name": f"dummy{index}", "role": "dummy", "unit": None, "gates": [gate(x, y)]}
                for index, (x, y) in enumerate(dummies)]
    return {"cell": "test", "grid_um": GRID, "devices": devices}


def mirrored(shift_a=0.0, shift_b=0.0):
    # units 0 and 1 on a 2 x 2 grid about (1, 1), each shifted in x at one of its segments
    return {0: [(0.0 + shift_a, 0.0), (2.0, 2.0)], 1: [(2.0 + shift_b, 0.0), (0.0, 2.0)]}


def test_common_centroid_passes():
    faults, worst = centroid.check(manifest(mirrored()))
    assert faults == [] and worst[1] == pytest.approx(0.0)


def test_dummies_do_not_count():
    units = mirrored(shift_a=2 * GRID, shift_b=-GRID)
    bare = centroid.check(manifest(units, dummies=()))
    faults, worst = centroid.check(manifest(units, dummies=((50.0, 50.0), (-3.0, 1.0))))
    assert (faults, worst) == bare
    assert faults == []
    assert worst[0] == 0 and worst[1] == pytest.approx(GRID, abs=1e-12)

    # the same dummy taken as a unit moves the centre to (25, 25) and is the worst
    counted = manifest(units)
    counted["devices"][-1].update(role="unit", unit=2)
    faults, worst = centroid.check(counted)
    assert len(faults) == 3
    assert worst[0] == 2 and worst[1] == pytest.approx(25.0, abs=1e-9)


# a segment moved by two grid steps moves its unit centroid by one, and the box stays put
@pytest.mark.parametrize("shift_a, shift_b, unit", [(8, -4, 0), (4, -8, 1)])
def test_worst_of_an_unequal_pair(shift_a, shift_b, unit):
    faults, worst = centroid.check(manifest(mirrored(shift_a * GRID, shift_b * GRID)))
    assert worst[0] == unit
    assert worst[1] == pytest.approx(4 * GRID, abs=1e-12)
    assert len(faults) == 2


@pytest.mark.parametrize("shift_a, shift_b, units", [(2.2, -2.2, [0, 1]), (2.2, -2, [0]), (2, -2.2, [1])])
def test_just_past_one_grid_step(shift_a, shift_b, units):
    faults, worst = centroid.check(manifest(mirrored(shift_a=2 * GRID, shift_b=-2 * GRID)))
    assert faults == []
    assert worst[1] == pytest.approx(GRID, abs=1e-12)

    faults, worst = centroid.check(manifest(mirrored(shift_a * GRID, shift_b * GRID)))
    assert [fault.split()[1] for fault in faults] == [str(unit) for unit in units]
    assert worst[0] in units and worst[1] == pytest.approx(1.1 * GRID, abs=1e-12)


def stacked(shift_a=0.0, shift_b=0.0):
    # the same pair, each unit shifted inwards in y at one of its segments
    return {0: [(0.0, 0.0 + shift_a), (2.0, 2.0)], 1: [(2.0, 0.0), (0.0, 2.0 + shift_b)]}


@pytest.mark.parametrize("shift_a, shift_b, units", [(2.2, -2.2, [0, 1]), (2.2, -2, [0]), (2, -2.2, [1])])
def test_just_past_one_grid_step_in_y(shift_a, shift_b, units):
    faults, worst = centroid.check(manifest(stacked(shift_a=2 * GRID, shift_b=-2 * GRID)))
    assert faults == []
    assert worst[1] == pytest.approx(GRID, abs=1e-12)

    faults, worst = centroid.check(manifest(stacked(shift_a * GRID, shift_b * GRID)))
    assert [fault.split()[1] for fault in faults] == [str(unit) for unit in units]
    assert worst[0] in units and worst[1] == pytest.approx(1.1 * GRID, abs=1e-12)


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


@pytest.mark.parametrize("shift_a, shift_b, line", [
    (2, -1, "centroid: pass, worst unit 0 at 0.0050 um from the centre"),
    (1, -2, "centroid: pass, worst unit 1 at 0.0050 um from the centre"),
])
def test_command_names_the_worst_unit(tmp_path, capsys, shift_a, shift_b, line):
    path = tmp_path / "array.json"
    path.write_text(json.dumps(manifest(mirrored(shift_a * GRID, shift_b * GRID))))
    assert centroid.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [line]


def test_unit_device_without_a_unit(tmp_path, capsys):
    data = manifest(mirrored())
    data["devices"][0]["unit"] = None
    path = tmp_path / "array.json"
    path.write_text(json.dumps(data))
    assert centroid.main([str(path)]) == 2
    assert "not a number" in capsys.readouterr().err
