"""The unit cell bench of the sizing study: its deck, its post script and the mismatch arithmetic."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import number
from siacell.spice import kit_file, templates

CELLS = 200
SIZES = {
    "10x5x4": (10.0, 5.0, 4),
    "12x6x4": (12.0, 6.0, 4),
    "8x4x4": (8.0, 4.0, 4),
    "12x6x1": (12.0, 6.0, 1),
}
PLAN = "10x5x4"
MISMATCH_PARAMETER = "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"
CELL_LINE = re.compile(r"^cell\s+(\S+)\s+ua\s*=\s*(\S+)\s+delvto_mv\s*=\s*(\S+)\s*$")


class BenchError(ValueError):
    pass


def size_label(tag):
    width, length, segments = SIZES[tag]
    return f"{width:g}/{length:g} x {segments}"


def size(tag):
    if tag not in SIZES:
        raise BenchError(f"size {tag!r} is not one of {', '.join(SIZES)}")
    width, length, segments = SIZES[tag]
    return dict(tag=tag, width=width, length=length, segments=segments)


def cell(tag):
    return templates.get_template("unit_char_cell.sp.j2").render(size(tag))


def deck(tag, cells=CELLS):
    parameters = size(tag)
    if cells < 2:
        raise BenchError(f"cells = {cells}: a spread needs two cells or more")
    return templates.get_template("unit_char.sp.j2").render(
        parameters, cells=cells, diode_w=parameters["width"] * parameters["segments"] / 4)


def parse_cells(text, cells=CELLS):
    """Current (uA) and mean threshold shift (mV) of every cell, in cell order."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("cell "):
            continue
        match = CELL_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unreadable line: {line.strip()!r}")
        index = match.group(1)
        if not index.isdigit():
            raise BenchError(f"cell {index!r} is not a cell number")
        cell = int(index)
        if cell in found:
            raise BenchError(f"cell {cell} is printed twice")
        current = number(f"cell {cell} current", match.group(2), BenchError)
        shift = number(f"cell {cell} delvto", match.group(3), BenchError)
        if current <= 0:
            raise BenchError(f"cell {cell}: {current} uA is not a unit current")
        found[cell] = (current, shift)
    if sorted(found) != list(range(cells)):
        missing = sorted(set(range(cells)) - set(found))
        extra = sorted(set(found) - set(range(cells)))
        raise BenchError(f"cells missing {missing[:5]}{' ...' if len(missing) > 5 else ''}, "
                         f"unknown {extra[:5]}")
    currents = [found[cell][0] for cell in range(cells)]
    shifts = [found[cell][1] for cell in range(cells)]
    return currents, shifts


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("need at least two samples")
    return float(np.std(values, ddof=1) / np.mean(values))


def current_per_shift(currents, shifts):
    """Least-squares slope of I / mean - 1 against the threshold shift, in 1/V."""
    currents = np.asarray(currents, dtype=float)
    shifts = np.asarray(shifts, dtype=float) * 1e-3
    if currents.size < 2 or np.ptp(shifts) == 0:
        raise ValueError("need at least two different threshold shifts")
    relative = currents / currents.mean() - 1
    return float(np.polyfit(shifts, relative, 1)[0])


def pelgrom_sigma(gm_id, width, length, segments, a_vt):
    # a_vt is the threshold sigma of one device times sqrt(area), V um
    return gm_id * a_vt / math.sqrt(width * length * segments)


def array_failure(sigma, limit, units=8, arrays=30):
    """Chance that at least one of the arrays exceeds the limit on the rms over its units."""
    # units rms^2 / sigma^2 is chi-square with units - 1 degrees of freedom
    chi2 = units * (limit / sigma) ** 2
    single = chi2_survival(chi2, units - 1)
    return 1 - (1 - single) ** arrays


def chi2_survival(x, dof):
    if dof % 2 == 0 or dof < 1:
        raise ValueError("odd degrees of freedom only")
    root = math.sqrt(x)
    tail = math.erfc(root / math.sqrt(2))
    density = math.exp(-x / 2) / math.sqrt(2 * math.pi)
    term, series = root, 0.0
    for order in range(1, (dof - 1) // 2 + 1):
        series += term
        term *= x / (2 * order + 1)
    return tail + 2 * density * series


def read_a_vt():
    """A_VT of pfet_01v8_lvt in V um, from the kit's global model parameters."""
    text = kit_file("libs.tech", "combined", "continuous", "models_global.spice").read_text()
    match = re.search(rf"\b{MISMATCH_PARAMETER}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise BenchError(f"{MISMATCH_PARAMETER} not found in the kit")
    return float(match.group(1))


def post(text, cells=CELLS):
    currents, shifts = parse_cells(text, cells)
    lines = [f"sigma_pct = {relative_sigma(currents) * 100:.6g}"]
    if np.ptp(shifts) > 0:
        lines.append(f"delvto_sigma_mv = {np.std(shifts, ddof=1):.6g}")
        lines.append(f"current_per_delvto = {current_per_shift(currents, shifts):.6g}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] in (["deck"], ["cell"]):
            if len(argv) != 3:
                print("usage: python3 -m benches.unit_char deck|cell SIZE OUT", file=sys.stderr)
                return 2
            out = Path(argv[2])
            text = deck(argv[1]) if argv[0] == "deck" else cell(argv[1])
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            return 0
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("unit_char: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        print(post((Path(folder) / "run.log").read_text()))
    except (OSError, BenchError, ValueError) as error:
        print(f"unit_char: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
