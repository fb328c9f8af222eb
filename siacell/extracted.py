import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from benches.mismatch import rms_pct

from . import loop
from .loop import MeasurementError
from .pointer import Pointer

ROOT = loop.ROOT
SIGNOFF = ROOT / "build" / "signoff" / "dac9"
BUILD = ROOT / "build" / "extracted"

ROW = "unit_mismatch"
UNITS = 8
CURRENT_ROWS = tuple(f"unit_ua_{unit}" for unit in range(UNITS))
UNITS_OF = {ROW: "%", **{row: "uA" for row in CURRENT_ROWS}}
NETLIST = "layout"
CORNER = "tt"
SAMPLES = 30
WHERE = re.compile(r"^(\S+) sample (\d+)$")

# values.csv keeps six significant digits of the rms, so it rounds by 5e-6 at most
RMS_TOLERANCE = 1e-5

# below 0.01 % the mismatch was most likely not applied, and any selection
# would keep the running sum inside a ring span that small
MINIMUM_SPREAD = 1e-4

MODEL_NOTE = ("pointer model (Pointer().step); tests/test_shaping.py shows the RTL selecting "
              "the same cells as the model in every sample, and the model keeps CI short")


def rotated():
    return Pointer().step


def normalised(vector):
    """I_k / mean - 1 of the weights 1 + e_k."""
    weights = 1.0 + loop.check_mismatch(vector)
    return weights / weights.mean() - 1


# inputs

def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the signoff report ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        items = None
    if not isinstance(items, list):
        raise MeasurementError(f"{path}: no check spec with a list of items")
    found = [item for item in items if isinstance(item, dict) and item.get("name") == ROW]
    if len(found) != 1:
        raise MeasurementError(f"{path}: the check spec has {len(found)} items named {ROW}, not one")
    item = found[0]
    if item.get("status") not in ("pass", "fail"):
        raise MeasurementError(f"{path}: {ROW} has status {item.get('status')!r}, so it did not run "
                               f"({item.get('text', 'no text')})")
    figure = report.get("figures", {}).get(f"spec.{ROW}") if isinstance(report.get("figures"), dict) else None
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise MeasurementError(f"{path}: no figure spec.{ROW}")
    return {"status": item["status"], "text": str(item.get("text", "")), "figure": float(figure)}


