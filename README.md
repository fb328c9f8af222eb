# siacell

Siacell draws SKY130 analog layout primitives for delta-sigma converters: matched transistor rows, guard rings and common-centroid arrays of unit current sources, from `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt` on a 1.2 V supply. Each cell is described once by a parameter set. Jinja2 templates render its schematic, and a Python generator writes the Magic Tcl that draws its layout. The first block is dac9, the rotated 9-level current-cell DAC.

## Commands

    make         # every netlist, layout and bench deck, from source into build/
    make test    # signoff run on each configuration, then the tests

Both first install the Python packages that `pyproject.toml` names (`make install`), with the `python3` on the path; siacell itself runs from this folder. `make test` is what CI runs (`.ci/run`, which also installs `make` and `patch` and prints `signoff/pending`).

Studies that CI does not run go through `signoff sim` on configurations of their own: `signoff/dac9_crossings.toml` for the corners outside CI, and `make characterise` for the unit sizing study (`signoff/unit_sizing.toml`).

## Sign-off

The project needs the command `signoff`, which judges what the project builds: the kit's KLayout and Magic DRC, Magic extraction with netgen LVS, parasitic extraction, the specification's benches, the project's faults and the lock of the limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every item of the specification that is not met or not built yet.

`make test` runs `signoff/dac9.toml` (the block), `signoff/primitives.toml` (the gallery) and `signoff/drawn_cells.toml`, a fixed list of generator parameter sets in `tests/cases/drawn/cells.toml` that guards the generators at the edges of their range, and the logic cells of `tests/cases/logic/cells.toml`, whose column orders cross their inputs.

The limits (`signoff/*.limits.toml`) are copies of locked files and are never edited here.

## Tools

| tool | named in the plan | used here |
|---|---|---|
| Python | 3.11 | 3.11.7 |
| ngspice | 45 | 45 |
| Magic | 8.3 | 8.3.629 |
| netgen | | 1.5.321 |
| KLayout | 0.30 | 0.30.8 (program), 0.30.12 (Python module, from PyPI) |
| Yosys | | 0.69 |
| Icarus Verilog | | 13.0 |
| OpenROAD | | 26Q2, with the sky130hd platform of the flow in `$FLOW_HOME` (its track file only) |
| cocotb | | 2.1.0 (from PyPI) |
| Jinja2 | | 3.1.6 |
| process kit | sky130A | sky130A under `$PDK_ROOT` |

Magic, netgen, KLayout, ngspice, Yosys, Icarus Verilog, OpenROAD and `signoff` come with the machine; `.ci/run` checks for them and installs the rest.

## Layout

| path | contents |
|---|---|
| `siacell/` | technology constants, kit paths and the ngspice call (`spice.py`), Magic Tcl writer, primitives, array generator, logic-cell generator, the dac9 cells and bias, the dac9 top level (`top.py`), behavioural loop, own checks, a PNG of a layout (`render.py`) |
| `siacell/templates/` | Jinja2 SPICE templates of the cells |
| `rtl/` | Verilog of the dac9 pointer |
| `flow/` | Yosys script of the pointer, the OpenROAD script that places and routes it into the macro `dac9_logic`, and the KLayout step that streams the macro's GDS with the kit's cells |
| `benches/` | bench decks and their post scripts, one module a bench (`python3 -m benches.NAME`) |
| `signoff/` | sign-off and study configurations, copies of the locked limits, `pending` |
| `tests/` | pytest tests, `tests/cases/` (inputs written here), `tests/faults/` (deliberate test bugs) |
| `doc/` | dac9 datasheet, margins and crossings, primitive reference, pointer, mismatch shaping, unit sizing record, design review |
