import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import reset, tran

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.2
RESOLUTION = 100        # points per ns
DELAY = 0.5             # ns from a change to the gates' new state


def synthesise(path, off=None, dips=(), stop=None):
    """A reset.txt of an ideal cell: on from the edge after each release, on OUTN from each
    assertion. off lists (start, end) in ns of the OUTN states; dips are (ns, gate, V) of
    0.2 ns wide."""
    stop = reset.stop() if stop is None else stop
    time = np.arange(round(stop * RESOLUTION) + 1) / RESOLUTION
    phase = (time - tran.FIRST_EDGE) % tran.PERIOD
    half, slew = tran.PERIOD / 2, tran.SLEW
    clock = SUPPLY * np.interp(phase, [0, slew / 2, half - slew / 2, half + slew / 2, tran.PERIOD - slew / 2,
                                       tran.PERIOD], [0.5, 1, 1, 0, 0, 0.5])
    clock[time < tran.FIRST_EDGE - slew / 2] = 0.0

    if off is None:
        first = tran.FIRST_EDGE + tran.RESET_EDGES * tran.PERIOD
        off = [(0.0, first + DELAY)] + [(case.asserted + DELAY, case.next_edge + DELAY) for case in reset.cases()]
    on = np.ones(time.size, dtype=bool)
    for start, end in off:
        on[(time >= start) & (time < end)] = False
    gp, gn = np.where(on, 0.0, SUPPLY), np.where(on, SUPPLY, 0.0)
    for when, gate, level in dips:
        inside = np.abs(time - when) <= 0.1
        (gp if gate == "gp" else gn)[inside] = level

    outp = np.where(on, 10e-6, 0.0)
    zero = np.zeros(time.size)
    columns = [time * 1e-9, clock, np.full(time.size, SUPPLY), gp, gn, np.full(time.size, 0.64), zero, zero,
               outp, 10e-6 - outp]
    np.savetxt(path / reset.FILE, np.column_stack(columns), fmt="%.10e", header=" ".join(reset.COLUMNS),
               comments="")
    return path / reset.FILE


def measure(path):
    return reset.measure(tran.Waveform(path, reset.COLUMNS))


def middle(case):
    return (case.released + case.next_edge) / 2


def test_cases_release_in_a_high_phase():
    for case in reset.cases():
        phase = (case.released - tran.FIRST_EDGE) % tran.PERIOD
        assert tran.SLEW < phase < tran.PERIOD / 2 - tran.SLEW
        assert phase == pytest.approx(case.offset)
        assert (case.asserted - tran.FIRST_EDGE) % tran.PERIOD > tran.PERIOD / 2
        assert case.next_edge - case.released < tran.PERIOD
    assert [case.offset for case in reset.cases()] == list(reset.OFFSETS)


def test_deck():
    lines = reset.deck().splitlines()
    assert lines[0].startswith("dac9 reset: one dac9_cell")
    assert lines[1] == "* made by python3 -m benches.reset deck; the post script reads reset.txt"
    assert "VEN en 0 {vdd}" in lines
    assert "XDUT d outp outn en clk rst_n vdda vddd 0 dac9_cell" in lines
    assert f"tran 5p {reset.stop():g}n 0 0.02n" in lines
    pwl = next(line for line in lines if line.startswith("VRST"))
    words = pwl[len("VRST rst_n 0 pwl("):-1].split()
    points = [(float(time[:-1]), level) for time, level in zip(words[::2], words[1::2])]
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before == "0"]
    assert rises == pytest.approx([20.1] + [case.released + tran.SLEW for case in reset.cases()])
    falls = [time for (time, level), (_, before) in zip(points[1:], points) if level == "0" and before == "{vdd}"]
    assert falls == pytest.approx([case.asserted + tran.SLEW for case in reset.cases()])
    wrdata = next(line for line in lines if line.startswith("wrdata"))
    assert wrdata.split()[2:] == reset.COLUMNS[1:]


def test_clean_cell(tmp_path):
    figures, failures = measure(synthesise(tmp_path))
    assert failures == []
    assert figures["reset_errors"] == 0
    assert figures["release_gp_min_v"] == pytest.approx([SUPPLY] * 3)
    assert figures["release_gn_max_v"] == pytest.approx([0.0] * 3)


@pytest.mark.parametrize("level, errors", [(0.59, 1), (0.61, 0)])
def test_gp_dip_after_the_release(tmp_path, level, errors):
    case = reset.cases()[1]
    figures, failures = measure(synthesise(tmp_path, dips=[(middle(case), "gp", level)]))
    assert figures["reset_errors"] == errors
    assert figures["release_gp_min_v"][1] == pytest.approx(level)
    if errors:
        assert failures == ["release 2.5 ns after the edge: set again at the release"]


