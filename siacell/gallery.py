"""The primitive gallery: each primitive at two sizes and in both device kinds."""

from pathlib import Path

from . import dac9
from .magic import build
from .primitives import FetRow, row_cell
from .spice import templates

ROWS = {
    "row_p_small": dict(device="pfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1),
    "row_p_large": dict(device="pfet_01v8_lvt", w=5.0, l=2.0, fingers=2, dummies=1),
    "row_n_small": dict(device="nfet_01v8_lvt", w=0.42, l=0.15, fingers=6, dummies=1),
    "row_n_large": dict(device="nfet_01v8_lvt", w=4.0, l=1.0, fingers=4, dummies=2),
}

ARRAYS = {
    "array_p_small": dict(device="pfet_01v8_lvt", w=1.0, l=0.5, units=4, segments=2),
}


def build_array(name, outdir):
    return dac9.build_array(outdir, dict(ARRAYS[name], name=name))


def build_row(name, outdir):
    params = ROWS[name]
    row = FetRow(**params)
    cell, manifest = row_cell(name, row)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    count = build(cell, manifest, outdir)
    schematic = templates.get_template("fet_row.spice.j2").render(dict(params, name=name))
    (outdir / f"{name}.spice").write_text(schematic)
    return count
