import argparse
import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from siacell import netlist

TOP = "dac9_logic"
BOUNDARY = (235, 4)
LABEL = 5
PIN = 16
DRAWING = 20
METALS = {"met1": 68, "met2": 69, "met3": 70}
VIA3 = (70, 44)
ABOVE_MET3 = (71, 72)

# the contract with the top level
MAX_WIDTH = 84.0
MAX_HEIGHT = 28.0
MET2_SPACING = 0.14  # m2.2
SOUTH = [f"EN{k}" for k in range(8)]
NORTH = ["C0", "C1", "C2", "C3", "CLK", "RST_N"]
SUPPLIES = ["VDDD", "VSS"]
GRAIN = 1e-6


class PointerGdsError(Exception):
    pass


def port_name(label):
    """A DEF port label by the schematic's name of that port bit (c[0] is C0)."""
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?", label)
    if not match:
        return None
    return netlist.port_name(match.group(1), None if match.group(2) is None else int(match.group(2)))


def schematic_ports(path, cell=TOP):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise PointerGdsError(f"{path}: no .subckt {cell} with ports")


def kit_paths():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    return {
        "lef": [library / "techlef/sky130_fd_sc_hd__nom.tlef", library / "lef/sky130_fd_sc_hd.lef"],
        "gds": library / "gds/sky130_fd_sc_hd.gds",
        "map": library.parents[1] / "libs.tech/klayout/tech/sky130A.map",
    }


def stream(def_path, kit):
    """The routed DEF with the kit's cells in place of their abstracts, as a layout of one top cell."""
    for path in [*kit["lef"], kit["gds"], kit["map"], def_path]:
        if not Path(path).is_file():
            raise PointerGdsError(f"missing input {path}")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit["map"])
    config.lef_files = [str(path) for path in kit["lef"]]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    merged = db.Layout()
    merged.read(str(def_path), options)
    tops = merged.top_cells()
    if len(tops) != 1:
        raise PointerGdsError(f"{def_path}: {len(tops)} top cells")
    top = tops[0]

    # abstracts give way to the kit's cells of the same name
    for cell in merged.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
    merged.read(str(kit["gds"]))

    layout = db.Layout()
    layout.dbu = merged.dbu
    layout.create_cell(top.name).copy_tree(top)
    empty = [cell.name for cell in layout.each_cell() if cell.is_empty()]
    if empty:
        raise PointerGdsError(f"cells without a kit layout: {', '.join(sorted(empty))}")
    return layout


