"""Shapes in Magic's sky130A layer names, and the Tcl that draws them."""

import json
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .spice import kit_file
from .tech import GRID

NM_GRID = round(GRID * 1000)


class ParameterError(ValueError):
    """A generator parameter that cannot be drawn; the message names it."""


def nm(value_um, name="dimension"):
    """Micrometres to integer nanometres, on the 5 nm grid or refused."""
    exact = value_um * 1000
    rounded = round(exact)
    if abs(exact - rounded) > 1e-6 or rounded % NM_GRID:
        raise ParameterError(f"{name} = {value_um} um is off the {GRID} um grid")
    return rounded


def um(value_nm):
    return f"{value_nm / 1000:.3f}um"


@dataclass
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x1 > self.x2:
            self.x1, self.x2 = self.x2, self.x1
        if self.y1 > self.y2:
            self.y1, self.y2 = self.y2, self.y1
        for value in (self.x1, self.y1, self.x2, self.y2):
            if value % NM_GRID:
                raise ParameterError(f"coordinate {value} nm is off the {GRID} um grid")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def um(self):
        return [self.x1 / 1000, self.y1 / 1000, self.x2 / 1000, self.y2 / 1000]


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int


@dataclass
class Instance:
    cell: str
    x: int
    y: int
    mirror: bool = False    # about the cell's own y axis


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    paths: list = field(default_factory=list)       # folders of .mag subcells
    gds_cells: list = field(default_factory=list)   # gds files of subcells, kept as read

    def place(self, cell, x, y, mirror=False):
        """An instance of cell with its origin at (x, y)."""
        for value in (x, y):
            if value % NM_GRID:
                raise ParameterError(f"{cell} placed at {value} nm, off the {GRID} um grid")
        self.instances.append(Instance(cell, x, y, mirror))

    def paint(self, layer, rect):
        if rect.width <= 0 or rect.height <= 0:
            raise ParameterError(f"empty {layer} shape in {self.name}")
        self.shapes.append((layer, rect))

    def port(self, text, layer, rect):
        index = 1 + len({label.text for label in self.labels})
        for label in self.labels:
            if label.text == text:
                index = label.port
        self.labels.append(Label(text, layer, rect, index))

    def bbox(self):
        rects = [rect for _, rect in self.shapes]
        return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                    max(r.x2 for r in rects), max(r.y2 for r in rects))

    def tcl(self):
        # shapes are painted in order: later layers take the area of earlier ones
        lines = ["drc off", "snap internal"]
        lines += [f"addpath {path}" for path in self.paths]
        if self.gds_cells:
            lines.append("gds readonly true")
            lines += [f"gds read {path}" for path in self.gds_cells]
        lines += [
            f"load {self.name} -silent",
            "select top cell",
            "erase *",
        ]
        for instance in self.instances:
            lines.append(f"box values {um(instance.x)} {um(instance.y)} {um(instance.x)} {um(instance.y)}")
            flip = " h" if instance.mirror else ""
            lines.append(f"getcell {instance.cell}{flip} child 0 0")
        for layer, rect in self.shapes:
            lines.append(f"box values {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}")
            lines.append(f"paint {layer}")
        for label in self.labels:
            rect = label.rect
            lines.append(f"box values {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}")
            lines.append(f"label {label.text} c {label.layer}")
            lines.append("select area label")
            lines.append(f"port make {label.port}")
            lines.append("select clear")
        lines += [
            "select top cell",
            f"save {self.name}",
            f"gds write {self.name}",
            "drc style drc(full)",
            "drc on",
            "drc check",
            "drc catchup",
            'puts "magic drc count: [drc list count total]"',
            "quit -noprompt",
        ]
        return "\n".join(lines) + "\n"


def magicrc():
    return kit_file("libs.tech", "magic", "sky130A.magicrc")


def build(cell, manifest, outdir, schematic=None):
    """Write the Tcl, run Magic in batch, then write the manifest and the schematic, if given."""
    if shutil.which("magic") is None:
        raise FileNotFoundError("magic is not on PATH")
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for suffix in (".mag", ".gds", ".manifest.json"):
        (outdir / f"{cell.name}{suffix}").unlink(missing_ok=True)
    script = outdir / f"{cell.name}.tcl"
    script.write_text(cell.tcl())
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())],
        cwd=outdir, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    (outdir / f"{cell.name}.magic.log").write_text(result.stdout + result.stderr)
    gds = outdir / f"{cell.name}.gds"
    if result.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"magic did not write {gds}; see {cell.name}.magic.log")
    count = None
    for line in result.stdout.splitlines():
        if line.startswith("magic drc count:"):
            count = int(line.split(":")[1])
    if count is None:
        raise RuntimeError(f"magic printed no drc count for {cell.name}")
    manifest = dict(manifest, magic_drc_count=count)
    (outdir / f"{cell.name}.manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    if schematic is not None:
        (outdir / f"{cell.name}.spice").write_text(schematic)
    return count
