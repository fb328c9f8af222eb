"""Kit paths, the template environment and the ngspice call."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130A"
CELL_LIBRARY = "sky130_fd_sc_hd"

# ngspice prints some errors after the progress line without a line break
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|error:|error on line|"
                     r"warning from checkvalid|could not find a valid modelname", re.IGNORECASE)

templates = jinja2.Environment(
    loader=jinja2.FileSystemLoader([Path(__file__).parent / "templates", ROOT / "benches"]),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


class SimulationError(RuntimeError):
    pass


class NetlistError(ValueError):
    pass


def kit_root(kit=KIT):
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit


def kit_file(*parts, kit=KIT):
    path = kit_root(kit).joinpath(*parts)
    if not path.is_file():
        raise FileNotFoundError(f"not found in the kit: {path}")
    return path


def model_library(kit=KIT):
    return kit_file("libs.tech", "combined", "sky130.lib.spice", kit=kit)


def cell_library(kit=KIT):
    return kit_file("libs.ref", CELL_LIBRARY, "spice", f"{CELL_LIBRARY}.spice", kit=kit)


def subcircuits(path):
    """Pin order of every subcircuit in a SPICE file."""
    pins = {}
    header = None
    for line in Path(path).read_text().splitlines():
        if header is not None and line.startswith("+"):
            header.extend(line[1:].split())
            continue
        header = None
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            if words[1] in pins:
                raise NetlistError(f"{path}: subcircuit {words[1]} defined twice")
            header = pins[words[1]] = words[2:]
    return pins


def failure(output):
    match = FAILURE.search(output)
    return match.group().strip() if match else None


def ngspice(deck, folder, name="deck.sp", kit=KIT):
    """Run a deck in batch in its own folder and return what ngspice printed.

    With a kit, its spinit goes beside the deck as .spiceinit, as the kit asks. The deck
    bounds its own run by its step count. A non-zero exit or any failure line raises
    SimulationError."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if kit is not None:
        (folder / ".spiceinit").write_text(kit_file("libs.tech", "combined", "spinit", kit=kit).read_text())
    (folder / name).write_text(deck)
    log = folder / f"{Path(name).stem}.log"
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    log.write_text(output)
    reason = failure(output) or (None if result.returncode == 0 else f"exit status {result.returncode}")
    if reason:
        raise SimulationError(f"ngspice failed ({reason}), see {log}")
    return output
