import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from benches import cell, tran
from benches.cell import CLOCK_WINDOW, SWITCH_WINDOW, CellError
from siacell.spice import ngspice

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.2
SETTLED = 0.64
RESOLUTION = 100        # points per ns
SLOPE = SUPPLY / 0.2    # V/ns of a gate
BUMP = 0.1              # ns, half width of a drain excursion
RAMP = 0.05             # ns, rise time of a drain step
PULSE = 0.5             # ns, width of the charge drawn at an edge
SHORT_PULSE = 0.05      # ns
TREE = 0.3              # ns from the tree's CLK to the cell's
RISE = 1.0              # ns, 0 to 100% of the cell's CLK
UNIT_AMPS = 10e-6
VDDA_AMPS = 12.5e-6
LEAK_AMPS = 0.1e-6


@dataclass
class Swap:
    time: float         # ns, where GP and GN cross
    sense: str
    cross_v: float = 0.01
    excursion: float = -0.09


def swaps(delays=(0.8, 0.6), cross=(0.01, 0.01), excursions=(-0.09, -0.08), skew=0.0, trees=(TREE, TREE)):
    """The gates swap after every edge of the cell's CLK, on first."""
    found = []
    for index, edge in enumerate(cell.edges()):
        side = index % 2
        found.append(Swap(edge + skew + trees[side] + delays[side], ("on", "off")[side], cross[side],
                          excursions[side]))
    return found


def box(time, start, width):
    """Exactly width * RESOLUTION points from start, so that a pulse holds its charge exactly."""
    margin = 0.5 / RESOLUTION
    return (time > start - margin) & (time < start + width - margin)


def clock_wave(time, start, rises, trees=(0.0, 0.0)):
    """A 50% clock with rising edges at start plus trees[index % 2], each taking rises[index % 2] ns."""
    half = tran.PERIOD / 2
    wave = np.zeros(time.size)
    for index in range(round(time[-1] / tran.PERIOD) + 2):
        edge = start + index * tran.PERIOD + trees[index % 2]
        rise = rises[index % 2]
        wave = np.maximum(wave, SUPPLY * np.interp(time, [edge - rise / 2, edge + rise / 2, edge + half - rise / 2,
                                                          edge + half + rise / 2], [0, 1, 1, 0], left=0, right=0))
    return wave


def synthesise(path, changes=None, charges=(23e-15, 18e-15), skew=0.0, stop=None, bumps=(), pulses=(),
               steps=(), clock_charges=(9e-15, 8e-15), held=5e-15, tree_charge=150e-15, trees=(TREE, TREE),
               rises=(RISE, RISE)):
    """A cell.txt of an ideal cell; bumps and steps are (ns, V) on the drain, pulses (ns, C) from VDDD.
    The cell's CLK takes clock_charges at its rising edges and gives them back at the falling ones."""
    changes = swaps(skew=skew, trees=trees) if changes is None else changes
    stop = cell.stop() if stop is None else stop
    time = np.arange(round(stop * RESOLUTION) + 1) / RESOLUTION
    start = tran.FIRST_EDGE + skew
    source = clock_wave(time, start, (tran.SLEW, tran.SLEW))
    pin = clock_wave(time, start, rises, trees)

    gp, gn = np.full(time.size, SUPPLY), np.zeros(time.size)
    drain = np.full(time.size, SETTLED)
    vddd = np.full(time.size, -LEAK_AMPS)
    vddh = np.full(time.size, -LEAK_AMPS)
    vddt = np.zeros(time.size)
    into_clock = np.zeros(time.size)
    # each change holds from midway after the one before it to midway before the next
    times = [change.time for change in changes]
    middles = [-np.inf] + [(first + second) / 2 for first, second in zip(times, times[1:])] + [np.inf]
    for index, change in enumerate(changes):
        inside = (time >= middles[index]) & (time < middles[index + 1])
        falling = np.clip(change.cross_v - SLOPE * (time[inside] - change.time), 0, SUPPLY)
        rising = np.clip(change.cross_v + SLOPE * (time[inside] - change.time), 0, SUPPLY)
        gp[inside], gn[inside] = (falling, rising) if change.sense == "on" else (rising, falling)
        drain += change.excursion * np.clip(1 - np.abs(time - change.time) / BUMP, 0, None)
    for index, edge in enumerate(cell.edges()):
        edge += skew
        vddd[box(time, edge + 0.05, PULSE)] -= charges[index % 2] / (PULSE * 1e-9)
        vddh[box(time, edge + 0.05, PULSE)] -= held / (PULSE * 1e-9)
        vddt[box(time, edge + 0.05, PULSE)] -= tree_charge / (PULSE * 1e-9)
        edge += trees[index % 2]
        charge = clock_charges[index % 2] / (PULSE * 1e-9)
        into_clock[box(time, edge - PULSE / 2, PULSE)] += charge
        into_clock[box(time, edge + tran.PERIOD / 2 - PULSE / 2, PULSE)] -= charge
    for when, amplitude in bumps:
        drain += amplitude * np.clip(1 - np.abs(time - when) / BUMP, 0, None)
    for when, amplitude in steps:
        drain += amplitude * np.clip((time - when) / RAMP, 0, 1)
    for when, charge in pulses:
        vddd[box(time, when, SHORT_PULSE)] -= charge / (SHORT_PULSE * 1e-9)

    outp = np.where(gp < gn, UNIT_AMPS, 0.0)
    columns = [time * 1e-9, source, pin, np.full(time.size, SUPPLY), gp, gn, drain, vddd,
               np.full(time.size, -VDDA_AMPS), outp, UNIT_AMPS - outp, into_clock, vddh, vddt]
    np.savetxt(path / cell.FILE, np.column_stack(columns), fmt="%.10e", header=" ".join(cell.COLUMNS),
               comments="")
    return path / cell.FILE


