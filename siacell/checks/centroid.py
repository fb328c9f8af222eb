"""Common-centroid check: every unit's centroid within one grid step of the array centre."""

import argparse
import json
import sys
from pathlib import Path


class InputError(ValueError):
    pass


def load(path):
    try:
        manifest = json.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise InputError(f"{path} is not JSON: {error}") from None
    if not isinstance(manifest, dict):
        raise InputError(f"{path} holds no manifest")
    return manifest


def centroids(manifest):
    """Area-weighted centroid of each unit's gates, and the centre of the box of all of them."""
    try:
        grid = float(manifest["grid_um"])
        devices = [device for device in manifest["devices"] if device["role"] == "unit"]
        sums = {}
        box = [float("inf"), float("inf"), -float("inf"), -float("inf")]
        for device in devices:
            if isinstance(device["unit"], bool) or not isinstance(device["unit"], int):
                raise InputError(f"unit device {device['name']} has unit {device['unit']!r}, not a number")
            for x1, y1, x2, y2 in device["gates"]:
                area = (x2 - x1) * (y2 - y1)
                if area <= 0:
                    raise InputError(f"gate of {device['name']} has no area")
                sx, sy, total = sums.get(device["unit"], (0.0, 0.0, 0.0))
                sums[device["unit"]] = (sx + area * (x1 + x2) / 2, sy + area * (y1 + y2) / 2, total + area)
                box = [min(box[0], x1), min(box[1], y1), max(box[2], x2), max(box[3], y2)]
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, InputError):
            raise
        raise InputError(f"manifest is missing or garbles {error}") from None
    if len(sums) < 2:
        raise InputError(f"manifest lists {len(sums)} units, an array needs two or more")
    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return {unit: (sx / total, sy / total) for unit, (sx, sy, total) in sorted(sums.items())}, centre, grid


def check(manifest):
    """Faults, and the unit whose centroid lies farthest from the centre with that distance."""
    units, centre, grid = centroids(manifest)
    faults = []
    worst = None
    for unit, (x, y) in units.items():
        offset = max(abs(x - centre[0]), abs(y - centre[1]))
        if worst is None or offset > worst[1]:
            worst = (unit, offset)
        # a hair of slack for the sum of rounded coordinates
        if offset > grid + 1e-9:
            faults.append(f"unit {unit} centroid at {x:.4f}, {y:.4f} is {offset:.4f} um from the centre "
                          f"{centre[0]:.4f}, {centre[1]:.4f}, more than one grid step of {grid} um")
    return faults, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell.checks.centroid")
    parser.add_argument("manifest")
    args = parser.parse_args(argv)
    try:
        faults, worst = check(load(args.manifest))
    except InputError as error:
        print(f"centroid: error, {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"centroid: {fault}")
    if faults:
        return 1
    print(f"centroid: pass, worst unit {worst[0]} at {worst[1]:.4f} um from the centre")
    return 0


if __name__ == "__main__":
    sys.exit(main())
