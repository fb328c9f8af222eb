import json
from pathlib import Path

import numpy as np
import pytest

from siacell import extracted
from siacell.loop import MeasurementError
from siacell.mismatch import rms_pct

VECTORS = json.loads((Path(__file__).parent / "cases" / "extracted" / "mismatch.json").read_text())
UNIT_UA = 10.0


class OffByOne:
    """The pointer with P(n+1) = mod8(P(n) + c + 1)."""

    def __init__(self, cells=8):
        self.cells = cells
        self.position = cells - 1

    def step(self, code):
        selected = [(k - self.position - 1) % self.cells < code for k in range(self.cells)]
        self.position = (self.position + code + 1) % self.cells
        return selected


def write_signoff(folder, vectors, status="pass"):
    """A dac9 signoff folder whose run logs hold the currents 10 uA x (1 + e_k)."""
    rows = ["row,where,value,unit,netlist"]
    for sample, vector in enumerate(vectors, start=1):
        currents = [UNIT_UA * (1 + value) for value in vector]
        run = folder / "spec" / "mismatch" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        lines = [f"unit_ua_{unit} = {current:.10e}" for unit, current in enumerate(currents)]
        (run / "run.log").write_text("No. of Data Rows : 1\n" + "\n".join(lines) + "\n")
        rows.append(f"unit_mismatch,tt sample {sample},{rms_pct(currents):.6g},%,layout")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    worst = max(float(row.split(",")[2]) for row in rows[1:])
    report = {
        "version": "1.6c",
        "figures": {"spec.unit_mismatch": worst},
        "checks": {"spec": {"status": "open", "items": [
            {"name": "unit_current", "status": "fail", "text": "there is no [[bench]] named tran yet"},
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


def test_case_holds_thirty_vectors():
    assert len(VECTORS) == 30
    assert all(len(vector) == 8 for vector in VECTORS)
    assert all(abs(sum(vector)) < 1e-12 for vector in VECTORS)


def test_extracted_vectors_pass():
    result = extracted.evaluate(VECTORS)
    assert result["pass"], [sample["messages"] for sample in result["samples"]]
    assert all(sample["pass"] for sample in result["samples"])
    assert 17 <= result["averaged_slope"] <= 23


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
    ("29 samples", "expected 1 to 30"),
    ("run log", "units missing"),
])
def test_unusable_values_or_logs(tmp_path, capsys, damage, says):
    folder = write_signoff(tmp_path / "signoff", VECTORS)
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    if damage == "schematic":
        lines[3] = lines[3].replace(",layout", ",schematic")
        values.write_text("\n".join(lines) + "\n")
    elif damage == "29 samples":
        values.write_text("\n".join(lines[:-1]) + "\n")
    else:
        log = folder / "spec" / "mismatch" / "tt_sample_7" / "run.log"
        log.write_text("\n".join(log.read_text().splitlines()[:-1]) + "\n")
    code, _, error = run(folder, tmp_path, capsys)
    assert code == 2
    assert says in error


def test_values_csv_differs_from_run_log(tmp_path, capsys):
    folder = write_signoff(tmp_path / "signoff", VECTORS)
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    row = lines[1].split(",")
    row[2] = f"{float(row[2]) * 1.001:.6g}"
    lines[1] = ",".join(row)
    values.write_text("\n".join(lines) + "\n")
    code, printed, _ = run(folder, tmp_path, capsys)
    assert code == 1
    assert "sample 1: rms" in printed and "in values.csv" in printed
    assert printed.rstrip().endswith("siacell.extracted: FAIL")


def test_failed_signoff_row(tmp_path, capsys):
    folder = write_signoff(tmp_path / "signoff", VECTORS, status="fail")
    code, printed, _ = run(folder, tmp_path, capsys)
    assert code == 1
    assert "FAIL  signoff row unit_mismatch passed" in printed


def test_wrong_count_of_vectors():
    with pytest.raises(MeasurementError, match="expected 30 mismatch vectors, got 29"):
        extracted.evaluate(VECTORS[:29])