def read_values(folder):
    """Row to {sample: value} for unit_mismatch and the eight unit_ua rows of values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the spec values ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    columns = {"row", "where", "value", "unit", "netlist"}
    if reader.fieldnames is None or not columns <= set(reader.fieldnames):
        raise MeasurementError(f"{path}: header is {reader.fieldnames}, expected the columns {sorted(columns)}")

    values = {row: {} for row in UNITS_OF}
    for line, row in enumerate(reader, start=2):
        name = row["row"]
        if name not in values:
            continue
        where = WHERE.match(row["where"] or "")
        if not where or where.group(1) != CORNER:
            raise MeasurementError(f"{path}, line {line}: {name} at {row['where']!r}, not a {CORNER} sample")
        if row["netlist"] != NETLIST:
            raise MeasurementError(f"{path}, line {line}: {name} ran on the {row['netlist']!r} netlist, "
                                   f"not the {NETLIST} one")
        if row["unit"] != UNITS_OF[name]:
            raise MeasurementError(f"{path}, line {line}: unit {row['unit']!r}, not {UNITS_OF[name]}")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}, line {line}: {row['value']!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}, line {line}: {value} {row['unit']} is not a positive figure")
        sample = int(where.group(2))
        if sample in values[name]:
            raise MeasurementError(f"{path}, line {line}: {name} sample {sample} is listed twice")
        values[name][sample] = value

    for name, samples in values.items():
        if sorted(samples) != list(range(1, SAMPLES + 1)):
            raise MeasurementError(f"{path}: {name} has samples {sorted(samples)}, expected 1 to {SAMPLES}")
    return values


def read_signoff(folder):
    report = read_report(folder)
    values = read_values(folder)
    listed = [values[ROW][sample] for sample in range(1, SAMPLES + 1)]
    worst = max(listed)
    if abs(report["figure"] / worst - 1) > RMS_TOLERANCE:
        raise MeasurementError(f"{folder}: report.json gives {report['figure']:g} % for {ROW} but values.csv "
                               f"peaks at {worst:g} %, so they come from different runs")
    currents = [[values[row][sample] for row in CURRENT_ROWS] for sample in range(1, SAMPLES + 1)]
    vectors = [(np.array(units) / np.mean(units) - 1).tolist() for units in currents]
    return {"report": report, "currents": currents, "vectors": vectors, "listed": listed}


# rules

def evaluate(vectors, listed=None, selection=rotated, inputs=None):
    """The rules on the mismatch vectors (LSB) of the 30 samples.

    listed holds the rms (%) that signoff gave each sample, or None.
    selection makes a fresh rotated selection for each sample. Sample k runs
    input k of inputs, by default the loop's ensemble."""
    if not isinstance(vectors, (list, tuple)) or len(vectors) != SAMPLES:
        count = len(vectors) if isinstance(vectors, (list, tuple)) else type(vectors).__name__
        raise MeasurementError(f"expected {SAMPLES} mismatch vectors, got {count}")
    if listed is not None and len(listed) != SAMPLES:
        raise MeasurementError(f"expected {SAMPLES} listed rms values, got {len(listed)}")
    vectors = [loop.check_mismatch(vector, f"sample {index}") for index, vector in enumerate(vectors, start=1)]
    if inputs is None:
        inputs, _ = loop.load_ensemble()
    if len(inputs) < SAMPLES:
        raise MeasurementError(f"{len(inputs)} inputs for {SAMPLES} samples")

    samples, densities = [], []
    for index, (vector, source) in enumerate(zip(vectors, inputs), start=1):
        errors = normalised(vector)
        rms = rms_pct((1.0 + vector).tolist())
        spread = float(errors.max() - errors.min())
        span = loop.ring_span(vector)
        modulator = loop.simulate(selection(), vector, source=source)
        running = loop.running_sum(modulator.errors)
        freqs, density = loop.welch(modulator.errors)
        densities.append(density)

        rules, messages = {}, []
        if listed is not None:
            rules["rms as in values.csv"] = abs(rms / listed[index - 1] - 1) <= RMS_TOLERANCE
            if not rules["rms as in values.csv"]:
                messages.append(f"rms {rms:.6g} % from the unit currents, {listed[index - 1]:g} % in values.csv")
        rules["spread at least 0.01 %"] = spread >= MINIMUM_SPREAD
        if not rules["spread at least 0.01 %"]:
            messages.append(f"spread {100 * spread:.6g} % is below {100 * MINIMUM_SPREAD:g} %, "
                            "too small for the running-sum rule to show anything")
        rules["running sum within the ring span"] = loop.within_span(running, span)
        if not rules["running sum within the ring span"]:
            messages.append(f"running-sum span {running.max() - running.min():.6g} LSB "
                            f"exceeds the ring span {span:.6g} LSB")
        rules[f"no clipped code after sample {loop.SETTLE}"] = modulator.clipped == 0
        if modulator.clipped:
            messages.append(f"{modulator.clipped} clipped codes, so the input overloads the quantizer")
        samples.append({
            "sample": index,
            "input": source._asdict(),
            "mismatch": vector.tolist(),
            "rms_pct": rms,
            "listed_rms_pct": None if listed is None else listed[index - 1],
            "spread_pct": 100 * spread,
            "running_span": float(running.max() - running.min()),
            "ring_span": span,
            "clipped": modulator.clipped,
            "rules": rules,
            "messages": messages,
            "pass": all(rules.values()),
        })

    average = np.mean(densities, axis=0)
    low, high = loop.SLOPE_ROTATED
    try:
        averaged_slope, slope_message = loop.slope(freqs, average), None
    except MeasurementError as error:
        averaged_slope, slope_message = None, f"slope of the averaged spectrum not measured: {error}"
    if averaged_slope is not None and not low <= averaged_slope <= high:
        slope_message = f"slope of the averaged spectrum {averaged_slope:.2f} dB/decade is outside {low:g} to {high:g}"

    rms_values = [sample["rms_pct"] for sample in samples]
    worst = max(samples, key=lambda sample: sample["rms_pct"])
    widest = max(samples, key=lambda sample: sample["running_span"])
    rules = {
        "every sample passes": all(sample["pass"] for sample in samples),
        f"averaged slope {low:g} to {high:g} dB/decade": slope_message is None,
    }
    return {
        "samples": samples,
        "worst_rms_pct": worst["rms_pct"],
        "worst_rms_sample": worst["sample"],
        "median_rms_pct": statistics.median(rms_values),
        "averaged_slope": averaged_slope,
        "slope_message": slope_message,
        "widest_running_span": widest["running_span"],
        "widest_ring_span": widest["ring_span"],
        "widest_sample": widest["sample"],
        "rules": rules,
        "pass": all(rules.values()),
    }


