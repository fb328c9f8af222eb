import subprocess
import sys
from pathlib import Path

import pytest

from siacell.checks import guard_ring
from layouts import TAP, WELL, Sketch, manifest

ROOT = Path(__file__).resolve().parent.parent
HOLE = (0.0, 0.0, 5.2, 3.0)
RING = {"name": "guard", "kind": "ntap", "net": "VDDA",
        "outer": [-0.34, -0.34, 5.54, 3.34], "inner": list(HOLE)}
ARRAY = {"name": "array", "kind": "cc_array", "ring": "guard", "bbox": [-1.0, -1.0, 9.0, 4.0]}
OUTER_HOLE = (-1.5, -1.5, 6.7, 4.5)
PFET_WELL = (0.82, 0.82, 4.28, 2.18)


def pair(**ring):
    sketch = Sketch()
    sketch.pfet(1.0, 1.0)
    sketch.pfet(3.0, 1.0)
    sketch.ring(*HOLE, **ring)
    return sketch


def run(tmp_path, capsys, sketch, primitives=(ARRAY,), rings=(RING,)):
    gds = sketch.write(tmp_path / "array.gds")
    listing = manifest(tmp_path / "array.manifest.json", list(primitives), list(rings))
    status = guard_ring.main([str(gds), str(listing)])
    output = capsys.readouterr()
    return status, output.out + output.err


def test_closed_ring_passes(tmp_path, capsys):
    status, output = run(tmp_path, capsys, pair())
    assert status == 0, output
    assert output.strip() == "guard ring: pass, 2 transistors in 1 ring"


