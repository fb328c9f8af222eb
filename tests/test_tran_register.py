import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import tran, tran_register
from benches.tran import PERIOD, SLEW
from benches.tran_register import RegisterError
from test_tran import synthesise

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.2
RESOLUTION = 100        # points per ns
BUFFER_DELAY = 0.3      # ns from CLK to the pin
CLOCK_TO_C = 0.4        # ns from the pin to C
CODE_SOURCE = re.compile(r"VC\d ")


def test_deck():
    lines = tran_register.deck().splitlines()
    assert lines[0] == tran_register.TITLE
    assert lines[1].startswith("* made by python3 -m benches.tran_register deck")
    assert "XCKB clk 0 0 vddd vddd clk_pin sky130_fd_sc_hd__clkbuf_16" in lines
    assert [line for line in lines if line.startswith("XREG")] == [
        f"XREG{bit} clk_pin d{bit} 0 0 vddd vddd c{bit} sky130_fd_sc_hd__dfxtp_1" for bit in range(4)]
    assert "XDUT vdda vddd 0 clk_pin rst_n c0 c1 c2 c3 iref outp outn dac9" in lines
    wrdata = [line for line in lines if line.startswith("wrdata")]
    assert len(wrdata) == 2 and wrdata[0].startswith("wrdata tran.txt ")
    assert wrdata[1] == "wrdata register.txt v(clk_pin) v(c0) v(c1) v(c2) v(c3)"

    # each change half a period before the register's edge, 1.5 periods before the block's
    sources = [line for line in lines if CODE_SOURCE.match(line)]
    assert [line.split()[:3] for line in sources] == [[f"VC{bit}", f"d{bit}", "0"] for bit in range(4)]
    periods = tran_register.periods()
    codes = [0] + [period.code for period in periods]
    for bit, line in enumerate(sources):
        times = [float(word.rstrip("n")) for word in line[line.index("pwl(") + 4:-1].split()[::2]]
        expected = [period.edge - 1.5 * PERIOD for before, period in zip(codes, periods)
                    if (before ^ period.code) >> bit & 1]
        assert times[1::2] == pytest.approx(expected)
        assert times[2::2] == pytest.approx([time + SLEW for time in expected])


def ramps(time, changes, start):
    """A level from start that moves over SLEW centred on each (ns, new level) of changes."""
    points, level = [(0.0, start)], start
    for when, new in changes:
        points += [(when - SLEW / 2, level), (when + SLEW / 2, new)]
        level = new
    return np.interp(time, *zip(*points)) * SUPPLY


def first_change(after):
    """(period index, bit) of the first change of C at or after a period."""
    periods = tran_register.periods()
    for before, period in zip(periods[after - 1:], periods[after:]):
        if before.code != period.code:
            return period.index, next(bit for bit in range(4) if (before.code ^ period.code) >> bit & 1)


def registers(path, delays=None, missing=None, glitch=None, clock=True):
    """A register.txt of registers that change C CLOCK_TO_C after the rise at the pin, or the
    delay of delays {period index: ns}; missing keeps a (period index, bit) at its old level and
    glitch moves it there and back."""
    delays = delays or {}
    periods = tran_register.periods()
    time = np.arange(round(tran.stop_time(periods) * RESOLUTION) + 1) / RESOLUTION
    rises = tran.FIRST_EDGE + BUFFER_DELAY + PERIOD * np.arange(round(tran.stop_time(periods) / PERIOD))
    pin = ramps(time, [(when + shift, level) for when in rises for shift, level in ((0, 1), (PERIOD / 2, 0))], 0)

    columns = [time * 1e-9, pin if clock else np.zeros(time.size)]
    for bit in range(4):
        changes, level = [], 0
        for period in periods:
            when = period.edge - PERIOD + BUFFER_DELAY + delays.get(period.index, CLOCK_TO_C)
            new = period.code >> bit & 1
            if (period.index, bit) in (missing, glitch):
                if (period.index, bit) == glitch:
                    changes += [(when, new), (when + 2.0, level)]
                continue
            if new != level:
                changes.append((when, new))
            level = new
        columns.append(ramps(time, changes, 0))
    np.savetxt(path / tran_register.FILE, np.column_stack(columns), fmt="%.10e",
               header=" ".join(tran_register.COLUMNS), comments="")
    return tran.Waveform(path / tran_register.FILE, tran_register.COLUMNS)


@pytest.mark.parametrize("first, second", [(0.6, 0.8), (0.8, 0.6)])
def test_latest_clock_to_code(tmp_path, first, second):
    early, late = first_change(10)[0], first_change(16)[0]
    wave = registers(tmp_path, {early: first, late: second})
    assert tran_register.clock_to_code(wave, tran_register.periods()) == pytest.approx(0.8, abs=1e-6)


def test_clock_to_code_as_set(tmp_path):
    assert tran_register.clock_to_code(registers(tmp_path), tran_register.periods()) == pytest.approx(CLOCK_TO_C, abs=1e-6)


def command(folder):
    return subprocess.run([sys.executable, "-m", "benches.tran_register"], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


@pytest.mark.parametrize("kind, message", [
    ("missing", "crosses half the supply 0 times"),
    ("glitch", "crosses half the supply 2 times"),
    ("no clock", "never rises"),
])
def test_bad_register_waveform_fails(tmp_path, kind, message):
    change = first_change(20)
    wave = registers(tmp_path, missing=change if kind == "missing" else None,
                     glitch=change if kind == "glitch" else None, clock=kind != "no clock")
    with pytest.raises(RegisterError, match=message):
        tran_register.clock_to_code(wave, tran_register.periods())
    synthesise(tmp_path / "tran.txt", periods=tran_register.periods())
    result = command(tmp_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr


@pytest.mark.parametrize("kind, message", [("missing", "cannot read"), ("garbled", "unparsed")])
def test_bad_register_file_fails(tmp_path, kind, message):
    synthesise(tmp_path / "tran.txt", periods=tran_register.periods())
    if kind == "garbled":
        registers(tmp_path)
        path = tmp_path / tran_register.FILE
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tran.WaveformError, match=message):
        tran.Waveform(tmp_path / tran_register.FILE, tran_register.COLUMNS)
    result = command(tmp_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert tran_register.FILE in result.stderr and message in result.stderr


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


@pytest.mark.parametrize("flipped, errors", [(False, "0"), (True, "1")])
def test_post(tmp_path, capsys, flipped, errors):
    selections = [list(period.selected) for period in tran_register.periods()]
    if flipped:
        selections[20][3] = not selections[20][3]
    synthesise(tmp_path / "tran.txt", selections=selections, periods=tran_register.periods())
    registers(tmp_path)
    assert tran_register.post(tmp_path) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert found["selection_errors"] == errors
    assert float(found["update_error_lsb"]) == pytest.approx(0.0, abs=1e-6)
    assert float(found["clk_to_c_ns"]) == pytest.approx(CLOCK_TO_C, abs=1e-6)
    assert ("wrong periods: 20" in out.splitlines()) == flipped


def test_schedule_keeps_the_segments_where_c_changes():
    names = [name for name, _ in tran_register.SEGMENTS]
    assert names == ["hold0", "rise", "fall", "paper", "mixed"]
    assert len(tran_register.periods()) == 24
    assert [period.code for period in tran_register.periods() if period.segment == "paper"] == [4, 3, 2, 2, 5]
