import json
import shutil
import subprocess
from pathlib import Path

import pytest

from siacell import loop
from siacell.pointer import Pointer
from test_loop import OffByOne

CASES = Path(__file__).parent / "cases" / "shaping"
FAULT = Path(__file__).parent / "faults" / "pointer_off_by_one.patch"


def selections(pointer, codes):
    return [sum(1 << k for k, on in enumerate(pointer.step(code)) if on) for code in codes]


def patched_rtl(folder):
    """A copy of the pointer RTL with the off-by-one fault applied."""
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(loop.RTL, folder / "rtl")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "rtl" / loop.RTL.name


def test_ensemble_through_the_rtl(tmp_path, capsys, monkeypatch):
    kept = []

    def keep(*args, **kwargs):
        kept.extend(rtl_loops(*args, **kwargs))
        return kept

    rtl_loops = loop.rtl_loops
    monkeypatch.setattr(loop, "rtl_loops", keep)
    out = tmp_path / "out"
    assert loop.main(["--rtl", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "rotated selection: pointer RTL" in printed
    figures = json.loads((out / "figures.json").read_text())
    assert (out / "spectra.png").stat().st_size > 0
    assert figures["pass"] and all(figures["rules"].values())
    assert all(row["rotated"]["clipped"] == 0 for row in figures["inputs"])

    inputs, _ = loop.load_ensemble()
    assert len(kept) == len(inputs)
    for number, modulator in enumerate(kept, start=1):
        pointer = Pointer()
        for sample, (code, selection) in enumerate(zip(modulator.codes, modulator.selections)):
            expected = sum(1 << k for k, on in enumerate(pointer.step(code)) if on)
            assert selection == expected, f"input {number}, sample {sample}: code {code}"


@pytest.mark.parametrize("fault", [False, True])
def test_rtl_restarts_from_seven_on_every_input(tmp_path, fault):
    # the correct pointer stands still on code 0, so only the fault shows a stray edge after the reset
    rtl, model = (patched_rtl(tmp_path), OffByOne) if fault else (loop.RTL, Pointer)
    inputs = loop.load_ensemble()[0][:2]
    runs = loop.rtl_loops(inputs, rtl=rtl)
    assert len(runs) == 2
    for number, modulator in enumerate(runs, start=1):
        assert modulator.selections == selections(model(), modulator.codes), f"input {number}"


def test_rtl_missing(tmp_path):
    with pytest.raises(loop.MeasurementError, match="no such RTL file"):
        loop.rtl_loops([loop.FIRST], rtl=tmp_path / "absent.v")


def test_unseen_cases(tmp_path):
    out = tmp_path / "out"
    assert loop.main(["--cases", str(CASES / "unseen.json"), "--out", str(out)]) == 0
    figures = json.loads((out / "unseen.json").read_text())
    rows = figures["inputs"]
    assert len(rows) == 6
    assert figures["rules"] == {loop.BOUND_RULE: True}
    for row in rows:
        assert row["rotated"]["slope"] == pytest.approx(row["recorded_slope"], abs=0.01), row
        assert row["rotated"]["running_span"] <= figures["mismatch"]["ring_span"] + loop.ROUNDOFF
        assert row["rotated"]["clipped"] == 0 == row["unrotated"]["clipped"]

    # a figure, not a rule: the unrotated error of case 2 is itself shaped
    louder = [number for number, row in enumerate(rows, start=1)
              if row["rotated"]["in_band"] >= row["unrotated"]["in_band"]]
    assert louder == [2]
    assert rows[1]["unrotated"]["slope"] == pytest.approx(12.93, abs=0.005)


def test_sweep_reproduces_its_record(tmp_path):
    out = tmp_path / "out"
    assert loop.main(["--sweep", "--out", str(out)]) == 0
    figures = json.loads((out / "sweep.json").read_text())
    slopes = {(row["amplitude"], row["cycles"]): row["rotated"]["slope"] for row in figures["inputs"]}
    assert len(slopes) == 32
    outside = {key: round(value, 2) for key, value in slopes.items() if not 17 <= value <= 23}
    assert outside == {(2.0, 13): 16.92, (2.0, 31): 16.87, (3.0, 7): 23.54}
    assert round(min(slopes.values()), 1) == 16.9 and round(max(slopes.values()), 1) == 23.5
    assert slopes[(3.0, 13)] == pytest.approx(20.79, abs=0.005)


@pytest.mark.parametrize("result, says", [
    (None, "no result from the RTL loop"),
    ({"runs": []}, "the RTL loop ran 0 inputs, not 1"),
    ({"runs": [{"codes": [0], "selections": [0]}]}, "input 1: the RTL loop ran 1 samples, not 16384"),
    ({"runs": [{"codes": [1] * loop.SAMPLES, "selections": [1] * loop.SAMPLES}]},
     "input 1, sample 0: the RTL run took code 1, the replay 0"),
])
def test_rtl_result_missing_or_garbled(monkeypatch, result, says):
    from siacell import sim

    def run(name, sources, toplevel, test_module, extra_env):
        if result is not None:
            Path(extra_env["LOOP_RESULT"]).write_text(json.dumps(result))
        return 1

    monkeypatch.setattr(sim, "run", run)
    with pytest.raises(loop.MeasurementError, match=says):
        loop.rtl_loops([loop.FIRST])
