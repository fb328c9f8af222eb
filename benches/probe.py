"""The probe bench of dac9: the tran stimulus with the enables, the pointer register and the cell
switch gates written out and compared with the pointer model."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import command, tran
from siacell.pointer import Pointer
from siacell.spice import CELL_LIBRARY, ROOT, NetlistError, cell_library, subcircuits

FILE = "probe.txt"
LOGIC = ROOT / "build" / "dac9_logic" / "dac9_logic.spice"
FLIP_FLOP = f"{CELL_LIBRARY}__df"
# the register of the RTL, hot, holds ~P one-hot
REGISTER_NET = re.compile(r"hot_(\d+)")


class ProbeError(ValueError):
    pass


@dataclass(frozen=True)
class RegisterBit:
    net: str
    bit: int

    def level(self, position, cells):
        return int(cells - 1 - position == self.bit)


def register_bits(logic=LOGIC, library=None):
    """The Q nets of the pointer's flip-flops and the bit of the position that each holds."""
    try:
        pins = subcircuits(library or cell_library())
        text = Path(logic).read_text()
    except (OSError, NetlistError) as error:
        raise ProbeError(f"cannot read the pointer netlist: {error}") from None
    bits = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or not words[0].upper().startswith("X") or \
                not words[-1].startswith(FLIP_FLOP):
            continue
        if words[-1] not in pins or "Q" not in pins[words[-1]]:
            raise ProbeError(f"{logic}: {words[0]} is a {words[-1]}, not a flip-flop with Q")
        net = words[1:-1][pins[words[-1]].index("Q")]
        match = REGISTER_NET.fullmatch(net)
        if not match:
            raise ProbeError(f"{logic}: cannot tell which bit of the pointer {net} holds")
        bits.append(RegisterBit(net.lower(), int(match.group(1))))
    if not bits:
        raise ProbeError(f"{logic} has no flip-flops")
    if sorted(bit.bit for bit in bits) != list(range(tran.UNITS)):
        raise ProbeError(f"{logic}: the flip-flops hold bits {sorted(bit.bit for bit in bits)} of the pointer")
    return bits


def columns(bits, units=tran.UNITS):
    found = ["v(clk)", "v(xdut.clk0)", "v(xdut.clk1)", "v(vddd)"]
    found += [f"v(xdut.en{unit})" for unit in range(units)]
    found += [f"v(xdut.xlogic.{bit.net})" for bit in bits]
    found += [f"v(xdut.xcell{unit}.gp)" for unit in range(units)]
    return found


def deck(bits=None):
    """The tran deck with one more wrdata, for the probed nets."""
    outputs = [f"wrdata {FILE} " + " ".join(columns(bits or register_bits()))]
    return tran.deck(title="dac9 probe: the tran stimulus with the enables, the pointer register "
                           "and the cells' switch gates written out", bench="probe", outputs=outputs)


def crossings(wave, name, level, start, stop):
    """Times at which a column crosses a level between two times."""
    return [when for when, _ in tran.crossings(wave.time, wave.columns[name] - level, start, stop)]


def word(levels):
    return "".join("1" if level else "0" for level in levels)


@dataclass
class Step:
    period: tran.Period
    enables: str        # cell 0 first, sampled just before the edge that takes the code
    cells: str          # cell states at the end of the period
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
        # a cell is on while its driver holds the gate of the OUTP switch low
        cells = [wave.at(f"v(xdut.xcell{unit}.gp)", end) < half for unit in range(units)]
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


def table(steps):
    header = ("period", "code", "model", "enables", "cells", "P", "register", "expected",
              "settle_ns", "clock_to_q_ns")
    rows = [header]
    for step in steps:
        rows.append((str(step.period.index), str(step.period.code),
                     word(step.period.selected), step.enables, step.cells, str(step.position),
                     step.register, step.expected, f"{step.settle:.2f}",
                     "-" if math.isnan(step.clock_to_q) else f"{step.clock_to_q:.2f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths))
                     for row in rows)


def post(folder, logic=LOGIC, library=None):
    try:
        bits = register_bits(logic, library)
        wave = tran.Waveform(Path(folder) / FILE, ["time"] + columns(bits))
        steps = trace(wave, bits)
    except (ProbeError, tran.WaveformError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 2

    print(table(steps))
    enable_errors = sum(step.enables != word(step.period.selected) for step in steps)
    latch_errors = sum(step.cells != step.enables for step in steps)
    register_errors = sum(step.register != step.expected for step in steps)
    moved = [step.clock_to_q for step in steps if not math.isnan(step.clock_to_q)]
    print(f"enable_errors = {enable_errors}")
    print(f"latch_errors = {latch_errors}")
    print(f"register_errors = {register_errors}")
    print(f"enable_settle_max_ns = {max(step.settle for step in steps[1:]):.6g}")
    # a register that never moves has no clock-to-Q; the count of errors says so
    if moved:
        print(f"clock_to_q_max_ns = {max(moved):.6g}")
    print(f"register_moves = {len(moved)}")
    return 0


def main(argv=None):
    return command("probe", post, lambda out: deck(), argv, (ProbeError,))


if __name__ == "__main__":
    sys.exit(main())
