"""Cell parameters of dac9 and the views built from them."""

from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from .array import CommonCentroidArray
from .magic import build

ARRAY = {
    "name": "dac9_array",
    "device": "pfet_01v8_lvt",
    "w": 5.0,
    "l": 5.0,
    "units": 8,
    "segments": 4,
}

FINGERS = 2

templates = Environment(loader=PackageLoader("siacell", "templates"), undefined=StrictUndefined,
                        keep_trailing_newline=True)


def array_schematic(params=ARRAY):
    return templates.get_template("cc_array.spice.j2").render(
        dict(params, fingers=FINGERS, supply="VDDA", gate="VBP",
             widths={int(unit): width for unit, width in (params.get("widths") or {}).items()}))


def build_array(outdir, params=ARRAY):
    array = CommonCentroidArray(**params)
    cell = array.draw()
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    count = build(cell, array.manifest, outdir)
    (outdir / f"{array.name}.spice").write_text(array_schematic(params))
    return count
