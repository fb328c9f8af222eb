"""Transistor-level check of the synthesised pointer against the pointer model."""

import re
import time
from dataclasses import dataclass
from pathlib import Path

from benches import number
from siacell.pointer import Pointer
from siacell.spice import KIT, ROOT, cell_library, model_library, ngspice, templates

FOLDER = ROOT / "build" / "dac9_logic" / "check"
SUBCKT = "dac9_logic"

CODES = (4, 3, 2, 2, 5, 7, 0, 8, 1, 6, 3, 8, 5, 0, 2, 7, 4, 1, 8, 6)
ENABLES = 8
PERIOD = 10.0           # ns
FIRST_EDGE = 5.0        # ns
RESET_EDGES = 2
RELEASE = 18.0          # ns
CODE_DELAY = 1.0        # ns after the edge
SAMPLE_LEAD = 0.5       # ns before the edge
EDGE_NS = 0.05
STEP_NS = 0.5
MAX_STEP_PS = 20
ENABLES_LINE = re.compile(r"enables_(\d+)\s*=((?:\s+\S+)*)\s*")

# enables within 10 % of a rail count as logic levels
LOW = 0.1
HIGH = 0.9


class ParseError(ValueError):
    pass


@dataclass
class Check:
    codes: list
    expected: list
    measured: list
    vdd: float
    seconds: float

    def levels(self, voltages):
        return "".join("1" if value > HIGH * self.vdd else "0" if value < LOW * self.vdd else "x"
                       for value in voltages)

    def differences(self):
        found = []
        for index, (code, want, voltages) in enumerate(zip(self.codes, self.expected,
                                                           self.measured)):
            got = self.levels(voltages)
            if got != want:
                found.append((index, code, want, got))
        return found


def word(enables):
    return "".join("1" if enable else "0" for enable in reversed(enables))


def expected_enables(codes):
    pointer = Pointer(ENABLES)
    return [word(pointer.step(code)) for code in codes]


def ramps(changes, vdd):
    """Piecewise-linear points (ns, V) of a logic signal from its changes (ns, level)."""
    points = [(0.0, 0.0)]
    for time, level in changes:
        level = vdd if level else 0.0
        if points[-1][1] != level:
            points += [(time, points[-1][1]), (time + EDGE_NS, level)]
    return points


def stimulus(codes, vdd):
    """Clock, reset and code bits as piecewise-linear sources."""
    if any(not 0 <= code <= 8 for code in codes):
        raise ValueError(f"codes {codes} are not all within 0 to 8")
    edges = [FIRST_EDGE + index * PERIOD for index in range(RESET_EDGES + len(codes))]
    clock = [(edge + offset, level) for edge in edges
             for offset, level in ((0.0, 1), (PERIOD / 2, 0))]
    starts = [edge + CODE_DELAY for edge in edges[RESET_EDGES - 1:]]
    sources = {"clk": ramps(clock, vdd), "rst_n": ramps([(RELEASE, 1)], vdd)}
    for bit in range(4):
        sources[f"c{bit}"] = ramps([(start, code >> bit & 1)
                                    for start, code in zip(starts, codes)], vdd)
    return sources


def render(logic, codes, corner, vdd, temp, kit=KIT):
    first = FIRST_EDGE + RESET_EDGES * PERIOD - SAMPLE_LEAD
    return templates.get_template("logic.sp.j2").render(
        library=model_library(kit), cells=cell_library(kit), logic=Path(logic).resolve(), subckt=SUBCKT,
        corner=corner, vdd=vdd, temp=temp, codes=codes, sources=stimulus(codes, vdd),
        step=STEP_NS, stop=first + (len(codes) - 1) * PERIOD + STEP_NS, max_step=MAX_STEP_PS,
        first=round(first / STEP_NS), stride=round(PERIOD / STEP_NS), enables=ENABLES,
    )


def parse_enables(text, count):
    """Enable voltages of every sample, enable 7 first."""
    found = {}
    for line in text.splitlines():
        if "enables_" not in line:
            continue
        match = ENABLES_LINE.fullmatch(line.strip())
        if not match:
            raise ParseError(f"unreadable line: {line.strip()!r}")
        sample = int(match.group(1))
        words = match.group(2).split()
        if len(words) != ENABLES:
            raise ParseError(f"sample {sample}: {len(words)} enables, expected {ENABLES}")
        values = [number(f"sample {sample} voltage", word, ParseError) for word in words]
        if sample in found:
            raise ParseError(f"sample {sample} printed twice")
        found[sample] = values
    missing = [sample for sample in range(count) if sample not in found]
    extra = sorted(set(found) - set(range(count)))
    if missing or extra:
        raise ParseError(f"samples missing {missing}, unknown {extra}")
    return [found[sample] for sample in range(count)]


def check(logic, codes=CODES, corner="tt", vdd=1.2, temp=27, kit=KIT, folder=FOLDER):
    """Run the converted netlist in ngspice and compare its enables with the pointer model."""
    codes = list(codes)
    deck = render(logic, codes, corner, vdd, temp, kit)
    started = time.monotonic()
    output = ngspice(deck, folder, "logic.sp", kit=kit)
    seconds = time.monotonic() - started
    measured = parse_enables(output, len(codes))
    return Check(codes, expected_enables(codes), measured, vdd, seconds)