def measure(path):
    return cell.measure(tran.Waveform(path, cell.COLUMNS))


def test_deck():
    lines = cell.deck().splitlines()
    assert lines[0].startswith("dac9 cell: one dac9_cell")
    assert "tran 5p 85n 0 0.02n" in lines
    assert "XDUT d outp outn en clkd rst_n vdda vddd 0 dac9_cell" in lines
    assert "VCLKD clk0 clkd 0" in lines
    assert "XCLOCK clk clk0 clk1 vddt 0 dac9_clock" in lines
    assert "CW0 clk0 0 9.18f" in lines and "CW1 clk1 0 8.48f" in lines
    assert "CD d vdda 29.6f" in lines
    assert "XHELD dh outl outl enh clk0 rst_n vddl vddh 0 dac9_cell" in lines
    assert "VENH enh 0 {vdd}" in lines
    assert "XBIAS iref vbp vdda 0 dac9_bias" in lines
    assert "IREF 0 iref 2.5u" in lines
    units = [line for line in lines if line.startswith("XU")]
    assert len(units) == 8
    assert all(line.endswith("d vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=5") for line in units)
    assert "VOUTP outp 0 0.1" in lines and "VOUTN outn 0 0.1" in lines
    assert "VEN en 0 pulse(0 {vdd} 17.5n 0.1n 0.1n 9.9n 20n)" in lines
    assert not any(re.search(r"\bm=", line) for line in lines)
    wrdata = next(line for line in lines if line.startswith("wrdata"))
    assert wrdata.split()[2:] == cell.COLUMNS[1:]


def test_four_cells_on_each_branch():
    lines = cell.deck().splitlines()
    cells = [line.split() for line in lines if line.startswith("X") and line.endswith(" dac9_cell")]
    branches = [words[5] for words in cells]
    assert branches.count("clk0") + branches.count("clkd") == 4 and branches.count("clk1") == 4
    # only the device under test on VDDD, only the held cell on VDDH
    assert [words[0] for words in cells if words[8] == "vddd"] == ["XDUT"]
    assert [words[0] for words in cells if words[8] == "vddh"] == ["XHELD"]
    assert all(words[8] == "vddt" and words[4] == "0" for words in cells if words[0].startswith("XL"))
    assert sum(line.startswith("IL") and line.endswith(" 10u") for line in lines) == 6


def test_wires_are_the_branches_less_the_cells():
    assert cell.wires() == [pytest.approx(24.0 - 4 * 3.51 - 0.78), pytest.approx(23.3 - 4 * 3.51 - 0.78)]


