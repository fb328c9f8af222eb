import subprocess
import sys
from pathlib import Path

import pytest

from siacell.checks import guard_ring
from layouts import Sketch, manifest

ROOT = Path(__file__).resolve().parent.parent
HOLE = (0.0, 0.0, 5.2, 3.0)
RING = {"name": "guard", "kind": "ntap", "net": "VDDA",
        "outer": [-0.34, -0.34, 5.54, 3.34], "inner": list(HOLE)}
ARRAY = {"name": "array", "kind": "cc_array", "ring": "guard", "bbox": [-1.0, -1.0, 9.0, 4.0]}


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
