import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import tran
from siacell.spice import ngspice
from benches.tran import LOAD_OHMS, PERIOD, UNITS, Waveform, WaveformError

ROOT = Path(__file__).resolve().parent.parent
UNIT_AMPS = 20e-6
SUPPLY = 1.2
RESOLUTION = 100        # points per ns
VDDA_AMPS = 200e-6
VDDD_AMPS = 12e-6
HEADER = ["time", "v(outp)", "v(outn)", "i(VDDA)", "i(VDDD)", "v(vddd)"] + [
    f"v(xdut.xcell{unit}.gp)" for unit in range(UNITS)]


def ideal(code):
    return code * UNIT_AMPS * LOAD_OHMS


def vddd_current(time):
    return VDDD_AMPS * (1 + np.sin(2 * math.pi * time / PERIOD))


def synthesise(path, levels=ideal, outputs=None, selections=None, rise=0.3, fall=0.3, gates=None,
               vddd=SUPPLY, supply=vddd_current, periods=None):
    """A tran.txt of an ideal DAC: OUTP steps at every edge and settles as a single pole; gates are
    the switch gate voltages of each period, supply the VDDD current as a function of ns."""
    periods = periods or tran.schedule()
    outputs = outputs or [period.code for period in periods]
    selections = selections or [period.selected for period in periods]
    gates = gates or [[0.0 if chosen else vddd for chosen in selected] for selected in selections]
    time = np.arange(round(tran.stop_time(periods) * RESOLUTION) + 1) / RESOLUTION
    outp = np.full(time.shape, levels(0))
    gate_columns = np.full((UNITS, time.size), vddd)

    level = levels(0)
    for number, period in enumerate(periods):
        following = periods[number + 1].edge if number + 1 < len(periods) else math.inf
        inside = (time >= period.edge) & (time < following)
        target = levels(outputs[number])
        tau = rise if target > level else fall
        outp[inside] = target + (level - target) * np.exp(-(time[inside] - period.edge) / tau)
        level = target + (level - target) * math.exp(-(following - period.edge) / tau)
        for unit in range(UNITS):
            gate_columns[unit, inside] = gates[number][unit]

    columns = [time * 1e-9, outp, levels(UNITS) - outp, np.full(time.shape, -VDDA_AMPS),
               -supply(time), np.full(time.shape, vddd), *gate_columns]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(HEADER), comments="")
    return path


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return synthesise(tmp_path_factory.mktemp("clean") / "tran.txt")


