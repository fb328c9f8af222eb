import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import dac9, tran
from .netlist import LIBRARY, cell_library, kit_file, subcircuits
from .pointer import Pointer

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
OUT = BUILD / "crossing"
LIMITS = ROOT / "signoff" / "dac9.limits.toml"
NETLISTS = (
    (BUILD / "dac9_logic" / "dac9_logic.spice", ("dac9_logic",)),
    (BUILD / "dac9_array" / "dac9_array.spice", ("dac9_array",)),
    (BUILD / "dac9" / "dac9.spice", ("dac9", "dac9_cell", "dac9_bias", "dac9_clock")),
)
TRAN_DECK = BUILD / "dac9" / "tran.sp"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
JOBS = 3
TIMEOUT = 3600          # s per ngspice run
DECK = "deck.sp"

SECTION = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
TRAN = re.compile(r"^\s*tran\b(.*)$", re.IGNORECASE | re.MULTILINE)
OWN_SETUP = re.compile(r"^\s*(\.lib|\.temp|\.param\s+vdd\b|\.include|\.option\s+abstol)",
                       re.IGNORECASE | re.MULTILINE)
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)
# ngspice prints its errors after the progress line without a line break
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|Error:|Error on line|"
                     r"warning from checkvalid", re.IGNORECASE)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# margins bench
MARGIN_GROUPS = ("unit", "switch", "mirror", "nfet_diode", "pfet_diode")
MARGINS_FILE = "margins.txt"
IREF = "2.5u"
CAPACITANCE = "100f"
HELD_PERIODS = 3
SAMPLE_TOLERANCE = 1e-3     # ns
SINGLE_LINES = ("time_ns", "supply", "outp")

# flip-flop bench
FLIP_FLOP_FILE = "flip_flop.txt"
DEVICES_FILE = "devices.txt"
SLOW_PERIOD = 100.0     # ns
FLIP_FLOP_STOP = 600.0  # ns
# storage node of the master latch in the kit's netlist of dfstp_1, pulled up through hvt pfets
MASTER_NODE = "a_476_47#"

# probe bench
PROBE_FILE = "probe.txt"
FLIP_FLOP = f"{LIBRARY}__df"
# yosys names each register bit after a net of the decode it equals,
# bit B of mod8(K - 1 - P) for decode K
REGISTER_NET = re.compile(r"decode_(\d+)_distance_(\d+)")


class CrossingError(ValueError):
    pass


class ParseError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    vdd: float
    temp: float

    def label(self):
        return f"{self.process}, {self.vdd:.2f} V, {self.temp:g} C"


# outside ci
CROSSINGS = (
    Case("ss_cold", "ss", 1.08, -40),
    Case("sf_cold", "sf", 1.08, -40),
    Case("ff_hot", "ff", 1.08, 125),
)


def ci_cases(path=LIMITS):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read the corners of {path}: {error}") from None
    return tuple(Case(corner["name"], corner["process"], float(corner["vdd"]),
                      float(corner["temp"])) for corner in limits.get("corner", []))


def known_cases():
    cases = {}
    for case in CROSSINGS + ci_cases():
        cases.setdefault(case.name, case)
    return cases


def parse_case(word, cases):
    """A case by name, or NAME=PROCESS,VDD,TEMP for one outside the table."""
    if word in cases:
        return cases[word]
    name, equals, rest = word.partition("=")
    fields = rest.split(",")
    if not equals or len(fields) != 3 or not re.fullmatch(r"[A-Za-z0-9_.+-]+", name):
        raise CrossingError(f"unknown case {word!r}, neither one of {', '.join(cases)} "
                            "nor NAME=PROCESS,VDD,TEMP")
    try:
        return Case(name, fields[0], float(fields[1]), float(fields[2]))
    except ValueError:
        raise CrossingError(f"case {word!r}: VDD and TEMP must be numbers") from None


# margins bench

@dataclass(frozen=True)
class Device:
    group: str
    name: str           # instance path below XDUT
    model: str
    drain: str
    source: str


