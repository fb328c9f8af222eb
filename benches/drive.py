"""The drive bench of the drawn cells: each cell's drain current on its extracted netlist
against the same fingers placed as kit devices, so that the loss to the cell's wiring shows."""

from siacell import gallery
from siacell.spice import ROOT, templates

from benches import command

CASES = ROOT / "tests" / "cases" / "drawn" / "cells.toml"


def cells(cases):
    """What the deck needs of every case, in the order of the case file."""
    found = []
    for name, (kind, params) in gallery.load_cases(cases).items():
        entry = dict(params, name=name, kind=kind)
        if kind == "row":
            pfet = params["device"].startswith("pfet")
            entry.update(gate="0" if pfet else "vdd", source="vdd" if pfet else "0", probes=[name])
        else:
            entry["probes"] = [f"{name}_{unit}" for unit in range(params["units"])]
        found.append(entry)
    return found


def deck(out, cases=CASES):
    shown = cases.relative_to(ROOT) if cases.is_relative_to(ROOT) else cases
    return templates.get_template("drive.sp.j2").render(cases=shown, cells=cells(cases))


def main(argv=None):
    return command("drive", None, deck, argv, errors=(gallery.CaseError,))


if __name__ == "__main__":
    raise SystemExit(main())
