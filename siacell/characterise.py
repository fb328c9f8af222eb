import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "characterise"
LIMITS = ROOT / "signoff" / "dac9.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIBRARY = PDK / "sky130.lib.spice"
MISMATCH_PARAMETER = "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"

FIGURES = ("unit_ua", "vsg", "m1_margin", "sw_margin", "m1_gm_id")
SEED = 1
JOBS = 3
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# corners outside ci
EXTRA_CORNERS = (
    ("ss_cold", "ss", 1.08, -40),
    ("sf_cold", "sf", 1.08, -40),
    ("ff_hot", "ff", 1.08, 125),
)

# width, length, segments per unit
SIZES = ((10, 5, 4), (12, 6, 4), (8, 4, 4), (12, 6, 1))
PLAN = SIZES[0]

SECTION = re.compile(r"\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"\.endl\b", re.IGNORECASE)
SWITCH = re.compile(r"\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", re.IGNORECASE)


class ParseError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    vdd: float
    temp: float
    width: float
    length: float
    segments: int
    samples: int = 0

    @property
    def size(self):
        return size_label(self.width, self.length, self.segments)


def size_label(width, length, segments):
    return f"{width:g}/{length:g} x {segments}"


def size_tag(width, length, segments):
    return f"{width:g}x{length:g}x{segments}"


def corner_of(case):
    return case.name.removeprefix("mm_").rsplit("_", 1)[0]


def render(case, seed=SEED):
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("siacell", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template("unit_char.sp.j2")
    return template.render(
        library=LIBRARY, corner=case.corner, vdd=case.vdd, temp=case.temp,
        width=case.width, length=case.length, segments=case.segments,
        samples=case.samples, seed=seed, vout=0.2, ibias="2.5u",
    )


def parse(text, samples=0):
    figures = {}
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in FIGURES:
            if len(words) != 2 or words[0] in figures:
                raise ParseError(f"bad line for {words[0]}: {line!r}")
            figures[words[0]] = number(words[0], words[1])
        elif words[0] == "sample":
            if len(words) != 3 or not words[1].isdigit():
                raise ParseError(f"bad sample line: {line!r}")
            index = int(words[1])
            if index in found:
                raise ParseError(f"sample {index} printed twice")
            found[index] = number(f"sample {index}", words[2])

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ParseError(f"missing {', '.join(missing)}")
    if sorted(found) != list(range(1, samples + 1)):
        raise ParseError(f"expected samples 1 to {samples}, got {len(found)}")
    figures["samples"] = [found[index] for index in range(1, samples + 1)]
    return figures


def library_sections(text):
    sections = {}
    body = None
    for line in text.splitlines():
        line = line.strip()
        if body is None:
            match = SECTION.fullmatch(line)
            if match:
                body = sections.setdefault(match.group(1).lower(), [])
        elif SECTION_END.match(line):
            body = None
        elif line and not line.startswith("*"):
            body.append(line)
    return sections


def mismatch_section(process, sections):
    # the kit switches mismatch on in a copy of the corner section that sets
    # MC_MM_SWITCH=1, so a copy that differs in anything else is not used
    name = f"{process}_mm"
    if process not in sections:
        return None, f"no section {process} in the kit"
    if name not in sections:
        return None, f"no section {name} in the kit"
    plain, switched = sections[process], sections[name]
    values = [SWITCH.fullmatch(line) for line in switched]
    values = [match.group(1) for match in values if match]
    if values != ["1"]:
        return None, f"{name} does not set MC_MM_SWITCH=1 exactly once"
    if [line for line in plain if not SWITCH.fullmatch(line)] != \
            [line for line in switched if not SWITCH.fullmatch(line)]:
        return None, f"{name} differs from {process} in more than MC_MM_SWITCH"
    return name, None


def number(name, word):
    if not NUMBER.fullmatch(word):
        raise ParseError(f"{name}: {word!r} is not a number")
    return float(word)


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("need at least two samples")
    return float(np.std(values, ddof=1) / np.mean(values))


def pelgrom_sigma(gm_id, width, length, segments, a_vt):
    # a_vt is the threshold sigma of one device times sqrt(area), V um
    return gm_id * a_vt / math.sqrt(width * length * segments)


def array_failure(sigma, limit, units=8, arrays=30):
    # 8 rms^2 / sigma^2 is chi-square with 7 degrees of freedom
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
    text = (PDK / "continuous" / "models_global.spice").read_text()
    match = re.search(rf"\b{MISMATCH_PARAMETER}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise ParseError(f"{MISMATCH_PARAMETER} not found in the kit")
    return float(match.group(1))


def load_limits():
    limits = tomllib.loads(LIMITS.read_text())
    specs = {spec["name"]: spec for spec in limits["spec"]}
    corners = [(corner["name"], corner["process"], corner["vdd"], corner["temp"])
               for corner in limits["corner"]]
    return corners, specs


def simulate(case, seed=SEED):
    folder = BUILD / case.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "unit_char.sp"
    deck.write_text(render(case, seed))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{case.name}: ngspice exited with {result.returncode}")
    try:
        return parse(result.stdout, case.samples)
    except ParseError as error:
        raise ParseError(f"{case.name}: {error}") from None


def all_corners():
    corners, _ = load_limits()
    return corners + list(EXTRA_CORNERS)


def cases(samples, sections):
    corners = all_corners()
    nominal = [Case(f"{name}_{size_tag(*size)}", process, vdd, temp, *size)
               for size in SIZES for name, process, vdd, temp in corners]

    # every size at tt, the plan size at every corner as well
    wanted = [(corner, size) for size in SIZES for corner in corners if corner[0] == "tt"]
    wanted += [(corner, PLAN) for corner in corners if corner[0] != "tt"]
    mismatch, refused = [], {}
    for (name, process, vdd, temp), size in wanted:
        section, reason = mismatch_section(process, sections)
        if section is None:
            refused[name] = reason
            continue
        mismatch.append(Case(f"mm_{name}_{size_tag(*size)}", section, vdd, temp, *size,
                             samples=samples))
    return nominal, mismatch, refused


def table(headers, rows):
    cells = [list(headers)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(cells[0], widths)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def mismatch_figures(case, results, a_vt, spread):
    corner = corner_of(case)
    operating = results[f"{corner}_{size_tag(case.width, case.length, case.segments)}"]
    sigma = relative_sigma(results[case.name]["samples"])
    expected = pelgrom_sigma(operating["m1_gm_id"], case.width, case.length,
                             case.segments, a_vt)
    failure = array_failure(sigma * 100, spread["max"], arrays=spread["samples"])
    return corner, operating, sigma, expected, failure


def report(nominal, mismatch, refused, results, a_vt, specs):
    current = specs["unit_current"]
    spread = specs["unit_mismatch"]

    rows = []
    for case in nominal:
        figures = results[case.name]
        inside = current["min"] <= figures["unit_ua"] <= current["max"]
        rows.append((case.size, corner_of(case), case.corner, f"{case.vdd:.2f}",
                     f"{case.temp:g}", f"{figures['unit_ua']:.3f}", f"{figures['vsg']:.3f}",
                     f"{figures['m1_margin'] * 1e3:.0f}", f"{figures['sw_margin'] * 1e3:.0f}",
                     "pass" if inside else "FAIL"))
    corner_table = table(("size", "case", "process", "vdd (V)", "temp (C)", "unit (uA)",
                          "vsg (V)", "m1 margin (mV)", "switch margin (mV)", "unit current"),
                         rows)

    rows = []
    for case in mismatch:
        corner, typical, sigma, expected, failure = mismatch_figures(case, results, a_vt, spread)
        if corner != "tt":
            continue
        rows.append((case.size, f"{case.width * case.length * case.segments:g}",
                     f"{typical['m1_gm_id']:.2f}", f"{sigma * 100:.3f}",
                     f"{expected * 100:.3f}", f"{sigma / expected:.2f}",
                     f"{failure:.1e}"))
    sigma_table = table(("size", "gate area (um2)", "gm/id (1/V)", "sigma (%)",
                         "pelgrom (%)", "ratio", "p(fail)"), rows)

    # plan size, one row per corner
    measured = {}
    for case in mismatch:
        if (case.width, case.length, case.segments) == PLAN:
            corner, _, sigma, expected, failure = mismatch_figures(case, results, a_vt, spread)
            measured[corner] = (case.corner, sigma, expected, failure)
    rows = []
    for name, process, vdd, temp in all_corners():
        figures = results[f"{name}_{size_tag(*PLAN)}"]
        if name in measured:
            section, sigma, expected, failure = measured[name]
            spread_cells = (section, f"{figures['m1_gm_id']:.2f}", f"{sigma * 100:.3f}",
                            f"{expected * 100:.3f}", f"{sigma / expected:.2f}", f"{failure:.1e}")
        else:
            spread_cells = ("none", f"{figures['m1_gm_id']:.2f}", "no mismatch", "", "", "")
        rows.append((name, process, f"{vdd:.2f}", f"{temp:g}", f"{figures['unit_ua']:.3f}",
                     f"{figures['vsg']:.3f}", f"{figures['m1_margin'] * 1e3:.0f}",
                     f"{figures['sw_margin'] * 1e3:.0f}") + spread_cells)
    plan_table = table(("case", "process", "vdd (V)", "temp (C)", "unit (uA)", "vsg (V)",
                        "m1 margin (mV)", "switch margin (mV)", "mismatch section",
                        "gm/id (1/V)", "sigma (%)", "pelgrom (%)", "ratio", "p(fail)"), rows)
    notes = "".join(f"{name}: no mismatch, {reason}\n" for name, reason in refused.items())
    return corner_table, sigma_table, plan_table, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell.characterise")
    parser.add_argument("--samples", type=int, default=200,
                        help="monte carlo samples per size (default 200)")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be at least 2")

    nominal, mismatch, refused = cases(arguments.samples, library_sections(LIBRARY.read_text()))
    _, specs = load_limits()
    a_vt = read_a_vt()

    # mismatch decks are the slow ones, so they go first
    everything = mismatch + nominal
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        figures = list(pool.map(simulate, everything))
    results = {case.name: result for case, result in zip(everything, figures)}

    corner_table, sigma_table, plan_table, notes = report(nominal, mismatch, refused,
                                                         results, a_vt, specs)
    summary = (f"{corner_table}\n\n{sigma_table}\n\n{plan_table}\n\n{notes}"
               f"samples {arguments.samples}, seed {SEED}, "
               f"a_vt {a_vt * 1e3:.2f} mV um ({MISMATCH_PARAMETER})\n")
    (BUILD / "summary.rst").write_text(summary)
    sys.stdout.write(summary)

    samples = {f"{case.size} {corner_of(case)}": results[case.name]["samples"]
               for case in mismatch}
    with open(BUILD / "samples.csv", "w") as handle:
        handle.write("sample," + ",".join(samples) + "\n")
        for index, row in enumerate(zip(*samples.values()), start=1):
            handle.write(f"{index}," + ",".join(f"{value:g}" for value in row) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
