import math

import pytest

from benches import mismatch
from benches.mismatch import BenchError, parse_currents, rms_pct


def log(currents, extra=""):
    return "".join(f"unit_ua_{unit} = {value!r}\n" for unit, value in enumerate(currents)) + extra


def test_hand_calculation():
    # one unit 0.8 uA high: mean 10.1, deviations -0.1/10.1 (seven) and 0.7/10.1
    currents = [10.0] * 7 + [10.8]
    assert rms_pct(currents) == pytest.approx(2.61955575353, rel=1e-9)
    assert rms_pct(parse_currents(log(currents))) == pytest.approx(2.61955575353, rel=1e-9)


def test_just_past_one_percent():
    assert rms_pct([10.1001, 9.8999] * 4) == pytest.approx(1.001, rel=1e-9)
    assert rms_pct([10.1001, 9.8999] * 4) > 1.0
    assert rms_pct([10.0999, 9.9001] * 4) < 1.0


def test_mean_is_removed():
    assert rms_pct([11.0] * 8) == 0.0
    shifted = [value + 1.0 for value in [10.1, 9.9] * 4]
    assert rms_pct(shifted) == pytest.approx(100 * 0.1 / 11.0, rel=1e-9)


def test_garbled_current():
    text = log([10.0] * 8).replace("unit_ua_3 = 10.0", "unit_ua_3 = ten")
    with pytest.raises(BenchError, match="unit 3"):
        parse_currents(text)
    with pytest.raises(BenchError, match="unreadable"):
        parse_currents(log([10.0] * 8, "unit_ua_8: 3\n"))
    with pytest.raises(BenchError, match="unit 7: 'nan' is not a number"):
        parse_currents(log([10.0] * 7 + [math.nan]))
    with pytest.raises(BenchError, match="not a unit current"):
        parse_currents(log([10.0] * 7 + [-1.0]))


def test_missing_and_doubled_current():
    with pytest.raises(BenchError, match=r"missing \[7\]"):
        parse_currents(log([10.0] * 7))
    with pytest.raises(BenchError, match="twice"):
        parse_currents(log([10.0] * 8, "unit_ua_2 = 10.0\n"))


def test_post_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main([]) == 2
    (tmp_path / "run.log").write_text("ngspice said something\n" + log([10.0] * 7 + [10.8]))
    assert mismatch.main([]) == 0
    assert capsys.readouterr().out == "unit_rms_pct = 2.61956\n"