def test_clean_waveform(clean):
    figures = tran.measure(Waveform(clean))
    assert figures["update_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["selection_errors"] == 0
    assert figures["unit_current_ua"] == pytest.approx([UNIT_AMPS * 1e6] * UNITS, rel=1e-6)
    assert figures["vdda_current_ua"] == pytest.approx(VDDA_AMPS * 1e6, rel=1e-6)
    assert figures["vddd_current_ua"] == pytest.approx(VDDD_AMPS * 1e6, rel=1e-4)
    assert figures["supply_current_ua"] == pytest.approx((VDDA_AMPS + VDDD_AMPS) * 1e6, rel=1e-4)


def test_gain_error_is_not_an_update_error(tmp_path):
    path = synthesise(tmp_path / "tran.txt", levels=lambda code: 0.93 * ideal(code))
    figures = tran.measure(Waveform(path))
    assert figures["update_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["unit_current_ua"] == pytest.approx([0.93 * UNIT_AMPS * 1e6] * UNITS, rel=1e-6)


def test_late_update_fails(tmp_path):
    codes = [period.code for period in tran.schedule()]
    path = synthesise(tmp_path / "tran.txt", outputs=[0] + codes[:-1])
    # one period late, the worst sample still holds the code before a full-scale step
    assert tran.measure(Waveform(path))["update_error_lsb"] == pytest.approx(UNITS, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(0.6, 0.3), (0.3, 0.6)])
def test_settling_takes_the_slower_step(tmp_path, rise, fall):
    figures = tran.measure(Waveform(synthesise(tmp_path / "tran.txt", rise=rise, fall=fall)))
    assert figures["settle_rise_ns"] == pytest.approx(rise * math.log(16), rel=0.05)
    assert figures["settle_fall_ns"] == pytest.approx(fall * math.log(16), rel=0.05)
    assert figures["settle_ns"] == max(figures["settle_rise_ns"], figures["settle_fall_ns"])
    assert figures["settle_ns"] == pytest.approx(max(rise, fall) * math.log(16), rel=0.05)


@pytest.mark.parametrize("tau", [0.3, 0.6])
def test_settling_against_single_pole(tmp_path, tau):
    # 8 lsb decaying to 0.5 lsb takes ln(16) time constants
    figures = tran.measure(Waveform(synthesise(tmp_path / "tran.txt", rise=tau, fall=tau)))
    assert figures["settle_rise_ns"] == pytest.approx(tau * math.log(16), rel=0.05)
    assert figures["settle_fall_ns"] == pytest.approx(tau * math.log(16), rel=0.05)
    assert figures["settle_ns"] == pytest.approx(tau * math.log(16), rel=0.05)


def test_selection_error(tmp_path):
    periods = tran.schedule()
    selections = [list(period.selected) for period in periods]
    selections[20][3] = not selections[20][3]
    path = synthesise(tmp_path / "tran.txt", selections=selections)
    assert tran.measure(Waveform(path))["selection_errors"] == 1


def gate_levels(on, off):
    return [[on if chosen else off for chosen in period.selected] for period in tran.schedule()]


@pytest.mark.parametrize("vddd, on, off", [(1.2, 0.59, 0.61), (1.08, 0.53, 0.55), (1.2, 0.3, 1.1)])
def test_switch_on_below_half_of_vddd(tmp_path, vddd, on, off):
    path = synthesise(tmp_path / "tran.txt", gates=gate_levels(on, off), vddd=vddd)
    assert tran.measure(Waveform(path))["selection_errors"] == 0


@pytest.mark.parametrize("level, unit_on", [(0.61, True), (0.59, False)])
def test_gate_just_past_half_of_vddd(tmp_path, level, unit_on):
    gates = gate_levels(0.3, 0.9)
    number = next(period.index for period in tran.schedule()
                  if period.segment == "mixed" and period.selected[2] == unit_on)
    gates[number][2] = level
    path = synthesise(tmp_path / "tran.txt", gates=gates)
    assert tran.measure(Waveform(path))["selection_errors"] == 1


def burst(time, start, width):
    """1 from start for exactly width, on the table's own points."""
    margin = 0.5 / RESOLUTION
    return ((time > start - margin) & (time < start + width - margin)).astype(float)


def test_supply_over_all_ten_periods(tmp_path):
    window = [period for period in tran.schedule() if period.segment == "supply"][-10:]
    # 5 ns bursts in the period before the window, the first and the last period of it
    bursts = [(window[0].edge - PERIOD, 100e-6), (window[0].edge, 40e-6), (window[-1].edge, 80e-6)]

    def current(time):
        return vddd_current(time) + sum(amps * burst(time, edge + 2.0, 5.0) for edge, amps in bursts)

    figures = tran.measure(Waveform(synthesise(tmp_path / "tran.txt", supply=current)))
    expected = VDDD_AMPS * 1e6 + (40 + 80) * 5.0 / (10 * PERIOD)
    assert figures["vddd_current_ua"] == pytest.approx(expected, rel=1e-6)
    assert figures["supply_current_ua"] == pytest.approx(VDDA_AMPS * 1e6 + expected, rel=1e-6)


def test_supply_with_every_cell_switching(tmp_path):
    periods = tran.schedule()
    charge, width = 20e-15, 0.5

    def current(time):
        total = vddd_current(time)
        for before, after in zip(periods, periods[1:]):
            cells = sum(old != new for old, new in zip(before.selected, after.selected))
            total = total + cells * charge / (width * 1e-9) * burst(time, after.edge + 0.05, width)
        return total

    figures = tran.measure(Waveform(synthesise(tmp_path / "tran.txt", supply=current)))
    # eight cells switch at every edge of code 4: 8 x 20 fC in 10 ns is 16 uA
    assert figures["vddd_current_ua"] == pytest.approx(VDDD_AMPS * 1e6 + 16.0, rel=1e-6)


def broken(lines, kind):
    rows = [line.split() for line in lines]
    if kind == "column":
        drop = rows[0].index("v(vddd)")
        return [" ".join(row[:drop] + row[drop + 1:]) for row in rows]
    if kind == "number":
        rows[50][1] = "1.2e-0x3"
    if kind == "backwards":
        rows[50][0], rows[51][0] = rows[51][0], rows[50][0]
    return [" ".join(row) for row in rows]


@pytest.mark.parametrize("kind", ["missing", "empty", "column", "number", "backwards"])
def test_bad_table(tmp_path, clean, kind):
    path = tmp_path / "tran.txt"
    if kind == "empty":
        path.write_text("")
    elif kind != "missing":
        path.write_text("\n".join(broken(clean.read_text().splitlines(), kind)) + "\n")
    with pytest.raises(WaveformError):
        Waveform(path)


def test_flat_names_of_an_extracted_netlist(tmp_path, clean):
    lines = clean.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.xcell3.gp)", "v(xdut.xcell3_gp)")
    path = tmp_path / "tran.txt"
    path.write_text("\n".join(lines) + "\n")
    assert tran.measure(Waveform(path)) == tran.measure(Waveform(clean))


