"""The cell bench of dac9: one unit cell on its unit source and the array's drain line, clocked
through the clock tree beside seven more cells, switching at every rising edge, for the delay to
the crossing of its switch gates, the excursion of the unit drain and the charge that it draws
from VDDD and its CLK pin."""

import sys
from dataclasses import dataclass

import numpy as np

from benches import command, tran
from siacell import dac9
from siacell.spice import templates

CELL = dac9.CELL["name"]
BIAS = dac9.BIAS["name"]
CLOCK = dac9.CLOCK["name"]
FILE = "cell.txt"
CODE = 4
PERIODS = 6             # after reset; the last two are measured
IREF_AMPS = 2.5e-6
# nominal unit current: IREF through the nfet mirror, then the unit source against the bias diode,
# each pair of one length
UNIT_AMPS = (IREF_AMPS * dac9.BIAS["branch_w"] / dac9.BIAS["mirror_w"] * dac9.ARRAY["w"] * dac9.FINGERS
             * dac9.ARRAY["segments"] / (dac9.BIAS["diode_w"] * dac9.BIAS["diode_fingers"]))
CLOCK_WINDOW = tran.PERIOD / 4      # ns either side of an edge
SWITCH_WINDOW = tran.PERIOD / 2     # ns after the CLK crossing

# D0, the unit drain with the most of the array's own drain line and bars, 19.0 fF of it to
# VDDA and VBP (extraction of dac9_array)
DRAIN_LINE_FF = 29.6
# CLK0 and CLK1 of the extracted block hold the clock wiring inside four cells and the tree as
# well, so only the rest goes in as a capacitor beside the extracted cells
BRANCH_FF = (24.0, 23.3)
CELL_CLOCK_FF = 3.51
TREE_BRANCH_FF = 0.78
BRANCH_CELLS = 4
# held cells beside the device under test and the one with EN held high, as (name, branch)
LOADS = [("L0", 0), ("L1", 0)] + [(f"L{index}", 1) for index in range(2, 2 + BRANCH_CELLS)]

COLUMNS = ["time", "v(clk)", "v(clkd)", "v(vddd)", "v(xdut.gp)", "v(xdut.gn)", "v(d)",
           "i(vddd)", "i(vdda)", "i(voutp)", "i(voutn)", "i(vclkd)", "i(vddh)", "i(vddt)"]


class CellError(ValueError):
    pass


def release():
    return tran.FIRST_EDGE + (tran.RESET_EDGES - 1) * tran.PERIOD + tran.PERIOD / 2


def edges():
    """Rising edges of CLK after reset, in ns."""
    return [tran.FIRST_EDGE + (tran.RESET_EDGES + index) * tran.PERIOD for index in range(PERIODS)]


def stop():
    return edges()[-1] + tran.PERIOD


def levels(code=CODE):
    """OUTP and OUTN in V at a code of the block, every unit at its nominal current."""
    return tuple(units * UNIT_AMPS * tran.LOAD_OHMS for units in (code, tran.UNITS - code))


def deck():
    outp, outn = levels()
    # EN toggles a quarter period after every edge, so that neither setup nor hold is short, and
    # is high before the first edge after reset, where Q leaves its reset level
    enable_start = edges()[0] - tran.PERIOD + tran.PERIOD / 4
    return templates.get_template("cell.sp.j2").render(
        bench="cell", cell=CELL, bias=BIAS, clock=CLOCK, file=FILE, code=CODE, iref=f"{IREF_AMPS * 1e6:g}u",
        period=tran.PERIOD, slew=tran.SLEW, first_edge=tran.FIRST_EDGE, release=release(),
        enable_start=enable_start, device=dac9.ARRAY["device"], w=dac9.ARRAY["w"], l=dac9.ARRAY["l"],
        fingers=dac9.FINGERS * dac9.ARRAY["segments"], outp=outp, outn=outn, stop=stop(),
        max_step=tran.MAX_STEP, columns=COLUMNS, wires=wires(), drain_line=DRAIN_LINE_FF, loads=LOADS,
        unit=f"{UNIT_AMPS * 1e6:g}u")


def wires():
    """fF of the top-level part of CLK0 and CLK1."""
    return [round(branch - BRANCH_CELLS * CELL_CLOCK_FF - TREE_BRANCH_FF, 2) for branch in BRANCH_FF]


@dataclass
class Transition:
    sense: str          # on: GP falls and the unit goes to OUTP
    source: float       # ns, CLK of the tree at half the supply
    clock: float        # ns, CLK of the cell at half the supply
    rise: float         # ns, CLK of the cell from 10 to 90% of the supply
    cross: float        # ns, GP and GN cross
    cross_v: float
    settled: float      # V, the drain just before the edge
    excursion: float    # V, the largest departure from settled, signed
    charge: float       # C from VDDD over the period that starts at the edge
    clock_charge: float     # C into the cell's CLK pin within CLOCK_WINDOW of its rising edge
    held_charge: float      # C from VDDH over the same period
    tree_charge: float      # C from VDDT over the same period