def test_command_line(tmp_path):
    gds = pair().write(tmp_path / "array.gds")
    listing = manifest(tmp_path / "array.manifest.json", [ARRAY], [RING])
    command = [sys.executable, "-m", "siacell.checks.guard_ring", str(gds), str(listing), "--cell", "dac9_array"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert guard_ring.check(gds, listing) == []


def test_open_ring_fails(tmp_path, capsys):
    status, output = run(tmp_path, capsys, pair(open_side="right"))
    assert status == 1
    assert output.count("is not inside a closed ntap loop") == 2


def test_side_without_contacts_is_named(tmp_path, capsys):
    status, output = run(tmp_path, capsys, pair(bare_side="left"))
    assert status == 1
    assert output.strip() == "guard ring: ntap ring guard has no licon on its left side"


def test_transistor_outside_ring(tmp_path, capsys):
    sketch = pair()
    sketch.pfet(6.5, 1.0)
    sketch.box("nwell", 5.5, 0.82, 7.78, 2.18)
    status, output = run(tmp_path, capsys, sketch)
    assert status == 1
    assert output.strip() == "guard ring: transistor at 7.05, 1.5 of array is not inside a closed ntap loop"


def test_no_ring_listed(tmp_path, capsys):
    array = {key: value for key, value in ARRAY.items() if key != "ring"}
    status, output = run(tmp_path, capsys, pair(), primitives=[array], rings=[])
    assert status == 1
    assert "manifest lists no ring for primitive array" in output


def test_wrong_kind(tmp_path, capsys):
    sketch = pair(kind="ptap")
    sketch.box("nwell", 0.82, 0.82, 4.28, 2.18)
    status, output = run(tmp_path, capsys, sketch)
    assert status == 1
    assert output.count("is not inside a closed ntap loop") == 2



# a primitive inside the box of another, listed in both orders
BLOCK = {"name": "block", "kind": "fet_row", "bbox": [-3.0, -3.0, 12.0, 7.0]}
WIDE = dict(ARRAY, bbox=[-1.0, -1.0, 12.0, 4.0])
SPARE = {"name": "spare", "kind": "fet_row", "bbox": [6.0, 0.0, 8.0, 3.0]}


@pytest.mark.parametrize("primitives", [(BLOCK, ARRAY), (ARRAY, BLOCK)])
def test_ringed_primitive_inside_another(tmp_path, capsys, primitives):
    status, output = run(tmp_path, capsys, pair(), primitives=primitives)
    assert status == 0, output
    assert output.strip() == "guard ring: pass, 2 transistors in 1 ring"


@pytest.mark.parametrize("primitives", [(WIDE, SPARE), (SPARE, WIDE)])
def test_unringed_primitive_inside_another(tmp_path, capsys, primitives):
    sketch = pair()
    sketch.pfet(6.5, 1.0)
    sketch.box("nwell", 5.5, 0.82, 7.78, 2.18)
    status, output = run(tmp_path, capsys, sketch, primitives=primitives)
    assert status == 0, output
    assert output.strip() == "guard ring: pass, 2 transistors in 1 ring, 1 outside rings"


def nested(inner, outer):
    sketch = Sketch()
    sketch.pfet(1.0, 1.0)
    sketch.pfet(3.0, 1.0)
    sketch.ring(*HOLE, **inner)
    sketch.ring(*OUTER_HOLE, **outer)
    return sketch


def frame_well(sketch, x1, y1, x2, y2):
    # n-well under the outer tap only, so that the inner ring stays in the substrate
    outside = TAP + WELL
    sketch.erase("nwell")
    sketch.box("nwell", x1 - outside, y2 - WELL, x2 + outside, y2 + outside)
    sketch.box("nwell", x1 - outside, y1 - outside, x2 + outside, y1 + WELL)
    sketch.box("nwell", x1 - outside, y1 + WELL, x1 + WELL, y2 - WELL)
    sketch.box("nwell", x2 - WELL, y1 + WELL, x2 + outside, y2 - WELL)
    sketch.box("nwell", *PFET_WELL)


# the side without contacts tells which of the two rings was checked
@pytest.mark.parametrize("inner, outer, side", [
    ({"bare_side": "left"}, {"bare_side": "right"}, "left"),
    ({"bare_side": "left"}, {}, "left"),
    ({}, {"bare_side": "right"}, None),
])
def test_innermost_ring_is_checked(tmp_path, capsys, inner, outer, side):
    status, output = run(tmp_path, capsys, nested(inner, outer))
    if side is None:
        assert status == 0, output
        assert output.strip() == "guard ring: pass, 2 transistors in 1 ring"
    else:
        assert status == 1
        assert output.strip() == f"guard ring: ntap ring guard has no licon on its {side} side"


@pytest.mark.parametrize("inner, outer, side", [
    ({"open_side": "top", "bare_side": "left"}, {"bare_side": "right"}, "right"),
    ({"bare_side": "left"}, {"open_side": "top", "bare_side": "right"}, "left"),
])
def test_only_one_ring_closed(tmp_path, capsys, inner, outer, side):
    status, output = run(tmp_path, capsys, nested(inner, outer))
    assert status == 1
    assert output.strip() == f"guard ring: ntap ring guard has no licon on its {side} side"


@pytest.mark.parametrize("inner, outer, side", [
    ({"kind": "ptap", "bare_side": "left"}, {"bare_side": "right"}, "right"),
    ({"bare_side": "left"}, {"kind": "ptap", "bare_side": "right"}, "left"),
])
def test_only_one_ring_of_the_right_kind(tmp_path, capsys, inner, outer, side):
    sketch = nested(inner, outer)
    if inner.get("kind") == "ptap":
        frame_well(sketch, *OUTER_HOLE)
    status, output = run(tmp_path, capsys, sketch)
    assert status == 1
    assert output.strip() == f"guard ring: ntap ring guard has no licon on its {side} side"


@pytest.mark.parametrize("well", [None, PFET_WELL, (-0.52, -0.52, 5.1, 3.52)])
def test_ntap_ring_outside_its_well(tmp_path, capsys, well):
    sketch = pair()
    sketch.erase("nwell")
    if well:
        sketch.box("nwell", *well)
    status, output = run(tmp_path, capsys, sketch)
    assert status == 1
    assert output.count("is not inside a closed ntap loop") == 2

def spoil(kind, gds, listing):
    if kind == "missing gds":
        gds.unlink()
    elif kind == "garbage gds":
        gds.write_bytes(bytes(range(256)) * 8)
    elif kind == "missing manifest":
        listing.unlink()
    else:
        listing.write_text('{"cell": "dac9_array", "primitives": [')


@pytest.mark.parametrize("kind", ["missing gds", "garbage gds", "missing manifest", "garbled manifest"])
def test_unreadable_input(tmp_path, capsys, kind):
    gds = pair().write(tmp_path / "array.gds")
    listing = manifest(tmp_path / "array.manifest.json", [ARRAY], [RING])
    spoil(kind, gds, listing)
    assert guard_ring.main([str(gds), str(listing)]) == 2
    assert "guard ring: error" in capsys.readouterr().err
    with pytest.raises(guard_ring.InputError):
        guard_ring.check(gds, listing)
