"""Cell parameters of dac9 and the views built from them."""

from pathlib import Path

from .array import CommonCentroidArray
from .magic import build
from .spice import templates

ARRAY = {
    "name": "dac9_array",
    "device": "pfet_01v8_lvt",
    "w": 5.0,
    "l": 5.0,
    "units": 8,
    "segments": 4,
}

FINGERS = 2

def array_schematic(params=ARRAY):
    return templates.get_template("cc_array.spice.j2").render(
        dict(params, fingers=FINGERS, supply="VDDA", gate="VBP"))


def build_array(outdir, params=ARRAY):
    array = CommonCentroidArray(**params)
    cell = array.draw()
    return build(cell, array.manifest, outdir, array_schematic(params))


CELL = {
    "name": "dac9_cell",
    "switch_w": 2.0,
    "switch_l": 0.35,
    "n_w": 0.42,
    "n_l": 0.15,
    "p_device": "pfet_01v8",
    "p_w": 0.42,
    "p_l": 0.15,
    "clock_p_l": 0.15,
    "tg_n_w": 0.42,
    "tg_p_w": 0.42,
    "driver_p_w": 0.42,
}

# columns of the cell's logic, pfet over nfet; the master's transmission gates pair across
# the latch so that each column's gate is one clock phase
CELL_ORDER = [
    ("IMP", "IMN"), ("GMPB", "GMNB"), ("GMPA", "GMNA"), ("TMFP", "TMN"), ("TMP", "TMFN"), ("ICP", "ICN"),
    ("DPPB", "DPNB"), (None, "DPNA"), ("DPPD", "DPND"),
    (None, "DNNA"), ("DNPB", "DNNB"), ("DNPC", "DNNC"), ("DNPD", "DNND"), ("IRP", "IRN"),
]

BIAS = {
    "name": "dac9_bias",
    "mirror_w": 10.0,
    "mirror_l": 4.0,
    "mirror_fingers": 4,
    "branch_w": 5.0,
    "mirror_dummies": 1,
    "diode_w": ARRAY["w"],
    "diode_l": ARRAY["l"],
    "diode_fingers": 1,
    "diode_dummies": 0,
    "decap_w": 10.0,
    "decap_l": 10.0,
    "decap_fingers": 1,
    "ring_width": 0.5,
}

CLOCK = {
    "name": "dac9_clock",
    "root_n_w": 0.42,
    "root_p_w": 0.84,
    "branch_n_w": 0.84,
    "branch_p_w": 1.68,
    "n_l": 0.15,
    "p_l": 0.35,
}

CLOCK_ORDER = [("B0P", "B0N"), ("RP", "RN"), ("B1P", "B1N")]

TOP = {
    "name": "dac9",
    "units": ARRAY["units"],
    "array": ARRAY["name"],
    "bias": BIAS["name"],
    "cell": CELL["name"],
    "clock": CLOCK["name"],
    "logic": "dac9_logic",
}


def schematic():
    """The dac9 subcircuit with the subcircuits of its own cells; the array and the
    logic are cells of their own."""
    parts = [("dac9.spice.j2", TOP), ("dac9_cell.spice.j2", CELL), ("dac9_bias.spice.j2", BIAS),
             ("dac9_clock.spice.j2", CLOCK)]
    return "\n".join(templates.get_template(template).render(params).strip() + "\n" for template, params in parts)


def build_schematic(outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / "dac9.spice").write_text(schematic())
