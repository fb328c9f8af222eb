import argparse
import json
import sys
from dataclasses import dataclass, field

import klayout.db as db

from siacell.tech import LAYERS

RINGED_KINDS = ("cc_array", "guard_ring")
TAP_KINDS = ("ntap", "ptap")
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    """a gds or manifest that can't be read"""


@dataclass
class Report:
    faults: list = field(default_factory=list)
    guarded: int = 0
    unguarded: int = 0
    loops: int = 0


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_box(value):
    return isinstance(value, list) and len(value) == 4 and all(map(is_number, value))


def read_manifest(path):
    try:
        with open(path, encoding="utf-8") as stream:
            manifest = json.load(stream)
    except FileNotFoundError:
        raise InputError(f"manifest {path} not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"manifest {path} is unreadable: {error}") from None

    if not isinstance(manifest, dict):
        raise InputError(f"manifest {path} is not a JSON object")
    if "primitives" not in manifest:
        raise InputError(f"manifest {path} has no primitives")
    manifest.setdefault("rings", [])
    if not isinstance(manifest["primitives"], list) or not isinstance(manifest["rings"], list):
        raise InputError(f"manifest {path}: primitives and rings must be lists")
    if not isinstance(manifest.get("cell", ""), str):
        raise InputError(f"manifest {path}: cell must be a string")

    for primitive in manifest["primitives"]:
        if not isinstance(primitive, dict) or not isinstance(primitive.get("name"), str):
            raise InputError(f"manifest {path}: primitive without a name")
        if not is_box(primitive.get("bbox")):
            raise InputError(f"manifest {path}: primitive {primitive['name']} has no bbox [x1, y1, x2, y2]")
        if not isinstance(primitive.get("ring"), (str, type(None))):
            raise InputError(f"manifest {path}: ring of primitive {primitive['name']} must be a name")
    for ring in manifest["rings"]:
        if not isinstance(ring, dict) or not isinstance(ring.get("name"), str):
            raise InputError(f"manifest {path}: ring without a name")
        if ring.get("kind") not in TAP_KINDS:
            raise InputError(f"manifest {path}: ring {ring['name']} has kind {ring.get('kind')!r}, not ntap or ptap")
    return manifest


def read_layout(path):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except FileNotFoundError:
        raise InputError(f"gds {path} not found") from None
    except OSError as error:
        raise InputError(f"gds {path} is unreadable: {error}") from None
    if header != GDS_HEADER:
        raise InputError(f"gds {path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"gds {path} is unreadable: {error}") from None
    return layout


def flatten(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def needs_ring(primitive):
    return primitive.get("kind") in RINGED_KINDS or "ring" in primitive


def owner(primitives, centre):
    # nested bboxes go to the innermost primitive
    found = [p for p in primitives if db.DBox(*p["bbox"]).contains(centre)]
    return min(found, key=lambda p: db.DBox(*p["bbox"]).area(), default=None)


def tap_loops(layers, kind):
    tap = layers["tap"]
    if kind == "ntap":
        loops = tap & layers["nsdm"] & layers["nwell"]
    else:
        loops = (tap & layers["psdm"]) - layers["nwell"]
    result = []
    for polygon in loops.merged().each():
        holes = [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]
        result.append((polygon, holes))
    return result


def enclosing_hole(loops, gate):
    best = None
    for loop_index, (loop, holes) in enumerate(loops):
        for hole_index, hole in enumerate(holes):
            if not gate.bbox().inside(hole.bbox()):
                continue
            if not (db.Region(gate) - db.Region(hole)).is_empty():
                continue
            if best is None or hole.area() < best[2]:
                best = (loop_index, hole_index, hole.area())
    return best and best[:2]


def side_boxes(loop, hole):
    outer = loop.bbox()
    inner = hole.bbox()
    # top and bottom own the corners
    return {
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def contact_faults(layers, ring, loop, hole):
    faults = []
    loop_region = db.Region(loop)
    licons = layers["licon"].inside(loop_region)
    for side, box in side_boxes(loop, hole).items():
        part = loop_region & db.Region(box)
        side_licons = licons.overlapping(part)
        if side_licons.is_empty():
            faults.append(f"{ring['kind']} ring {ring['name']} has no licon on its {side} side")
            continue
        strap = layers["li1"].interacting(side_licons)
        if layers["mcon"].overlapping(part).inside(strap).is_empty():
            faults.append(f"{ring['kind']} ring {ring['name']} has no mcon on li1 on its {side} side")
    return faults


def inspect(gds_path, manifest_path, cell=None):
    manifest = read_manifest(manifest_path)
    layout = read_layout(gds_path)
    name = cell or manifest.get("cell")
    if not name:
        raise InputError(f"no top cell given and manifest {manifest_path} names none")
    top = layout.cell(name)
    if top is None:
        raise InputError(f"cell {name} not found in {gds_path}")
    layers = {layer: flatten(layout, top, layer) for layer in
              ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "nsdm", "psdm")}
    report = Report()

    # rings named by the manifest
    rings = {ring["name"]: ring for ring in manifest["rings"]}
    guards = {}
    for primitive in manifest["primitives"]:
        if needs_ring(primitive):
            ring = rings.get(primitive.get("ring"))
            if ring is None:
                report.faults.append(f"manifest lists no ring for primitive {primitive['name']}")
            guards[primitive["name"]] = ring
    named = {ring["name"] for ring in guards.values() if ring}
    for ring_name in rings:
        if ring_name not in named:
            report.faults.append(f"ring {ring_name} guards no primitive")

    # transistors found in the gds
    gates = (layers["poly"] & layers["diff"]).merged()
    if gates.is_empty():
        report.faults.append(f"no transistors in cell {name}")
    loops = {kind: tap_loops(layers, kind) for kind in TAP_KINDS}
    counts = dict.fromkeys(guards, 0)
    checked = {}
    for gate in gates.each():
        centre = gate.bbox().center().to_dtype(layout.dbu)
        where = f"{um(centre.x)}, {um(centre.y)}"
        primitive = owner(manifest["primitives"], centre)
        if primitive is None:
            report.faults.append(f"transistor at {where} belongs to no primitive")
            continue
        if primitive["name"] not in guards:
            report.unguarded += 1
            continue
        counts[primitive["name"]] += 1
        ring = guards[primitive["name"]]
        if ring is None:
            continue
        kind = ring["kind"]
        found = enclosing_hole(loops[kind], gate)
        if found is None:
            report.faults.append(f"transistor at {where} of {primitive['name']} is not inside a closed {kind} loop")
            continue
        report.guarded += 1
        checked[(ring["name"], kind) + found] = ring

    for primitive_name, count in counts.items():
        if count == 0:
            report.faults.append(f"primitive {primitive_name} has no transistors in the gds")

    # ring contacts, once a loop
    for (_, kind, loop_index, hole_index), ring in checked.items():
        loop, holes = loops[kind][loop_index]
        report.faults += contact_faults(layers, ring, loop, holes[hole_index])
    report.loops = len({(kind, loop_index) for _, kind, loop_index, _ in checked})
    return report


def check(gds_path, manifest_path, cell=None):
    return inspect(gds_path, manifest_path, cell).faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell.checks.guard_ring",
                                     description="check the guard rings of a generated cell")
    parser.add_argument("gds")
    parser.add_argument("manifest")
    parser.add_argument("--cell", help="top cell, default the manifest's cell")
    arguments = parser.parse_args(argv)

    try:
        report = inspect(arguments.gds, arguments.manifest, arguments.cell)
    except InputError as error:
        print(f"guard ring: error, {error}", file=sys.stderr)
        return 2

    for fault in report.faults:
        print(f"guard ring: {fault}")
    if report.faults:
        return 1
    summary = f"guard ring: pass, {plural(report.guarded, 'transistor')} in {plural(report.loops, 'ring')}"
    if report.unguarded:
        summary += f", {report.unguarded} outside rings"
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
