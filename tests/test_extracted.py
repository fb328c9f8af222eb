import json
from pathlib import Path

import numpy as np
import pytest

from siacell import extracted, loop
from siacell.loop import MeasurementError
from siacell.extracted import rms_pct
from siacell.pointer import Pointer, unrotated
from test_loop import OffByOne

VECTORS = json.loads((Path(__file__).parent / "cases" / "extracted" / "mismatch.json").read_text())
UNIT_UA = 10.0


def write_signoff(folder, vectors, status="pass", rms_scale=None, digits=6):
    """A dac9 signoff folder whose values.csv holds the currents 10 uA x (1 + e_k) and their rms.

    rms_scale maps a sample number to a factor on the rms that values.csv lists for it."""
    rows = ["row,where,value,unit,netlist"]
    listed = []
    for sample, vector in enumerate(vectors, start=1):
        currents = [UNIT_UA * (1 + value) for value in vector]
        rms = rms_pct(currents) * (rms_scale or {}).get(sample, 1.0)
        listed.append(float(f"{rms:.{digits}g}"))
        rows.append(f"unit_mismatch,tt sample {sample},{rms:.{digits}g},%,layout")
        rows += [f"unit_ua_{unit},tt sample {sample},{current:.11g},uA,layout"
                 for unit, current in enumerate(currents)]
    folder.joinpath("spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    worst = max(listed)
    report = {
        "version": "1.6c",
        "figures": {"spec.unit_mismatch": worst},
        "checks": {"spec": {"status": "open", "items": [
            {"name": "unit_current", "status": "fail", "text": "dac9 has no layout yet; met on the schematic"},
            {"name": "unit_mismatch", "status": status,
             "text": f"{worst:g} % (at most 1); 30 values"},
        ]}},
    }
    (folder / "report.json").write_text(json.dumps(report, indent=1))
    return folder


def run(folder, tmp_path, capsys):
    code = extracted.main(["--signoff", str(folder), "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def scaled(vector, spread):
    vector = np.array(vector)
    return (vector * spread / np.ptp(extracted.normalised(vector))).tolist()


@pytest.fixture(scope="module")
def case():
    return extracted.evaluate(VECTORS)


def test_case_file_figures(case):
    assert len(VECTORS) == 30
    assert all(len(vector) == 8 for vector in VECTORS)
    assert all(abs(sum(vector)) < 1e-12 for vector in VECTORS)

    # the figures of doc/shaping.rst, section "Extracted array"
    assert case["averaged_slope"] == pytest.approx(21.12, abs=0.005)
    assert case["median_rms_pct"] == pytest.approx(0.452840, abs=5e-7)
    assert (case["worst_rms_pct"], case["worst_rms_sample"]) == (pytest.approx(0.642429, abs=5e-7), 20)
    spreads = [sample["spread_pct"] for sample in case["samples"]]
    assert (min(spreads), max(spreads)) == (pytest.approx(0.668, abs=5e-4), pytest.approx(2.211, abs=5e-4))
    assert case["widest_sample"] == 20
    assert case["widest_running_span"] == pytest.approx(0.018700, abs=5e-7)
    assert case["widest_ring_span"] == pytest.approx(0.018700, abs=5e-7)


def test_extracted_vectors_pass(case):
    assert case["pass"], [sample["messages"] for sample in case["samples"]]
    assert all(sample["pass"] for sample in case["samples"])
    assert 17 <= case["averaged_slope"] <= 23


def test_median_rms_of_thirty():
    # rms scales with the vector, so the scales 1 (14 times), 2, 4 and 10 (14 times) give a median
    # of 3 rms (the 15th and 16th of 30) against a mean of 5.33 rms and a first value of 10 rms
    scales = [10] * 14 + [4, 2] + [1] * 14
    base = rms_pct([1 + e for e in VECTORS[0]])
    result = extracted.evaluate([(scale * np.array(VECTORS[0])).tolist() for scale in scales])
    assert [sample["rms_pct"] for sample in result["samples"]] == pytest.approx([s * base for s in scales], rel=1e-9)
    assert result["median_rms_pct"] == pytest.approx(3 * base, rel=1e-9)


def mixed():
    return [Pointer().step] + [unrotated] * 29


def test_averaged_slope_of_mixed_selections():
    # sample 1 rotated, the rest unrotated, so the first density alone would give a slope near 20
    made = iter(mixed())
    result = extracted.evaluate(VECTORS, selection=lambda: next(made))

    inputs, _ = loop.load_ensemble()
    spectra = [loop.welch(loop.simulate(select, vector, source=source).errors)
               for select, vector, source in zip(mixed(), VECTORS, inputs)]
    mean = loop.averaged(spectra)
    first = loop.slope(*spectra[0])
    assert loop.slope(*mean) < 5 < 17 < first
    assert result["averaged_slope"] == pytest.approx(loop.slope(*mean), abs=1e-9)


def test_command_on_a_signoff_folder(tmp_path, capsys):
    folder = write_signoff(tmp_path / "signoff", VECTORS)
    code, printed, _ = run(folder, tmp_path, capsys)
    assert code == 0, printed
    assert "pointer model" in printed and "tests/test_shaping.py" in printed
    assert printed.rstrip().endswith("siacell.extracted: PASS")
    figures = json.loads((tmp_path / "out" / "figures.json").read_text())
    assert figures["pass"] and len(figures["samples"]) == 30
    assert figures["worst_rms_pct"] == pytest.approx(max(rms_pct([1 + e for e in v]) for v in VECTORS))


def test_zero_vector_fails_on_spread():
    vectors = list(VECTORS)
    vectors[4] = [0.0] * 8
    result = extracted.evaluate(vectors)
    assert not result["pass"]
    zero = result["samples"][4]
    assert not zero["pass"] and not zero["rules"]["spread at least 0.01 %"]
    assert any("spread 0 % is below 0.01 %" in message for message in zero["messages"])
    assert all(sample["pass"] for index, sample in enumerate(result["samples"]) if index != 4)


def test_spread_threshold():
    vectors = list(VECTORS)
    vectors[0] = scaled(VECTORS[0], 0.999e-4)
    vectors[1] = scaled(VECTORS[1], 1.001e-4)
    result = extracted.evaluate(vectors)
    under, over = result["samples"][0], result["samples"][1]
    assert under["spread_pct"] == pytest.approx(0.00999)
    assert not under["pass"] and any("below 0.01 %" in message for message in under["messages"])
    assert over["spread_pct"] == pytest.approx(0.01001)
    assert over["pass"], over["messages"]


def test_off_by_one_pointer_breaks_every_sample():
    result = extracted.evaluate(VECTORS, selection=lambda: OffByOne().step)
    assert not result["pass"]
    for sample in result["samples"]:
        assert not sample["rules"]["running sum within the ring span"], sample["sample"]
        assert sample["running_span"] > 10 * sample["ring_span"]


@pytest.mark.parametrize("damage, says", [
    ("missing", "cannot read the signoff report"),
    ("garbled", "not JSON"),
    ("no row", "items named unit_mismatch"),
])
def test_unreadable_report(tmp_path, capsys, damage, says):
    folder = write_signoff(tmp_path / "signoff", VECTORS)
    report = folder / "report.json"
    if damage == "missing":
        report.unlink()
    elif damage == "garbled":
        report.write_text(report.read_text()[:200])
    else:
        report.write_text(report.read_text().replace('"unit_mismatch", "status"', '"unit_mis", "status"')
                          .replace('"name": "unit_mismatch"', '"name": "unit_mis"'))
    code, _, error = run(folder, tmp_path, capsys)
    assert code == 2
    assert says in error


@pytest.mark.parametrize("damage, says", [
    ("schematic", "schematic"),
    ("29 samples", "unit_mismatch has samples"),
    ("current missing", "unit_ua_7 has samples"),
    ("current garbled", "is not a number"),
    ("current in mA", "not uA"),
    ("current twice", "listed twice"),
])
def test_unusable_values(tmp_path, capsys, damage, says):
    folder = write_signoff(tmp_path / "signoff", VECTORS)
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    current = next(index for index, line in enumerate(lines) if line.startswith("unit_ua_7,tt sample 4,"))
    if damage == "schematic":
        lines[3] = lines[3].replace(",layout", ",schematic")
    elif damage == "29 samples":
        lines = [line for line in lines if not line.startswith("unit_mismatch,tt sample 30,")]
    elif damage == "current missing":
        del lines[current]
    elif damage == "current garbled":
        fields = lines[current].split(",")
        lines[current] = ",".join(fields[:2] + ["1O.0"] + fields[3:])
    elif damage == "current in mA":
        lines[current] = lines[current].replace(",uA,", ",mA,")
    else:
        lines.append(lines[current])
    values.write_text("\n".join(lines) + "\n")
    code, _, error = run(folder, tmp_path, capsys)
    assert code == 2
    assert says in error


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-5, True), (1 + 1.1e-5, False), (1 - 1.1e-5, False)])
def test_listed_rms_just_past_the_tolerance(tmp_path, capsys, scale, passes):
    folder = write_signoff(tmp_path / "signoff", VECTORS, rms_scale={5: scale}, digits=12)
    code, printed, _ = run(folder, tmp_path, capsys)
    assert code == (0 if passes else 1), printed
    assert ("sample 5: rms" in printed) != passes