def rising(wave, name, edge, level=0.5, start=None):
    """The first time after start that a clock rises through level, a fraction of the supply."""
    start = edge - CLOCK_WINDOW if start is None else start
    clock = wave.columns[name] - wave.columns["v(vddd)"] * level
    rises = [when for when, direction in tran.crossings(wave.time, clock, start, edge + CLOCK_WINDOW)
             if direction > 0]
    if not rises:
        raise CellError(f"no rising edge of {name} through {level:.0%} within {CLOCK_WINDOW:g} ns of {edge:.1f} ns")
    return rises[0]


def transition(wave, edge):
    time = wave.time
    source = rising(wave, "v(clk)", edge)
    start = rising(wave, "v(clkd)", edge)
    low = rising(wave, "v(clkd)", edge, 0.1)
    rise = rising(wave, "v(clkd)", edge, 0.9, low) - low
    end = start + SWITCH_WINDOW

    def gates(when):
        return wave.at("v(xdut.gp)", when) - wave.at("v(xdut.gn)", when)

    before, after = gates(edge - tran.SAMPLE_BEFORE), gates(end)
    if before * after >= 0:
        raise CellError(f"GP and GN have not swapped {SWITCH_WINDOW:g} ns after the CLK edge at {start:.3f} ns")
    sense = "on" if before > 0 else "off"
    # the last crossing, because one that crosses back is a glitch and not yet the switch
    difference = wave.columns["v(xdut.gp)"] - wave.columns["v(xdut.gn)"]
    found = [when for when, direction in tran.crossings(time, difference, start, end) if direction == np.sign(after)]
    if not found:
        raise CellError(f"GP and GN do not cross between {start:.3f} and {end:.3f} ns")
    cross = found[-1]

    settled = wave.at("v(d)", edge - tran.SAMPLE_BEFORE)
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise CellError(f"no point of the table between {start:.3f} and {end:.3f} ns")
    departure = wave.columns["v(d)"][inside] - settled
    excursion = float(departure[np.argmax(np.abs(departure))])

    window = edge - tran.SAMPLE_BEFORE

    def drawn(name):
        return -wave.mean(name, window, window + tran.PERIOD) * tran.PERIOD * 1e-9

    clock_charge = wave.mean("i(vclkd)", start - CLOCK_WINDOW, start + CLOCK_WINDOW) * 2 * CLOCK_WINDOW * 1e-9
    return Transition(sense, source, start, rise, cross, wave.at("v(xdut.gp)", cross), settled, excursion,
                      drawn("i(vddd)"), clock_charge, drawn("i(vddh)"), drawn("i(vddt)"))


def measure(wave):
    found = {}
    for edge in edges()[-2:]:
        item = transition(wave, edge)
        if item.sense in found:
            raise CellError(f"the last two edges both turn the unit {item.sense}")
        found[item.sense] = item
    on, off = found["on"], found["off"]
    both = (("on", on), ("off", off))

    figures = {}
    for name, item in both:
        figures[f"clk_to_cross_{name}_ns"] = item.cross - item.clock
    figures["clk_to_cross_ns"] = max(figures["clk_to_cross_on_ns"], figures["clk_to_cross_off_ns"])
    for name, item in both:
        figures[f"tree_to_cross_{name}_ns"] = item.cross - item.source
    figures["tree_to_cross_ns"] = max(figures["tree_to_cross_on_ns"], figures["tree_to_cross_off_ns"])
    figures["tree_delay_ns"] = max(on.clock - on.source, off.clock - off.source)
    figures["clk_rise_ns"] = max(on.rise, off.rise)
    figures["cross_on_v"], figures["cross_off_v"] = on.cross_v, off.cross_v

    figures["drain_settled_on_v"], figures["drain_settled_off_v"] = on.settled, off.settled
    figures["drain_excursion_on_mv"], figures["drain_excursion_off_mv"] = on.excursion * 1e3, off.excursion * 1e3
    figures["drain_excursion_mv"] = max(abs(on.excursion), abs(off.excursion)) * 1e3

    figures["vddd_charge_on_fc"], figures["vddd_charge_off_fc"] = on.charge * 1e15, off.charge * 1e15
    figures["vddd_charge_fc"] = (on.charge + off.charge) / 2 * 1e15
    figures["clk_charge_on_fc"], figures["clk_charge_off_fc"] = on.clock_charge * 1e15, off.clock_charge * 1e15
    figures["clk_charge_fc"] = (on.clock_charge + off.clock_charge) / 2 * 1e15
    figures["vddd_held_charge_fc"] = (on.held_charge + off.held_charge) / 2 * 1e15
    figures["vddt_charge_fc"] = (on.tree_charge + off.tree_charge) / 2 * 1e15

    start = edges()[-2] - tran.SAMPLE_BEFORE
    stop = start + 2 * tran.PERIOD
    figures["vddd_current_ua"] = -wave.mean("i(vddd)", start, stop) * 1e6
    figures["vdda_current_ua"] = -wave.mean("i(vdda)", start, stop) * 1e6
    figures["unit_current_ua"] = (wave.mean("i(voutp)", start, stop) + wave.mean("i(voutn)", start, stop)) * 1e6
    return figures


def post(folder):
    print(tran.report(measure(tran.Waveform(folder / FILE, COLUMNS))))
    return 0


def main(argv=None):
    return command("cell", post, lambda out: deck(), argv, (CellError, tran.WaveformError))


if __name__ == "__main__":
    sys.exit(main())