# report

def show(result, report=None):
    if report is not None:
        print(f"signoff row {ROW}: {report['status']}, {report['text']}")
    print(f"rotated selection: {MODEL_NOTE}")
    print(f"loop: {loop.SAMPLES} samples per Monte Carlo sample, spectra averaged over {SAMPLES}, "
          f"band {loop.BAND[0]:.6g} to {loop.BAND[1]:.6g} fs")
    print("inputs: Monte Carlo sample k runs input k of the loop's ensemble")
    print(f"{'sample':>6}{'rms (%)':>11}{'spread (%)':>12}{'running span (LSB)':>20}{'ring span (LSB)':>17}  result")
    for sample in result["samples"]:
        print(f"{sample['sample']:>6}{sample['rms_pct']:>11.6f}{sample['spread_pct']:>12.6f}"
              f"{sample['running_span']:>20.6e}{sample['ring_span']:>17.6e}  {'PASS' if sample['pass'] else 'FAIL'}")
    for sample in result["samples"]:
        for message in sample["messages"]:
            print(f"sample {sample['sample']}: {message}")
    print(f"worst rms: {result['worst_rms_pct']:.6f} % (sample {result['worst_rms_sample']})")
    print(f"median rms: {result['median_rms_pct']:.6f} %")
    if result["averaged_slope"] is None:
        print("averaged slope: not measured")
    else:
        print(f"averaged slope: {result['averaged_slope']:.2f} dB/decade")
    print(f"largest running-sum span: {result['widest_running_span']:.6e} LSB against a ring span of "
          f"{result['widest_ring_span']:.6e} LSB (sample {result['widest_sample']})")
    if result["slope_message"]:
        print(result["slope_message"])
    for rule, passed in result["rules"].items():
        print(f"{'PASS' if passed else 'FAIL'}  {rule}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell.extracted",
                                     description="mismatch shaping of the extracted dac9_array, "
                                                 "from the Monte Carlo samples of a signoff run")
    parser.add_argument("--signoff", default=str(SIGNOFF), help="signoff folder of dac9")
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("--vectors", metavar="FILE", help="also write the 30 mismatch vectors (LSB) as JSON")
    args = parser.parse_args(argv)

    start = loop.cpu_seconds()
    try:
        inputs = read_signoff(Path(args.signoff))
        result = evaluate(inputs["vectors"], inputs["listed"])
    except MeasurementError as error:
        print(f"siacell.extracted: {error}", file=sys.stderr)
        return 2
    seconds = loop.cpu_seconds() - start

    report = inputs["report"]
    result["rules"][f"signoff row {ROW} passed"] = report["status"] == "pass"
    result["pass"] = all(result["rules"].values())
    print(f"signoff: {args.signoff}")
    show(result, report)
    print(f"cpu time: {seconds:.2f} s")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    figures = {
        "signoff": str(args.signoff),
        "report": report,
        "selection": MODEL_NOTE,
        "currents_ua": inputs["currents"],
        "cpu_seconds": seconds,
        **result,
    }
    (out / "figures.json").write_text(json.dumps(figures, indent=2) + "\n")
    print(f"wrote {out / 'figures.json'}")
    if args.vectors:
        Path(args.vectors).write_text(json.dumps(inputs["vectors"], indent=1) + "\n")
        print(f"wrote {args.vectors}")

    if not result["pass"]:
        print("siacell.extracted: FAIL")
        return 1
    print("siacell.extracted: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
