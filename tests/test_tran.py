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
UPDATE_LIMIT = 0.5      # lsb
VDDA_AMPS = 200e-6
VDDD_AMPS = 12e-6
HEADER = ["time", "v(outp)", "v(outn)", "i(VDDA)", "i(VDDD)", "v(vddd)"] + [
    f"v(xdut.xcell{unit}.gp)" for unit in range(UNITS)]


def ideal(code):
    return code * UNIT_AMPS * LOAD_OHMS


def vddd_current(time):
    return VDDD_AMPS * (1 + np.sin(2 * math.pi * time / PERIOD))


def synthesise(path, levels=ideal, outputs=None, selections=None, rise=0.3, fall=0.3):
    """A tran.txt of an ideal DAC: OUTP steps at every edge and settles as a single pole."""
    periods = tran.schedule()
    outputs = outputs or [period.code for period in periods]
    selections = selections or [period.selected for period in periods]
    time = np.arange(round(tran.stop_time(periods) * RESOLUTION) + 1) / RESOLUTION
    outp = np.full(time.shape, levels(0))
    gates = np.full((UNITS, time.size), SUPPLY)

    level = levels(0)
    for number, period in enumerate(periods):
        following = periods[number + 1].edge if number + 1 < len(periods) else math.inf
        inside = (time >= period.edge) & (time < following)
        target = levels(outputs[number])
        tau = rise if target > level else fall
        outp[inside] = target + (level - target) * np.exp(-(time[inside] - period.edge) / tau)
        level = target + (level - target) * math.exp(-(following - period.edge) / tau)
        for unit in range(UNITS):
            gates[unit, inside] = 0.0 if selections[number][unit] else SUPPLY

    columns = [time * 1e-9, outp, levels(UNITS) - outp, np.full(time.shape, -VDDA_AMPS),
               -vddd_current(time), np.full(time.shape, SUPPLY), *gates]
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
    error = tran.measure(Waveform(path))["update_error_lsb"]
    assert error >= 1.0
    assert error > UPDATE_LIMIT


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