def test_values_csv_differs_from_currents(tmp_path, capsys):
    folder = write_signoff(tmp_path / "signoff", VECTORS, rms_scale={1: 1.001})
    code, printed, _ = run(folder, tmp_path, capsys)
    assert code == 1
    assert "sample 1: rms" in printed and "in values.csv" in printed
    assert printed.rstrip().endswith("siacell.extracted: FAIL")


def test_report_from_another_run(tmp_path, capsys):
    folder = write_signoff(tmp_path / "signoff", VECTORS)
    report = json.loads((folder / "report.json").read_text())
    report["figures"]["spec.unit_mismatch"] *= 1 + 1.1e-5
    (folder / "report.json").write_text(json.dumps(report))
    code, _, error = run(folder, tmp_path, capsys)
    assert code == 2
    assert "come from different runs" in error


def unrotated_selection():
    return unrotated


def test_averaged_slope_outside_the_window():
    # the unrotated selection breaks the running sum too, so the slope rule is read on its own
    result = extracted.evaluate(VECTORS, selection=unrotated_selection)
    assert result["averaged_slope"] < 0
    assert not result["rules"]["averaged slope 17 to 23 dB/decade"]
    assert "outside 17 to 23" in result["slope_message"]


@pytest.mark.parametrize("slope, passes", [(16.99, False), (17.01, True), (22.99, True), (23.01, False)])
def test_averaged_slope_window_edges(monkeypatch, slope, passes):
    monkeypatch.setattr(extracted.loop, "slope", lambda freqs, density: slope)
    result = extracted.evaluate(VECTORS)
    assert result["averaged_slope"] == slope
    assert result["rules"]["averaged slope 17 to 23 dB/decade"] == passes
    assert result["pass"] == passes


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_widest_and_worst_sample_either_order(first, second):
    # sample first + 1 is scaled 12 times, sample second + 1 eight times, so it is the widest and the worst
    vectors = list(VECTORS)
    vectors[first] = (12 * np.array(VECTORS[0])).tolist()
    vectors[second] = (8 * np.array(VECTORS[0])).tolist()
    result = extracted.evaluate(vectors)
    wide = result["samples"][first]
    assert result["widest_sample"] == first + 1
    assert result["widest_running_span"] == pytest.approx(wide["running_span"])
    assert result["widest_running_span"] == pytest.approx(1.5 * result["samples"][second]["running_span"])
    assert result["worst_rms_sample"] == first + 1
    assert result["worst_rms_pct"] == pytest.approx(12 * rms_pct([1 + e for e in VECTORS[0]]), rel=1e-9)