def test_flat_name_of_another_net_is_missing(tmp_path, clean):
    lines = clean.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.xcell3.gp)", "v(xdut.xcell3_gn)")
    path = tmp_path / "tran.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="xcell3.gp"):
        Waveform(path)


def test_flat_name():
    assert tran.flat_name("v(xdut.xcell0.gp)") == "v(xdut.xcell0_gp)"
    assert tran.flat_name("v(xdut.x1.x2.n)") == "v(xdut.x1_x2_n)"
    assert tran.flat_name("v(xdut.gp)") == "v(xdut.gp)"
    assert tran.flat_name("i(vddd)") == "i(vddd)"


def test_command_line_without_table(tmp_path):
    command = [sys.executable, "-m", "benches.tran"]
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "cannot read" in result.stderr


SUPPLY_DECK = """supply check: 100 fF charged from VDDD and discharged to ground at 100 MHz
VDDD vddd 0 1.2
VDDA vdda 0 1.2
VCLK clk 0 pulse(0 1.2 0 10p 10p 4.99n 10n)
.model charge sw vt=0.6 vh=0.1 ron=1 roff=1e12
.model discharge sw vt=-0.6 vh=0.1 ron=1 roff=1e12
SC vddd top clk 0 charge
SD top 0 0 clk discharge
CL top 0 100f
RP outp 0 2.5k
RN outn 0 2.5k
.subckt cell supply
RG supply gp 1k
RL gp 0 1k
.ends
.subckt dac supply
{cells}
.ends
XDUT vdda dac
.control
set num_threads=1
tran 1p 125n 0 10p
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(outp) v(outn) i(VDDA) i(VDDD) v(vddd) {gates}
.endc
.end
"""


def test_supply_against_cvf(tmp_path):
    cells = "\n".join(f"xcell{unit} supply cell" for unit in range(UNITS))
    gates = " ".join(f"v(xdut.xcell{unit}.gp)" for unit in range(UNITS))
    ngspice(SUPPLY_DECK.format(cells=cells, gates=gates), tmp_path, "supply.sp", kit=None)
    wave = Waveform(tmp_path / "tran.txt")
    expected = 100e-15 * 1.2 * 100e6
    assert -wave.mean("i(vddd)", 20.0, 20.0 + 10 * PERIOD) == pytest.approx(expected, rel=0.02)


def test_selection_error_fails_the_run(tmp_path, monkeypatch, capsys):
    periods = tran.schedule()
    selections = [list(period.selected) for period in periods]
    selections[3][0] = not selections[3][0]
    synthesise(tmp_path / "tran.txt", selections=selections)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tran.main([]) == 1
    captured = capsys.readouterr()
    assert "selection_errors = 1" in captured.out
    assert "other cells than the pointer model" in captured.err
    synthesise(tmp_path / "tran.txt")
    assert tran.main([]) == 0
