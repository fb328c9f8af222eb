"""The primitive gallery: each primitive at two sizes and in both device kinds."""

import tomllib
from pathlib import Path

from . import dac9
from .logic_cell import LogicCell, label_tracks, logic_manifest
from .magic import ParameterError, build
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

CASE_KEYS = {
    "row": {"device", "w", "l", "fingers", "dummies"},
    "array": {"device", "w", "l", "units", "segments"},
    "logic": {"schematic", "order"},
}
NEEDED_KEYS = {"row": ("device", "w", "l"), "array": ("device", "w", "l"), "logic": ("schematic", "order")}


class CaseError(ValueError):
    """A case file that cannot be read as parameter sets."""


def load_cases(path):
    """Named parameter sets of a case file: [[row]], [[array]] and [[logic]] tables with a name each."""
    path = Path(path)
    try:
        tables = tomllib.loads(path.read_text())
    except OSError as error:
        raise CaseError(f"{path}: cannot read the cases ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: not TOML ({error})") from None
    unknown = set(tables) - set(CASE_KEYS)
    if unknown:
        raise CaseError(f"{path}: unknown tables {', '.join(sorted(unknown))}")
    cases = {}
    for kind, keys in CASE_KEYS.items():
        for index, entry in enumerate(tables.get(kind, [])):
            name = entry.get("name")
            where = f"{path}: {kind} {index + 1}"
            if not isinstance(name, str) or not name.isidentifier():
                raise CaseError(f"{where}: name {name!r} is not a cell name")
            if name in cases or name in ROWS or name in ARRAYS or name == dac9.ARRAY["name"]:
                raise CaseError(f"{where}: name {name} is taken")
            params = {key: value for key, value in entry.items() if key != "name"}
            if set(params) - keys:
                raise CaseError(f"{where}: unknown keys {', '.join(sorted(set(params) - keys))}")
            needed = NEEDED_KEYS[kind]
            if not set(needed) <= set(params):
                raise CaseError(f"{where}: {', '.join(needed[:-1])} and {needed[-1]} are needed")
            if kind == "logic":
                _check_logic(where, params)
            cases[name] = (kind, params)
    if not cases:
        raise CaseError(f"{path}: no cases")
    return cases


def _check_logic(where, params):
    if not isinstance(params["schematic"], str):
        raise CaseError(f"{where}: schematic is not a SPICE text")
    order = params["order"]
    if not isinstance(order, list) or not order or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(device, str) for device in pair)
            for pair in order):
        raise CaseError(f"{where}: order is not a list of [pfet, nfet] names (\"\" for none)")


def build_array(name, outdir, params=None):
    params = ARRAYS[name] if params is None else params
    return dac9.build_array(outdir, dict(params, name=name))


def build_row(name, outdir, params=None):
    params = ROWS[name] if params is None else params
    row = FetRow(**params)
    cell, manifest = row_cell(name, row)
    schematic = templates.get_template("fet_row.spice.j2").render(
        dict(params, name=name, dummies=row.dummies))
    return build(cell, manifest, outdir, schematic)


def logic_case(name, params):
    """The cell and manifest of a logic case: its schematic's ports on their tracks, the rails on met1."""
    logic = LogicCell(name, params["schematic"], [tuple(device or None for device in pair)
                                                  for pair in params["order"]])
    drawn = logic.draw()
    cell = drawn.cell
    rails = {logic.supply: drawn.supply, logic.ground: drawn.ground}
    for net in logic.ports:
        if net in rails:
            cell.port(net, "m1", rails[net])
        else:
            label_tracks(cell, drawn, [net])
    manifest = logic_manifest(name, "siacell.gallery.build_logic", {"order": params["order"]}, drawn,
                              ground=logic.ground)
    return cell, manifest


def build_logic(name, outdir, params):
    cell, manifest = logic_case(name, params)
    return build(cell, manifest, outdir, params["schematic"].strip() + "\n")


def build_case(cases, name, outdir):
    if name not in cases:
        raise ParameterError(f"cell = {name!r}: not in the cases")
    kind, params = cases[name]
    builders = {"row": build_row, "array": build_array, "logic": build_logic}
    return builders[kind](name, outdir, params)