def test_failed_signoff_row(tmp_path, capsys):
    folder = write_signoff(tmp_path / "signoff", VECTORS, status="fail")
    code, printed, _ = run(folder, tmp_path, capsys)
    assert code == 1
    assert "FAIL  signoff row unit_mismatch passed" in printed


def test_wrong_count_of_vectors():
    with pytest.raises(MeasurementError, match="expected 30 mismatch vectors, got 29"):
        extracted.evaluate(VECTORS[:29])


def test_sample_k_runs_input_k(case):
    inputs, _ = loop.load_ensemble()
    assert [sample["input"] for sample in case["samples"]] == [source._asdict() for source in inputs[:30]]
    # the same vector on two inputs gives two spectra, so the input reaches the loop
    first = loop.simulate(Pointer().step, VECTORS[0], source=inputs[0])
    second = loop.simulate(Pointer().step, VECTORS[0], source=inputs[1])
    assert first.codes != second.codes


def test_fewer_inputs_than_samples():
    inputs, _ = loop.load_ensemble()
    with pytest.raises(MeasurementError, match="29 inputs for 30 samples"):
        extracted.evaluate(VECTORS, inputs=inputs[:29])


def test_clipping_input_fails_its_sample():
    inputs, _ = loop.load_ensemble()
    inputs = list(inputs)
    inputs[4] = loop.Input(1.0, 13.0)
    result = extracted.evaluate(VECTORS, inputs=inputs)
    failed = [sample["sample"] for sample in result["samples"] if not sample["pass"]]
    assert failed == [5] and not result["pass"]
    assert "overloads the quantizer" in result["samples"][4]["messages"][0]