def test_clean_cell(tmp_path):
    figures = measure(synthesise(tmp_path))
    assert figures["clk_to_cross_on_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["clk_to_cross_off_ns"] == pytest.approx(0.6, abs=1e-3)
    assert figures["cross_on_v"] == pytest.approx(0.01, abs=1e-3)
    assert figures["drain_settled_on_v"] == pytest.approx(SETTLED)
    assert figures["drain_excursion_on_mv"] == pytest.approx(-90, abs=0.5)
    assert figures["drain_excursion_off_mv"] == pytest.approx(-80, abs=0.5)
    leak = LEAK_AMPS * tran.PERIOD * 1e-9 * 1e15
    assert figures["vddd_charge_on_fc"] == pytest.approx(23 + leak, rel=1e-3)
    assert figures["vddd_charge_off_fc"] == pytest.approx(18 + leak, rel=1e-3)
    assert figures["vddd_charge_fc"] == pytest.approx(20.5 + leak, rel=1e-3)
    assert figures["vddd_current_ua"] == pytest.approx((20.5 + leak) / tran.PERIOD, rel=1e-3)
    assert figures["vdda_current_ua"] == pytest.approx(12.5)
    assert figures["unit_current_ua"] == pytest.approx(10.0)
    assert figures["tree_to_cross_on_ns"] == pytest.approx(0.8 + TREE, abs=1e-3)
    assert figures["tree_to_cross_off_ns"] == pytest.approx(0.6 + TREE, abs=1e-3)
    assert figures["tree_delay_ns"] == pytest.approx(TREE, abs=1e-3)
    assert figures["clk_rise_ns"] == pytest.approx(0.8 * RISE, abs=1e-3)
    assert figures["clk_charge_on_fc"] == pytest.approx(9, rel=1e-3)
    assert figures["clk_charge_off_fc"] == pytest.approx(8, rel=1e-3)
    assert figures["clk_charge_fc"] == pytest.approx(8.5, rel=1e-3)
    assert figures["vddd_held_charge_fc"] == pytest.approx(5 + leak, rel=1e-3)
    assert figures["vddt_charge_fc"] == pytest.approx(150, rel=1e-3)


@pytest.mark.parametrize("delays", [(0.8, 0.5), (0.5, 0.8)])
def test_delay_takes_the_slower_transition(tmp_path, delays):
    figures = measure(synthesise(tmp_path, swaps(delays=delays)))
    assert figures["clk_to_cross_on_ns"] == pytest.approx(delays[0], abs=1e-3)
    assert figures["clk_to_cross_off_ns"] == pytest.approx(delays[1], abs=1e-3)
    assert figures["clk_to_cross_ns"] == pytest.approx(max(delays), abs=1e-3)
    assert figures["tree_to_cross_ns"] == pytest.approx(max(delays) + TREE, abs=1e-3)


@pytest.mark.parametrize("trees", [(0.3, 0.7), (0.7, 0.3)])
def test_tree_delay_takes_the_later_edge(tmp_path, trees):
    # the on transition is faster from the cell's pin but later from the tree's
    delays = (0.5, 0.8)
    figures = measure(synthesise(tmp_path, swaps(delays=delays, trees=trees), trees=trees))
    assert figures["clk_to_cross_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["tree_to_cross_on_ns"] == pytest.approx(delays[0] + trees[0], abs=1e-3)
    assert figures["tree_to_cross_off_ns"] == pytest.approx(delays[1] + trees[1], abs=1e-3)
    assert figures["tree_to_cross_ns"] == pytest.approx(max(d + t for d, t in zip(delays, trees)), abs=1e-3)
    assert figures["tree_delay_ns"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("rises", [(0.5, 2.0), (2.0, 0.5)])
def test_rise_time_takes_the_slower_edge(tmp_path, rises):
    figures = measure(synthesise(tmp_path, rises=rises))
    assert figures["clk_rise_ns"] == pytest.approx(0.8 * 2.0, abs=1e-3)
    assert figures["clk_to_cross_on_ns"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("clock_charges", [(12e-15, 7e-15), (7e-15, 12e-15)])
def test_clock_charge_of_each_edge(tmp_path, clock_charges):
    figures = measure(synthesise(tmp_path, clock_charges=clock_charges))
    assert figures["clk_charge_on_fc"] == pytest.approx(clock_charges[0] * 1e15, rel=1e-3)
    assert figures["clk_charge_off_fc"] == pytest.approx(clock_charges[1] * 1e15, rel=1e-3)
    assert figures["clk_charge_fc"] == pytest.approx(9.5, rel=1e-3)


def test_clock_charge_leaves_out_the_falling_edge(tmp_path):
    # the charge given back half a period later lies outside the window
    figures = measure(synthesise(tmp_path, clock_charges=(9e-15, 9e-15)))
    assert figures["clk_charge_fc"] == pytest.approx(9, rel=1e-3)


@pytest.mark.parametrize("cross", [(0.01, 0.3), (0.3, 0.01)])
def test_crossing_voltage_of_each_transition(tmp_path, cross):
    figures = measure(synthesise(tmp_path, swaps(cross=cross)))
    assert (figures["cross_on_v"], figures["cross_off_v"]) == pytest.approx(cross, abs=1e-3)


@pytest.mark.parametrize("excursions, largest", [
    ((-0.09, -0.05), 90), ((-0.05, -0.09), 90), ((0.06, -0.04), 60), ((-0.04, 0.06), 60)])
def test_excursion_takes_the_larger_with_its_sense(tmp_path, excursions, largest):
    figures = measure(synthesise(tmp_path, swaps(excursions=excursions)))
    assert figures["drain_excursion_on_mv"] == pytest.approx(excursions[0] * 1e3, abs=0.5)
    assert figures["drain_excursion_off_mv"] == pytest.approx(excursions[1] * 1e3, abs=0.5)
    assert figures["drain_excursion_mv"] == pytest.approx(largest, abs=0.5)


@pytest.mark.parametrize("charges", [(25e-15, 18e-15), (18e-15, 25e-15)])
def test_charge_of_each_period(tmp_path, charges):
    figures = measure(synthesise(tmp_path, charges=charges))
    leak = LEAK_AMPS * tran.PERIOD * 1e-9 * 1e15
    assert figures["vddd_charge_on_fc"] == pytest.approx(charges[0] * 1e15 + leak, rel=1e-3)
    assert figures["vddd_charge_off_fc"] == pytest.approx(charges[1] * 1e15 + leak, rel=1e-3)
    assert figures["vddd_charge_fc"] == pytest.approx(21.5 + leak, rel=1e-3)


def test_glitch_is_not_the_crossing(tmp_path):
    changes = swaps()
    edge = cell.edges()[-2] + TREE
    changes[-2:-1] = [Swap(edge + 0.4, "on", 0.6, 0.0), Swap(edge + 0.5, "off", 0.6, 0.0), Swap(edge + 0.8, "on")]
    figures = measure(synthesise(tmp_path, changes))
    assert figures["clk_to_cross_on_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["cross_on_v"] == pytest.approx(0.01, abs=1e-3)


def test_crossing_just_inside_the_window(tmp_path):
    delay = SWITCH_WINDOW - 0.05
    figures = measure(synthesise(tmp_path, swaps(delays=(delay, delay))))
    assert figures["clk_to_cross_ns"] == pytest.approx(delay, abs=1e-3)


def test_crossing_just_past_the_window(tmp_path):
    delay = SWITCH_WINDOW + 0.05
    with pytest.raises(CellError, match="have not swapped"):
        measure(synthesise(tmp_path, swaps(delays=(delay, delay))))


def test_clock_just_inside_and_past_its_window(tmp_path):
    # the cell's CLK leaves the window first, TREE after the tree's
    skew = CLOCK_WINDOW - TREE - 0.05
    figures = measure(synthesise(tmp_path, swaps(skew=skew), skew=skew, rises=(0.05, 0.05)))
    assert figures["clk_to_cross_on_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["tree_to_cross_on_ns"] == pytest.approx(0.8 + TREE, abs=1e-3)
    skew = CLOCK_WINDOW - TREE + 0.05
    with pytest.raises(CellError, match=r"no rising edge of v\(clkd\) through 50%"):
        measure(synthesise(tmp_path, swaps(skew=skew), skew=skew, rises=(0.05, 0.05)))


def test_drain_just_inside_and_past_the_window(tmp_path):
    last = cell.edges()[-1] + TREE
    figures = measure(synthesise(tmp_path, bumps=[(last + SWITCH_WINDOW - 1.5 * BUMP, 0.2)]))
    assert figures["drain_excursion_off_mv"] == pytest.approx(200, abs=0.5)
    figures = measure(synthesise(tmp_path, bumps=[(last + SWITCH_WINDOW + 1.5 * BUMP, 0.2)]))
    assert figures["drain_excursion_off_mv"] == pytest.approx(-80, abs=0.5)


def test_drain_settled_before_the_edge(tmp_path):
    # the drain sits 20 mV higher while the unit is on and moves just after each edge
    steps = [(edge + 0.02, 0.02 if index % 2 == 0 else -0.02) for index, edge in enumerate(cell.edges())]
    figures = measure(synthesise(tmp_path, steps=steps))
    assert figures["drain_settled_on_v"] == pytest.approx(SETTLED)
    assert figures["drain_settled_off_v"] == pytest.approx(SETTLED + 0.02)
    # the dip at each crossing seen from the level before the edge: 20 - 90 and -20 - 80 mV
    assert figures["drain_excursion_on_mv"] == pytest.approx(-70, abs=0.5)
    assert figures["drain_excursion_off_mv"] == pytest.approx(-100, abs=0.5)
    assert figures["drain_excursion_mv"] == pytest.approx(100, abs=0.5)


def test_charge_just_inside_and_past_the_window(tmp_path):
    start = cell.edges()[-2] - tran.SAMPLE_BEFORE
    clean = measure(synthesise(tmp_path))["vddd_charge_on_fc"]
    inside = measure(synthesise(tmp_path, pulses=[(start + 0.02, 5e-15)]))["vddd_charge_on_fc"]
    outside = measure(synthesise(tmp_path, pulses=[(start - 0.02 - SHORT_PULSE, 5e-15)]))["vddd_charge_on_fc"]
    assert inside == pytest.approx(clean + 5, rel=1e-3)
    assert outside == pytest.approx(clean, rel=1e-3)


def fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cell.main([]) == 2
    return capsys.readouterr().err


def test_stuck_cell_fails(tmp_path, monkeypatch, capsys):
    synthesise(tmp_path, swaps()[:-1])
    assert "have not swapped" in fail(tmp_path, monkeypatch, capsys)


def test_cell_clock_stuck_fails(tmp_path, monkeypatch, capsys):
    synthesise(tmp_path, trees=(tran.PERIOD / 2, tran.PERIOD / 2))
    assert "no rising edge of v(clkd)" in fail(tmp_path, monkeypatch, capsys)


def test_swap_before_the_clock_fails(tmp_path, monkeypatch, capsys):
    synthesise(tmp_path, swaps(delays=(-0.05, -0.05)))
    assert "do not cross" in fail(tmp_path, monkeypatch, capsys)


def test_same_sense_twice_fails(tmp_path, monkeypatch, capsys):
    # a cell that also swaps back at the falling edge turns the unit on at both edges
    changes = swaps()[:-2]
    for edge in cell.edges()[-2:]:
        changes += [Swap(edge + 0.8, "on"), Swap(edge + tran.PERIOD / 2 + 0.8, "off")]
    synthesise(tmp_path, changes)
    assert "both turn the unit on" in fail(tmp_path, monkeypatch, capsys)


def broken(text, kind):
    rows = [line.split() for line in text.splitlines()]
    if kind == "column":
        drop = rows[0].index("i(vddd)")
        rows = [row[:drop] + row[drop + 1:] for row in rows]
    if kind == "number":
        rows[50][3] = "1.2e-0x3"
    if kind == "pin":
        drop = rows[0].index("i(vclkd)")
        rows = [row[:drop] + row[drop + 1:] for row in rows]
    if kind == "pin number":
        rows[60][rows[0].index("v(clkd)")] = "0.6.1"
    if kind == "backwards":
        rows[50][0], rows[51][0] = rows[51][0], rows[50][0]
    return "\n".join(" ".join(row) for row in rows) + "\n"


@pytest.mark.parametrize("kind, says", [
    ("missing", "cannot read"), ("empty", "is empty"), ("column", "lacks the columns i(vddd)"),
    ("number", "unparsed line"), ("backwards", "time not increasing"), ("short", "outside the waveform"),
    ("pin", "lacks the columns i(vclkd)"), ("pin number", "unparsed line")])
def test_bad_table_fails(tmp_path, monkeypatch, capsys, kind, says):
    if kind == "short":
        synthesise(tmp_path, stop=cell.stop() - 1.0)
    elif kind != "missing":
        text = synthesise(tmp_path).read_text()
        (tmp_path / cell.FILE).write_text("" if kind == "empty" else broken(text, kind))
    assert says in fail(tmp_path, monkeypatch, capsys)


def test_command_line(tmp_path):
    command = [sys.executable, "-m", "benches.cell"]
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 2 and "cannot read" in result.stderr
    result = subprocess.run(command + ["deck", str(tmp_path / "cell.sp")], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0 and (tmp_path / "cell.sp").read_text() == cell.deck()
    assert cell.main(["deck"]) == 2


# stand-ins for the kit device, the bias, the tree and the cell: the tree delays CLK by 0.3 ns,
# GP and GN swap 0.35 ns after every edge at the cell from the first after reset, each switch
# conducts as (1 - gate / VDDD)^2, CLK holds 5 fF, and a capacitor is charged from VDDD at every
# rising edge of CLK. Its switches have 1 kohm, because a charge much faster than the 5 ps step
# rings in the trapezoid and loses a quarter of its value.
STANDINS = """
.subckt sky130_fd_pr__pfet_01v8_lvt D G S B w=1 l=1
I1 S D {UNIT / 8}
.ends
.subckt dac9_bias IREF VBP VDDA VSS
RB IREF VSS 10k
VB VBP VSS 0.5
.ends
.subckt dac9_clock CLK CLK0 CLK1 VDDD VSS
TD CLK VSS LATE VSS Z0=1k TD=0.3n
RT LATE VSS 1k
E0 CLK0 VSS LATE VSS 1
E1 CLK1 VSS LATE VSS 1
.ends
.subckt dac9_cell D OUTP OUTN EN CLK RST_N VDDA VDDD VSS
VQ Q VSS pulse(0 1.2 25.6n 0.1n 0.1n 9.9n 20n)
EGP GP VSS VDDD Q 1
EGN GN VSS Q VSS 1
BSP D OUTP I = v(D, OUTP) * (1 - v(GP) / v(VDDD)) * (1 - v(GP) / v(VDDD)) / 10k
BSN D OUTN I = v(D, OUTN) * (1 - v(GN) / v(VDDD)) * (1 - v(GN) / v(VDDD)) / 10k
CIN CLK VSS 5f
SC VDDD TOP CLK VSS charge
SD TOP VSS VSS CLK discharge
CL TOP VSS 10f
.ends
.model charge sw vt=0.6 vh=0.1 ron=1k roff=1e12
.model discharge sw vt=-0.6 vh=0.1 ron=1k roff=1e12
.param UNIT=10u
"""


def test_deck_through_ngspice(tmp_path):
    title, body = cell.deck().replace("{vdd}", "1.2").split("\n", 1)
    ngspice("\n".join([title, STANDINS, body]), tmp_path, "cell.sp", kit=None)
    figures = measure(tmp_path / cell.FILE)
    assert figures["clk_to_cross_on_ns"] == pytest.approx(0.35, abs=2e-3)
    assert figures["clk_to_cross_off_ns"] == pytest.approx(0.35, abs=2e-3)
    assert figures["tree_to_cross_ns"] == pytest.approx(0.65, abs=2e-3)
    assert figures["tree_delay_ns"] == pytest.approx(0.3, abs=2e-3)
    assert figures["clk_rise_ns"] == pytest.approx(0.08, abs=2e-3)
    assert figures["cross_on_v"] == pytest.approx(0.6, abs=1e-3)
    # 0.1 V above OUTP through one full switch, then through two quarter switches at the crossing
    assert figures["drain_settled_on_v"] == pytest.approx(0.2, abs=1e-3)
    # the 100 mV step of the switch resistance, held to a tenth by the drain line
    assert figures["drain_excursion_mv"] == pytest.approx(9.77, abs=0.5)
    assert figures["vddd_charge_fc"] == pytest.approx(10e-15 * 1.2 * 1e15, rel=0.02)
    assert figures["clk_charge_fc"] == pytest.approx(5e-15 * 1.2 * 1e15, rel=0.02)
    assert figures["vddd_held_charge_fc"] == pytest.approx(10e-15 * 1.2 * 1e15, rel=0.02)
    assert figures["vddt_charge_fc"] == pytest.approx(len(cell.LOADS) * 10e-15 * 1.2 * 1e15, rel=0.02)
    assert figures["unit_current_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["vdda_current_ua"] == pytest.approx(10, rel=1e-3)