def finish(layout, ports, top_name=TOP):
    """Rename the top cell and its port labels to the schematic's, and draw each pin shape on its metal."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PointerGdsError(f"{len(tops)} top cells")
    top = tops[0]
    top.name = top_name

    found = set()
    for number in METALS.values():
        for shape in top.shapes(layout.layer(number, LABEL)).each(db.Shapes.STexts):
            name = port_name(shape.text_string)
            if name not in ports:
                raise PointerGdsError(f"label {shape.text_string!r} names no port of {top_name}")
            shape.text_string = name
            found.add(name)
    missing = [name for name in ports if name not in found]
    if missing:
        raise PointerGdsError(f"no label for {', '.join(missing)}")

    # a strap that DEF gave no label of its own takes its net's name from the pin property
    for number in METALS.values():
        labels = top.shapes(layout.layer(number, LABEL))
        for name, region in pin_regions(layout, top, number).items():
            for polygon in region.each():
                if not label_inside(labels, polygon, name):
                    labels.insert(db.Text(name, db.Trans(polygon.bbox().center())))

    for number in METALS.values():
        pins = db.Region(top.shapes(layout.layer(number, PIN)))
        drawing = layout.layer(number, DRAWING)
        top.shapes(drawing).insert(pins - db.Region(top.shapes(drawing)))

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        high = info.layer in ABOVE_MET3 or (info.layer, info.datatype) == VIA3
        if high and not db.Region(top.begin_shapes_rec(index)).is_empty():
            raise PointerGdsError(f"shapes on {info}, above met3")
    return top


def label_inside(labels, polygon, name):
    return any(text.text_string == name and polygon.inside(text.text.trans.disp) for text in labels.each(db.Shapes.STexts))


def pin_regions(layout, top, number):
    """Merged pin shapes of one metal by port, named by the label on each or by its DEF net property."""
    labels = list(top.shapes(layout.layer(number, LABEL)).each(db.Shapes.STexts))
    shapes = {}
    for shape in top.shapes(layout.layer(number, PIN)).each():
        polygon = shape.polygon
        names = {text.text_string for text in labels if polygon.inside(text.text.trans.disp)}
        net = shape.property(1)
        if net is not None:
            names.add(port_name(str(net)) or str(net))
        if len(names) != 1:
            raise PointerGdsError(f"pin shape {shape.bbox} has {len(names)} names: {', '.join(sorted(names))}")
        shapes.setdefault(names.pop(), db.Region()).insert(polygon)
    return {name: region.merged() for name, region in shapes.items()}


def manifest(layout, ports, generator):
    """Die box and pin rectangles in um, from the finished layout."""
    top = layout.top_cells()[0]
    outline = db.Region(top.shapes(layout.layer(*BOUNDARY))).bbox()
    if outline.empty():
        raise PointerGdsError(f"{top.name} has no die outline on {BOUNDARY}")

    pins = {}
    for metal, number in METALS.items():
        for name, region in pin_regions(layout, top, number).items():
            if name not in ports:
                raise PointerGdsError(f"pin {name} is no port of {top.name}")
            for polygon in region.each():
                pins.setdefault(name, []).append({"layer": metal, "rect": microns(polygon.bbox(), layout.dbu)})
    for entries in pins.values():
        entries.sort(key=lambda entry: entry["rect"])
    missing = [name for name in ports if name not in pins]
    if missing:
        raise PointerGdsError(f"no pin shape for {', '.join(missing)}")
    return {
        "cell": top.name,
        "generator": generator,
        "bbox": microns(outline, layout.dbu),
        "pins": {name: pins[name] for name in ports},
    }


def microns(box, dbu):
    return [round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top)]


def contract_problems(record):
    """What in a manifest breaks the pin sides, supply straps and size agreed with the top level."""
    problems = []
    x0, y0, width, height = record["bbox"]
    if abs(x0) > GRAIN or abs(y0) > GRAIN:
        problems.append(f"die origin at ({x0}, {y0})")
    if width > MAX_WIDTH + GRAIN or height > MAX_HEIGHT + GRAIN:
        problems.append(f"die {width} x {height} um is over {MAX_WIDTH} x {MAX_HEIGHT}")

    pins = record["pins"]
    for name in SOUTH + NORTH + SUPPLIES:
        if not pins.get(name):
            problems.append(f"no pin {name}")
    for name, entries in pins.items():
        for entry in entries:
            left, bottom, right, top = entry["rect"]
            if entry["layer"] != "met2":
                problems.append(f"{name} on {entry['layer']}")
            if left < x0 - GRAIN or bottom < y0 - GRAIN or right > width + GRAIN or top > height + GRAIN:
                problems.append(f"{name} {entry['rect']} leaves the die")
            if not any(abs(a - b) <= GRAIN for a, b in ((left, x0), (bottom, y0), (right, width), (top, height))):
                problems.append(f"{name} {entry['rect']} is not on the die edge")

    south = [entry for name in SOUTH for entry in pins.get(name, [])[:1]]
    if any(abs(entry["rect"][1] - y0) > GRAIN for name in SOUTH for entry in pins.get(name, [])):
        problems.append("an enable pin is off the south edge")
    centres = [(entry["rect"][0] + entry["rect"][2]) / 2 for entry in south]
    if centres != sorted(centres) or len(set(centres)) != len(centres):
        problems.append(f"enable pins out of order: {', '.join(f'{x:.3f}' for x in centres)}")
    if any(abs(entry["rect"][3] - height) > GRAIN for name in NORTH for entry in pins.get(name, [])):
        problems.append("a code, clock or reset pin is off the north edge")

    for name in SUPPLIES:
        straps = [entry["rect"] for entry in pins.get(name, []) if abs(entry["rect"][1] - y0) <= GRAIN]
        if len(straps) < 2:
            problems.append(f"{len(straps)} {name} straps reach the south edge, 2 needed")
        for strap in straps:
            for pin in SOUTH:
                for entry in pins.get(pin, []):
                    gap = max(entry["rect"][0] - strap[2], strap[0] - entry["rect"][2])
                    if gap < MET2_SPACING - GRAIN:
                        problems.append(f"{name} strap {strap} is {gap:.3f} um from {pin}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/pointer_gds.py")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("gds", type=Path)
    parser.add_argument("manifest", type=Path)
    args = parser.parse_args(argv)

    try:
        ports = schematic_ports(args.schematic)
        layout = stream(args.def_path, kit_paths())
        finish(layout, ports)
        record = manifest(layout, ports, "flow/pointer.tcl")
        problems = contract_problems(record)
        if problems:
            raise PointerGdsError("; ".join(problems))
    except PointerGdsError as error:
        print(f"pointer_gds: {error}", file=sys.stderr)
        return 1
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(args.gds), options)
    args.manifest.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{args.gds}: {record['cell']}, {len(record['pins'])} pins, die {record['bbox'][2]} x {record['bbox'][3]} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
