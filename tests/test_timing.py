import re

import numpy as np
import pytest

from benches import timing, tran

SUPPLY = 1.2
CHANGE = re.compile(r"\{\(([\d.]+)\+code_delay\)\*1e-9\}")
CODE_SOURCE = re.compile(r"VC\d ")


def test_deck_has_the_parameter_in_every_change_of_c():
    lines = timing.deck().splitlines()
    assert lines[0].startswith("dac9 code timing")
    assert lines[1].startswith("* made by python3 -m benches.timing deck")
    assert ".param code_delay=0" in lines
    sources = [line for line in lines if CODE_SOURCE.match(line)]
    assert [line.split()[0] for line in sources] == ["VC0", "VC1", "VC2", "VC3"]
    for line in sources:
        body = line[line.index("pwl(") + 4:-1].split()
        assert body[:2] == ["0.000n", "0"]
        assert all(CHANGE.fullmatch(word) for word in body[2::2])


def test_deck_shifts_c_from_the_edges_of_the_tran_stimulus():
    periods = timing.periods()
    edges = {round(period.edge - tran.PERIOD, 6) for period in periods}
    starts = set()
    for line in timing.deck().splitlines():
        if CODE_SOURCE.match(line):
            times = [float(value) for value in CHANGE.findall(line)]
            starts |= {round(time, 6) for time in times[::2]}
            assert times == sorted(times)
    assert starts and starts <= edges


def test_deck_keeps_the_rest_of_the_tran_deck():
    ours = [line for line in timing.deck().splitlines()[2:]
            if not CODE_SOURCE.match(line) and not line.startswith(".param")]
    theirs = [line for line in tran.deck(timing.periods()).splitlines()[2:]
              if not CODE_SOURCE.match(line)]
    assert ours == theirs


@pytest.mark.parametrize("word, value", [(None, 0.0), ("0", 0.0), ("0.1", 0.1), ("6", 6.0),
                                         ("9.899", 9.899)])
def test_delay_from_the_environment(word, value):
    environment = {} if word is None else {"SIGNOFF_CODE_DELAY": word}
    assert timing.delay(environment) == value


@pytest.mark.parametrize("word", ["-0.001", "9.9", "ten", "nan"])
def test_delay_outside_the_period_fails(word):
    with pytest.raises(timing.TimingError):
        timing.delay({"SIGNOFF_CODE_DELAY": word})


def synthetic(path, wrong=()):
    """A tran.txt whose switch states follow the model, except in the periods given."""
    periods = timing.periods()
    time = np.arange(round(tran.stop_time(periods) * 20) + 1) / 20
    gates = np.full((tran.UNITS, time.size), SUPPLY)
    for period in periods:
        selected = period.selected
        if period.index in wrong:
            selected = [not on for on in selected]
        for unit in range(tran.UNITS):
            gates[unit, time >= period.edge + 0.5] = 0.0 if selected[unit] else SUPPLY
    zero = np.zeros(time.size)
    columns = [time * 1e-9, zero, zero, zero, zero, np.full(time.size, SUPPLY), *gates]
    np.savetxt(path / "tran.txt", np.column_stack(columns), fmt="%.8e",
               header=" ".join(tran.Waveform.COLUMNS), comments="")


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_post_counts_no_errors(tmp_path, capsys):
    synthetic(tmp_path)
    assert timing.post(tmp_path, {"SIGNOFF_CODE_DELAY": "6"}) == 0
    found = figures(capsys.readouterr().out)
    assert found["selection_errors"] == "0"
    assert found["setup_ns"] == "4"
    assert found["hold_ns"] == "6"
    assert found["periods"] == str(len(timing.periods()))


def test_post_counts_wrong_periods(tmp_path, capsys):
    # a missed setup is the bench's figure, not a failed run
    synthetic(tmp_path, wrong=(3, 7))
    assert timing.post(tmp_path, {}) == 0
    out = capsys.readouterr().out
    assert figures(out)["selection_errors"] == "2"
    assert "wrong periods: 3 7" in out.splitlines()


def test_post_without_waveform_fails(tmp_path, capsys):
    assert timing.post(tmp_path, {}) == 2
    assert "cannot read" in capsys.readouterr().err


def test_post_with_a_garbled_delay_fails(tmp_path, capsys):
    synthetic(tmp_path)
    assert timing.post(tmp_path, {"SIGNOFF_CODE_DELAY": "1n"}) == 2


def test_post_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert timing.main([]) == 2