def margin_devices():
    units, segments = dac9.ARRAY["units"], dac9.ARRAY["segments"]
    pfet, nfet = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt"
    array = f"sky130_fd_pr__{dac9.ARRAY['device']}"
    devices = [Device("unit", f"xarray.xm{unit}_{segment}", array, f"xdut.d{unit}", "vdda")
               for unit in range(units) for segment in range(segments)]
    devices += [Device("switch", f"xcell{unit}.xsp", pfet, "outp", f"xdut.d{unit}")
                for unit in range(units)]
    devices.append(Device("mirror", "xbias.xn1", nfet, "xdut.vbp", "0"))
    devices.append(Device("nfet_diode", "xbias.xn0", nfet, "iref", "0"))
    devices += [Device("pfet_diode", f"xbias.xp{finger}", pfet, "xdut.vbp", "vdda")
                for finger in range(dac9.BIAS["diode_fingers"])]
    return devices


def margins_stop():
    """The end of the last period with the code held, where the margins are taken."""
    last_edge = tran.FIRST_EDGE + (tran.RESET_EDGES + HELD_PERIODS - 1) * tran.PERIOD
    return last_edge + tran.PERIOD - tran.SAMPLE_BEFORE


def margins_deck():
    environment = jinja2.Environment(loader=jinja2.PackageLoader("siacell", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    # the code changes after the last reset edge, as it would from a register on CLK
    first_code_edge = tran.FIRST_EDGE + tran.RESET_EDGES * tran.PERIOD
    return environment.get_template("margins.sp.j2").render(
        iref=IREF, load=f"{tran.LOAD_OHMS:g}", capacitance=CAPACITANCE,
        first_edge=tran.FIRST_EDGE, slew=tran.SLEW, period=tran.PERIOD,
        release=tran.FIRST_EDGE + (tran.RESET_EDGES - 1) * tran.PERIOD + tran.PERIOD / 2,
        code_change=first_code_edge - tran.PERIOD + tran.CODE_DELAY,
        stop=margins_stop(), max_step=tran.MAX_STEP,
        devices=margin_devices(), units=dac9.ARRAY["units"])


def number(what, word):
    if not NUMBER.fullmatch(word):
        raise ParseError(f"{what}: {word!r} is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise ParseError(f"{what}: {word!r} is not finite")
    return value


@dataclass
class Margins:
    time_ns: float
    devices: dict       # name: (group, margin, vds, vdsat), all mV
    drains: list        # V, unit 0 first
    supply: float       # V
    outp: float         # V
    gates: list         # V, switch to OUTP of unit 0 first

    def off(self):
        """Units whose switch to OUTP is not on."""
        return [unit for unit, gate in enumerate(self.gates) if gate >= self.supply / 2]


def parse_margins(text, devices=None, units=None):
    devices = margin_devices() if devices is None else devices
    units = dac9.ARRAY["units"] if units is None else units
    groups = {device.name: device.group for device in devices}
    found, per_unit, single = {}, {"drain": {}, "gate": {}}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in SINGLE_LINES and len(words) == 2 and words[0] not in single:
            single[words[0]] = number(words[0], words[1])
        elif words[0] == "margin" and len(words) == 6:
            group, name = words[1], words[2]
            if groups.get(name) != group:
                raise ParseError(f"unknown device {group} {name}")
            if name in found:
                raise ParseError(f"{name} printed twice")
            found[name] = (group, *(number(name, word) for word in words[3:]))
        elif words[0] in per_unit and len(words) == 3 and words[1].isdigit():
            values, unit = per_unit[words[0]], int(words[1])
            if unit >= units or unit in values:
                raise ParseError(f"{words[0]} of unit {unit} unknown or printed twice")
            values[unit] = number(f"{words[0]} {unit}", words[2])
        else:
            raise ParseError(f"unparsed line: {line.strip()!r}")
    for name in SINGLE_LINES:
        if name not in single:
            raise ParseError(f"no {name} line")
    missing = [name for name in groups if name not in found]
    if missing:
        raise ParseError(f"no margin for {', '.join(missing)}")
    for kind, values in per_unit.items():
        if sorted(values) != list(range(units)):
            raise ParseError(f"{kind} of units {sorted(set(range(units)) - set(values))} missing")
    for name, (_, margin, vds, vdsat) in found.items():
        if abs(vds - vdsat - margin) > 1e-3 * max(1.0, abs(vds)):
            raise ParseError(f"{name}: margin {margin} is not {vds} - {vdsat}")
    return Margins(single["time_ns"], {name: found[name] for name in groups},
                   [per_unit["drain"][unit] for unit in range(units)], single["supply"],
                   single["outp"], [per_unit["gate"][unit] for unit in range(units)])


def worst(margins):
    """The device of least margin in every group, as (name, margin in mV)."""
    least = {}
    for name, (group, margin, _, _) in margins.devices.items():
        if group not in least or margin < least[group][1]:
            least[group] = (name, margin)
    return {group: least[group] for group in MARGIN_GROUPS if group in least}


def margins_post(folder):
    path = Path(folder) / MARGINS_FILE
    try:
        margins = parse_margins(path.read_text())
    except OSError as error:
        print(f"margins: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 2
    except ParseError as error:
        print(f"margins: {path}: {error}", file=sys.stderr)
        return 2
    if abs(margins.time_ns - margins_stop()) > SAMPLE_TOLERANCE:
        print(f"margins: taken at {margins.time_ns:.4f} ns, not at {margins_stop():.4f} ns",
              file=sys.stderr)
        return 2

    least = worst(margins)
    lines = [f"time_ns = {margins.time_ns:.6g}"]
    for group, (name, margin) in least.items():
        lines.append(f"margin_{group}_mv = {margin:.6g} {name}")
    lines += [f"unit_drain_v = {drain:.6g}" for drain in margins.drains]
    on = len(margins.gates) - len(margins.off())
    lines.append(f"cells_on_outp = {on}")
    lines.append(f"outp_mv = {margins.outp * 1e3:.6g}")
    if on:
        lines.append(f"unit_mean_ua = {margins.outp / on / tran.LOAD_OHMS * 1e6:.6g}")
    print("\n".join(lines))
    status = 0
    if margins.off():
        # a cell steered to OUTN leaves OUTP below full scale, so its switch margin means nothing
        print(f"margins: not at full scale, units {' '.join(map(str, margins.off()))} "
              "are not on OUTP", file=sys.stderr)
        status = 1
    below = [f"{name} ({margin:.1f} mV)" for name, margin in least.values() if margin < 0]
    if below:
        print(f"margins: out of saturation: {', '.join(below)}", file=sys.stderr)
        status = 1
    return status


# flip-flop bench

def flip_flop_deck():
    """One register cell of the pointer alone, at the clock of the bench and at a tenth of it."""
    cell = f"{LIBRARY}__dfstp_1"
    period, slew, first = tran.PERIOD, tran.SLEW, tran.FIRST_EDGE
    release = first + (tran.RESET_EDGES - 1) * period + period / 2

    def clock(name, length, start):
        return (f"V{name.upper()} {name} 0 pulse(0 {{vdd}} {start - slew / 2:g}n {slew:g}n "
                f"{slew:g}n {length / 2 - slew:g}n {length:g}n)")

    def data(name, length, start):
        # D toggles every clock period, a quarter period after the edge, so that neither
        # setup nor hold is short and only the rate is checked
        change = start + length / 4
        return (f"V{name.upper()} {name} 0 pulse(0 {{vdd}} {change:g}n {slew:g}n {slew:g}n "
                f"{length - slew:g}n {2 * length:g}n)")

    lines = [
        f"dac9 flip-flop check: {cell} with D toggling, at {1e3 / period:g} MHz and at "
        f"{1e3 / SLOW_PERIOD:g} MHz",
        "",
        "VDDD vddd 0 {vdd}",
        f"VSET set_b 0 pwl(0 0 {release:g}n 0 {release + slew:g}n {{vdd}})",
        clock("clk", period, first),
        data("d", period, first + period),
        clock("clks", SLOW_PERIOD, SLOW_PERIOD / 2),
        data("ds", SLOW_PERIOD, SLOW_PERIOD / 2),
        f"XFAST clk d set_b 0 0 vddd vddd q {cell}",
        f"XSLOW clks ds set_b 0 0 vddd vddd qs {cell}",
        "",
        "* a pfet and an nfet of the kinds in the cell, at full drive, for threshold and current",
        "VON on 0 {vdd}",
        "XPH 0 0 on on sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
        "XNH on on 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "",
        ".control",
        "set num_threads=1",
        f"tran 5p {FLIP_FLOP_STOP:g}n 0 {tran.MAX_STEP}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {FLIP_FLOP_FILE} v(clk) v(d) v(q) v(clks) v(ds) v(qs) v(vddd) "
        f"v(xfast.{MASTER_NODE})",
        "let pfet_vth = abs(@m.xph.msky130_fd_pr__pfet_01v8_hvt[vth])",
        "let pfet_ua = abs(@m.xph.msky130_fd_pr__pfet_01v8_hvt[id]) * 1e6",
        "let nfet_vth = abs(@m.xnh.msky130_fd_pr__nfet_01v8[vth])",
        "let nfet_ua = abs(@m.xnh.msky130_fd_pr__nfet_01v8[id]) * 1e6",
        f'echo "pfet_01v8_hvt $&pfet_vth $&pfet_ua" > {DEVICES_FILE}',
        f'echo "nfet_01v8 $&nfet_vth $&nfet_ua" >> {DEVICES_FILE}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def register_errors(wave, clock, data, output, length, first, stop):
    """Edges after which Q differs from the D of just before the edge, and the edges checked."""
    errors, edges = 0, 0
    edge = first
    while edge + length - tran.SAMPLE_BEFORE <= stop:
        half = wave.at("v(vddd)", edge) / 2
        want = wave.at(data, edge - tran.SAMPLE_BEFORE) > half
        got = wave.at(output, edge + length - tran.SAMPLE_BEFORE) > half
        errors += want != got
        edges += 1
        edge += length
    return errors, edges


def flip_flop_post(folder):
    folder = Path(folder)
    columns = ["time", "v(clk)", "v(d)", "v(q)", "v(clks)", "v(ds)", "v(qs)", "v(vddd)",
               f"v(xfast.{MASTER_NODE})"]
    try:
        wave = type("FlipFlop", (tran.Waveform,), {"COLUMNS": columns})(folder / FLIP_FLOP_FILE)
        devices = {}
        for line in (folder / DEVICES_FILE).read_text().splitlines():
            words = line.split()
            if len(words) != 3 or words[0] in devices:
                raise ParseError(f"{DEVICES_FILE}: unparsed line {line.strip()!r}")
            devices[words[0]] = [number(words[0], word) for word in words[1:]]
        if sorted(devices) != ["nfet_01v8", "pfet_01v8_hvt"]:
            raise ParseError(f"{DEVICES_FILE}: devices {sorted(devices)}")
    except (tran.WaveformError, ParseError) as error:
        print(f"flip_flop: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"flip_flop: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2

    first = tran.FIRST_EDGE + tran.RESET_EDGES * tran.PERIOD
    fast = register_errors(wave, "v(clk)", "v(d)", "v(q)", tran.PERIOD, first, FLIP_FLOP_STOP)
    slow = register_errors(wave, "v(clks)", "v(ds)", "v(qs)", SLOW_PERIOD, SLOW_PERIOD / 2,
                           FLIP_FLOP_STOP)
    master = wave.columns[f"v(xfast.{MASTER_NODE})"][wave.time >= first]
    print(f"fast_errors = {fast[0]} of {fast[1]} edges")
    print(f"slow_errors = {slow[0]} of {slow[1]} edges")
    print(f"master_low_v = {master.min():.6g}")
    print(f"master_high_v = {master.max():.6g}")
    for name, (vth, current) in sorted(devices.items()):
        print(f"{name}_vth_v = {vth:.6g}")
        print(f"{name}_on_ua = {current:.6g}")
    if fast[0] or slow[0]:
        print("flip_flop: Q does not follow D", file=sys.stderr)
        return 1
    return 0


# probe bench

@dataclass(frozen=True)
class RegisterBit:
    net: str
    cell: int           # K of decode_K_distance_B
    bit: int            # B

    def level(self, position, cells):
        return ((self.cell - 1 - position) % cells) >> self.bit & 1


def register_bits(logic=NETLISTS[0][0], library=None):
    """The Q nets of the pointer's flip-flops and the bit of the position each holds."""
    pins = subcircuits(library or cell_library())
    bits = []
    for line in Path(logic).read_text().splitlines():
        words = line.split()
        if len(words) < 2 or not words[0].upper().startswith("X") or \
                not words[-1].startswith(FLIP_FLOP):
            continue
        if words[-1] not in pins or "Q" not in pins[words[-1]]:
            raise CrossingError(f"{logic}: {words[0]} is a {words[-1]}, not a flip-flop with Q")
        net = words[1:-1][pins[words[-1]].index("Q")]
        match = REGISTER_NET.fullmatch(net)
        if not match:
            raise CrossingError(f"{logic}: cannot tell which bit of the pointer {net} holds")
        bits.append(RegisterBit(net.lower(), int(match.group(1)), int(match.group(2))))
    if not bits:
        raise CrossingError(f"{logic} has no flip-flops")
    return bits


def probe_columns(bits, units=tran.UNITS):
    columns = ["v(clk)", "v(xdut.clk0)", "v(xdut.clk1)", "v(vddd)"]
    columns += [f"v(xdut.en{unit})" for unit in range(units)]
    columns += [f"v(xdut.xlogic.{bit.net})" for bit in bits]
    columns += [f"v(xdut.xcell{unit}.q)" for unit in range(units)]
    return columns


def probe_deck():
    """The tran bench with the enables, the pointer register and the cell latches written out."""
    lines = tran_deck().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise CrossingError(f"{TRAN_DECK} has {len(ends)} .endc lines, expected one")
    extra = f"wrdata {PROBE_FILE} " + " ".join(probe_columns(register_bits()))
    return "\n".join(lines[:ends[0]] + [extra] + lines[ends[0]:]) + "\n"


def crossings(wave, name, level, start, stop):
    """Times at which a column crosses a level between two times."""
    inside = (wave.time > start) & (wave.time <= stop)
    times, values = wave.time[inside], wave.columns[name][inside] - level
    found = []
    for index in range(len(values) - 1):
        if (values[index] < 0) != (values[index + 1] < 0):
            t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
            found.append(t0 + (t1 - t0) * v0 / (v0 - v1))
    return found


def word(levels):
    return "".join("1" if level else "0" for level in levels)


@dataclass
class Step:
    period: tran.Period
    enables: str        # cell 0 first, sampled just before the edge that takes the code
    cells: str          # cell latches at the end of the period
    position: int       # model pointer after the edge
    register: str       # flip-flop outputs at the end of the period, in the order of bits
    expected: str       # the same from the model
    settle: float       # ns from the previous edge to the last enable crossing before this edge
    clock_to_q: float   # ns from the edge to the last flip-flop crossing, nan if none moved


def trace(wave, bits, periods=None, units=tran.UNITS):
    periods = periods or tran.schedule()
    pointer = Pointer(units)
    steps = []
    for period in periods:
        before, end = period.edge - tran.SAMPLE_BEFORE, tran.end_of(period)
        half = wave.at("v(vddd)", end) / 2
        enables = [wave.at(f"v(xdut.en{unit})", before) > half for unit in range(units)]
        cells = [wave.at(f"v(xdut.xcell{unit}.q)", end) > half for unit in range(units)]
        pointer.step(period.code)
        register = [wave.at(f"v(xdut.xlogic.{bit.net})", end) > half for bit in bits]
        expected = [bit.level(pointer.position, units) for bit in bits]

        previous = period.edge - tran.PERIOD
        moves = [time for unit in range(units)
                 for time in crossings(wave, f"v(xdut.en{unit})", half, previous, before)]
        settle = max(moves) - previous if moves else 0.0
        flips = [time for bit in bits
                 for time in crossings(wave, f"v(xdut.xlogic.{bit.net})", half, period.edge, end)]
        clock_to_q = max(flips) - period.edge if flips else math.nan
        steps.append(Step(period, word(enables), word(cells), pointer.position, word(register),
                          word(expected), settle, clock_to_q))
    return steps


def probe_post(folder):
    try:
        bits = register_bits()
        columns = probe_columns(bits)
        wave = type("Probe", (tran.Waveform,), {"COLUMNS": ["time"] + columns})(
            Path(folder) / PROBE_FILE)
        steps = trace(wave, bits)
    except (CrossingError, tran.WaveformError, OSError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 2

    header = ("period", "code", "model", "enables", "cells", "P", "register", "expected",
              "settle_ns", "clock_to_q_ns")
    rows = [header]
    for step in steps:
        rows.append((str(step.period.index), str(step.period.code),
                     word(step.period.selected), step.enables, step.cells, str(step.position),
                     step.register, step.expected, f"{step.settle:.2f}",
                     "-" if math.isnan(step.clock_to_q) else f"{step.clock_to_q:.2f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    print("\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths))
                    for row in rows))

    enable_errors = sum(step.enables != word(step.period.selected) for step in steps)
    latch_errors = sum(step.cells != step.enables for step in steps)
    register_errors = sum(step.register != step.expected for step in steps)
    moved = [step.clock_to_q for step in steps if not math.isnan(step.clock_to_q)]
    print(f"register_bits = {' '.join(bit.net for bit in bits)}")
    print(f"enable_errors = {enable_errors}")
    print(f"latch_errors = {latch_errors}")
    print(f"register_errors = {register_errors}")
    print(f"enable_settle_max_ns = {max(step.settle for step in steps[1:]):.6g}")
    print(f"clock_to_q_max_ns = {max(moved):.6g}" if moved else "clock_to_q_max_ns = none")
    if enable_errors or latch_errors or register_errors:
        print("probe: the enables, the cell latches or the pointer register differ from the model",
              file=sys.stderr)
        return 1
    return 0


# benches

@dataclass(frozen=True)
class Bench:
    name: str
    deck: object        # callable giving the bench deck, title first
    post: tuple


def tran_deck():
    try:
        return TRAN_DECK.read_text()
    except OSError as error:
        raise CrossingError(f"cannot read {TRAN_DECK} ({error.strerror}), run make") from None


BENCHES = {
    "tran": Bench("tran", tran_deck, (sys.executable, "-m", "siacell.tran")),
    "margins": Bench("margins", margins_deck,
                     (sys.executable, "-m", "siacell.crossing", "margins", "--post")),
    "probe": Bench("probe", probe_deck,
                   (sys.executable, "-m", "siacell.crossing", "probe", "--post")),
    "flip_flop": Bench("flip_flop", flip_flop_deck,
                       (sys.executable, "-m", "siacell.crossing", "flip_flop", "--post")),
}
POSTS = {"margins": margins_post, "probe": probe_post, "flip_flop": flip_flop_post}


# deck

def library_sections(library):
    return {name.lower() for name in SECTION.findall(Path(library).read_text())}


def compose(bench_name, text, case, library, cells, netlists, abstol=None):
    """The bench's own lines under the models, corner and netlists of a case."""
    if case.process not in PROCESSES:
        raise CrossingError(f"process {case.process!r} is not one of {', '.join(PROCESSES)}")
    if case.process not in library_sections(library):
        raise CrossingError(f"{library} has no section {case.process}")
    if not (math.isfinite(case.vdd) and 0 < case.vdd <= 2.0):
        raise CrossingError(f"vdd {case.vdd} V is outside 0 to 2 V")
    if not (math.isfinite(case.temp) and -55 <= case.temp <= 175):
        raise CrossingError(f"temperature {case.temp} C is outside -55 to 175 C")
    for path in [cells] + [path for path, _ in netlists]:
        if not Path(path).is_file():
            raise CrossingError(f"netlist not found: {path}")
    for path, names in netlists:
        defined = {name.lower() for name in subcircuits(path)}
        missing = [name for name in names if name.lower() not in defined]
        if missing:
            raise CrossingError(f"{path} does not define {', '.join(missing)}")

    lines = text.splitlines()
    if not lines:
        raise CrossingError(f"bench {bench_name} is empty")
    title, body = lines[0], "\n".join(lines[1:])
    setup = OWN_SETUP.search(body)
    if setup:
        raise CrossingError(f"bench {bench_name} sets {setup.group(1)} itself")
    if "{vdd}" not in body:
        raise CrossingError(f"bench {bench_name} does not use {{vdd}}")
    if not THREADS.search(body):
        raise CrossingError(f"bench {bench_name} does not set num_threads=1")
    analyses = TRAN.findall(body)
    if not analyses or any(len(arguments.split()) < 4 for arguments in analyses):
        raise CrossingError(f"bench {bench_name}: every tran must give its maximum step")
    if not re.search(r"^\.end\s*$", body, re.IGNORECASE | re.MULTILINE):
        raise CrossingError(f"bench {bench_name} has no .end")

    header = [
        f"dac9 {bench_name} at {case.name}: {case.label()}",
        f"* bench: {title}",
        f".lib {library} {case.process}",
        f".temp {case.temp:g}",
        f".param vdd={case.vdd:g}",
    ]
    if abstol is not None:
        header.append(f".option abstol={abstol:g}")
    header.append(f".include {cells}")
    header += [f".include {path}" for path, _ in netlists]
    return "\n".join(header + [body]) + "\n"


# runs

@dataclass
class Result:
    case: Case
    folder: Path
    seconds: float = 0.0
    status: str = "not run"
    post: str = ""

    @property
    def passed(self):
        return self.status == "pass"


def failure(output):
    match = FAILURE.search(output)
    return match.group().strip() if match else None


def run_case(bench, case, folder, abstol=None, kit="sky130A"):
    result = Result(case, folder)
    deck = compose(bench.name, bench.deck(), case,
                   kit_file(kit, "libs.tech", "combined", "sky130.lib.spice"),
                   cell_library(kit), NETLISTS, abstol)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # the kit asks for its own spinit as .spiceinit where ngspice runs
    (folder / ".spiceinit").write_text(kit_file(kit, "libs.tech", "combined", "spinit").read_text())
    (folder / DECK).write_text(deck)
    started = time.monotonic()
    try:
        run = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT)
        output, code = run.stdout + run.stderr, run.returncode
    except subprocess.TimeoutExpired as error:
        output, code = f"{error.stdout or ''}{error.stderr or ''}\nkilled after {TIMEOUT} s", None
    result.seconds = time.monotonic() - started
    (folder / "ngspice.log").write_text(output)
    reason = failure(output) or (None if code == 0 else f"exit status {code}")
    if reason:
        result.status = f"ngspice failed: {reason}"
    else:
        post = subprocess.run(bench.post, cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        result.post = post.stdout + post.stderr
        (folder / "post.log").write_text(result.post)
        result.status = "pass" if post.returncode == 0 else f"post exit {post.returncode}"
    (folder / "result.json").write_text(json.dumps({
        "case": case.name, "process": case.process, "vdd": case.vdd, "temp": case.temp,
        "abstol": abstol, "ngspice_seconds": round(result.seconds, 1), "status": result.status,
    }, indent=1) + "\n")
    return result


def summary(bench, results):
    rows = [("case", "process", "vdd (V)", "temp (C)", "ngspice (s)", "status")]
    rows += [(result.case.name, result.case.process, f"{result.case.vdd:.2f}",
              f"{result.case.temp:g}", f"{result.seconds:.0f}", result.status)
             for result in results]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = [f"{bench}:"]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell.crossing")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("cases", nargs="*", metavar="CASE",
                        help="a case name, or NAME=PROCESS,VDD,TEMP; all named cases if none")
    parser.add_argument("--post", action="store_true",
                        help="only run the post script of the bench on $SIGNOFF_DIR")
    parser.add_argument("--abstol", type=float, help="add .option abstol to the deck")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    arguments = parser.parse_args(argv)
    bench = BENCHES[arguments.bench]

    if arguments.post:
        if bench.name not in POSTS:
            print(f"crossing: the post script of {bench.name} is {' '.join(bench.post)}",
                  file=sys.stderr)
            return 2
        return POSTS[bench.name](os.environ.get("SIGNOFF_DIR", "."))

    try:
        cases = known_cases()
        chosen = [parse_case(word, cases) for word in arguments.cases] or list(cases.values())
        names = [case.name for case in chosen]
        if len(set(names)) != len(names):
            raise CrossingError("a case is given twice")
        # compose every deck first, so a bad case stops the command before any run
        for case in chosen:
            compose(bench.name, bench.deck(), case,
                    kit_file("sky130A", "libs.tech", "combined", "sky130.lib.spice"),
                    cell_library(), NETLISTS, arguments.abstol)
    except (CrossingError, OSError) as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 2

    suffix = "" if arguments.abstol is None else f"_abstol{arguments.abstol:g}"
    with ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = [pool.submit(run_case, bench, case, OUT / bench.name / f"{case.name}{suffix}",
                            arguments.abstol) for case in chosen]
        results = [job.result() for job in jobs]

    for result in results:
        print(f"== {bench.name} {result.case.name} ({result.case.label()}), {result.folder}")
        print(result.post.rstrip() or result.status)
    print(summary(bench.name, results))
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