@pytest.mark.parametrize("level, errors", [(0.61, 1), (0.59, 0)])
def test_gn_rise_after_the_release(tmp_path, level, errors):
    case = reset.cases()[2]
    figures, failures = measure(synthesise(tmp_path, dips=[(middle(case), "gn", level)]))
    assert figures["reset_errors"] == errors
    assert figures["release_gn_max_v"][2] == pytest.approx(level)


@pytest.mark.parametrize("levels", [(0.7, 0.9), (0.9, 0.7)])
def test_least_gp_of_a_window(tmp_path, levels):
    case = reset.cases()[0]
    dips = [(case.released + 1.0, "gp", levels[0]), (case.next_edge - 1.0, "gp", levels[1])]
    figures, _ = measure(synthesise(tmp_path, dips=dips))
    assert figures["release_gp_min_v"][0] == pytest.approx(min(levels))
    assert figures["release_gp_min_v"][1:] == pytest.approx([SUPPLY] * 2)


def test_set_until_the_next_edge(tmp_path):
    # the review's failing cell: set at the release, on OUTP until the edge
    first = tran.FIRST_EDGE + tran.RESET_EDGES * tran.PERIOD
    off = [(0.0, first + DELAY)] + [(case.asserted + DELAY, case.released + DELAY) for case in reset.cases()]
    figures, failures = measure(synthesise(tmp_path, off=off))
    assert figures["reset_errors"] == 3
    assert all(failure.endswith("set again at the release") for failure in failures)


def test_on_in_reset(tmp_path):
    case = reset.cases()[0]
    figures, failures = measure(synthesise(tmp_path, dips=[(case.released - 1.0, "gp", 0.0)]))
    assert failures == ["release 0.5 ns after the edge: not on OUTN in reset"]


def test_enable_not_taken(tmp_path):
    first = tran.FIRST_EDGE + tran.RESET_EDGES * tran.PERIOD
    cases = reset.cases()
    off = [(0.0, first + DELAY), (cases[0].asserted + DELAY, cases[0].next_edge + DELAY),
           (cases[1].asserted + DELAY, cases[1].next_edge + tran.PERIOD), (cases[2].asserted + DELAY, reset.stop())]
    figures, failures = measure(synthesise(tmp_path, off=off))
    assert failures == ["release 2.5 ns after the edge: EN not taken at the next edge",
                        "release 4.5 ns after the edge: EN not taken at the next edge"]


def test_off_before_reset(tmp_path):
    # never on: the first check of every case fails, and the last
    figures, failures = measure(synthesise(tmp_path, off=[(0.0, reset.stop() + 1)]))
    assert figures["reset_errors"] == 6
    assert sum(failure.endswith("not on before reset") for failure in failures) == 3


def fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main([]) == 2
    return capsys.readouterr().err


@pytest.mark.parametrize("kind, says", [
    ("missing", "cannot read"), ("empty", "is empty"), ("column", "lacks the columns v(xdut.gn)"),
    ("number", "unparsed line"), ("short", "outside the waveform")])
def test_bad_table_fails(tmp_path, monkeypatch, capsys, kind, says):
    if kind == "short":
        synthesise(tmp_path, stop=reset.stop() - tran.PERIOD / 2 - 1.0)
    elif kind != "missing":
        rows = [line.split() for line in synthesise(tmp_path).read_text().splitlines()]
        if kind == "column":
            drop = rows[0].index("v(xdut.gn)")
            rows = [row[:drop] + row[drop + 1:] for row in rows]
        if kind == "number":
            rows[50][3] = "1.2e-0x3"
        text = "" if kind == "empty" else "\n".join(" ".join(row) for row in rows) + "\n"
        (tmp_path / reset.FILE).write_text(text)
    assert says in fail(tmp_path, monkeypatch, capsys)


def test_no_clock_fails(tmp_path, monkeypatch, capsys):
    path = synthesise(tmp_path)
    rows = [line.split() for line in path.read_text().splitlines()]
    column = rows[0].index("v(clk)")
    for row in rows[1:]:
        row[column] = "0"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert "no rising CLK edge" in fail(tmp_path, monkeypatch, capsys)


def test_command_line(tmp_path):
    command = [sys.executable, "-m", "benches.reset"]
    synthesise(tmp_path)
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0 and "reset_errors = 0" in result.stdout.splitlines()
    result = subprocess.run(command + ["deck", str(tmp_path / "reset.sp")], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0 and (tmp_path / "reset.sp").read_text() == reset.deck()
