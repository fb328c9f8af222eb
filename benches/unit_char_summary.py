"""Tables of the unit sizing study, from the values.csv that each signoff sim run leaves."""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from benches.unit_char import CELLS, PLAN, SIZES, array_failure, pelgrom_sigma, read_a_vt, size_label

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "unit_sizing.toml"
LIMITS = ROOT / "signoff" / "dac9.limits.toml"
WHERE = re.compile(r"([A-Za-z0-9_]+)(?: sample (\d+))?")
BIN_WIDTHS = ("4p9", "5", "5p1", "6", "6p9", "7p1", "10", "12")


class SummaryError(ValueError):
    pass


def read_values(text, source="values.csv"):
    """{row: {(corner, sample): value}}, sample None for a nominal run."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise SummaryError(f"{source}: no row, where and value columns")
    values = {}
    for line, record in enumerate(reader, start=2):
        match = WHERE.fullmatch(record["where"] or "")
        if not match:
            raise SummaryError(f"{source} line {line}: where {record['where']!r} is not a corner")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise SummaryError(f"{source} line {line}: {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{source} line {line}: {value} is not a figure")
        key = (match.group(1), int(match.group(2)) if match.group(2) else None)
        cells = values.setdefault(record["row"], {})
        if key in cells:
            raise SummaryError(f"{source} line {line}: {record['row']} at {record['where']} twice")
        cells[key] = value
    return values


def load(path):
    try:
        return read_values(Path(path).read_text(), str(path))
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error.strerror}") from None


def nominal(values, row, corner):
    try:
        return values[row][(corner, None)]
    except KeyError:
        raise SummaryError(f"no {row} at {corner}") from None


def sampled(values, row, corner):
    found = sorted((sample, value) for (where, sample), value in values.get(row, {}).items()
                   if where == corner and sample is not None)
    if len(found) < 2:
        raise SummaryError(f"{row} at {corner}: {len(found)} samples, two or more needed")
    return [value for _, value in found]


def pooled(sigmas):
    """One sigma from several samples of equal size, each about its own mean."""
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas) / len(sigmas))


def least(items):
    """The item of least value, with its key."""
    if not items:
        raise SummaryError("nothing to compare")
    return min(items.items(), key=lambda item: item[1])


def greatest(items):
    if not items:
        raise SummaryError("nothing to compare")
    return max(items.items(), key=lambda item: item[1])


def table(headers, rows):
    cells = [list(headers)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def corners(config=CONFIG):
    """The corners of the study, those of the row sigma, in its order, from the
    configuration and the files it includes."""
    settings = tomllib.loads(Path(config).read_text())
    found = {corner["name"]: corner for corner in settings.get("corner", [])}
    included = settings.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        found.update({corner["name"]: corner for corner in tomllib.loads((ROOT / path).read_text())["corner"]})
    rows = [spec for spec in settings["spec"] if spec["name"] == "sigma"]
    if len(rows) != 1 or "corners" not in rows[0]:
        raise SummaryError(f"{config} has no row sigma with its corners")
    unknown = [name for name in rows[0]["corners"] if name not in found]
    if unknown:
        raise SummaryError(f"{config}: the row sigma names unknown corners {unknown}")
    return [(name, found[name]["process"], found[name]["vdd"], found[name]["temp"])
            for name in rows[0]["corners"]]


def limits(path=LIMITS):
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text())["spec"]}
    return specs["unit_current"], specs["unit_mismatch"]


def mismatch(values, tag, corner, a_vt, spread):
    width, length, segments = SIZES[tag]
    sigmas = sampled(values, "sigma", corner)
    sigma = pooled(sigmas)
    gm_id = nominal(values, "gm_id", corner)
    expected = pelgrom_sigma(gm_id, width, length, segments, a_vt) * 100
    failure = array_failure(sigma, spread["max"], arrays=spread["samples"])
    return sigmas, sigma, gm_id, expected, failure


def summary(folder, a_vt, config=CONFIG, limits_file=LIMITS):
    folder = Path(folder)
    current, spread = limits(limits_file)
    every = corners(config)
    runs = {tag: load(folder / tag / "spec" / "values.csv") for tag in SIZES}
    bins = load(folder / "bins" / "spec" / "values.csv")
    parts = []

    # plan size at every corner
    plan = runs[PLAN]
    rows = []
    for name, process, vdd, temp in every:
        sigmas, sigma, gm_id, expected, failure = mismatch(plan, PLAN, name, a_vt, spread)
        rows.append((name, process, f"{vdd:.2f}", f"{temp:g}",
                     f"{nominal(plan, 'unit_current', name):.3f}", f"{nominal(plan, 'vsg', name):.3f}",
                     f"{nominal(plan, 'm1_margin', name):.0f}", f"{nominal(plan, 'switch_margin', name):.0f}",
                     f"{gm_id:.2f}", f"{sigma:.3f}", f"{expected:.3f}", f"{sigma / expected:.2f}",
                     f"{failure:.1e}"))
    parts.append(table(("corner", "process", "vdd (V)", "temp (C)", "unit (uA)", "vsg (V)",
                        "m1 margin (mV)", "switch margin (mV)", "gm/id (1/V)", "sigma (%)",
                        "pelgrom (%)", "sigma / pelgrom", "p(fail)"), rows))

    # operating point of every size
    rows = []
    for tag in SIZES:
        for name, *_ in every:
            unit = nominal(runs[tag], "unit_current", name)
            window = min(unit - current["min"], current["max"] - unit)
            rows.append((size_label(tag), name, f"{unit:.3f}", f"{window:.2f}",
                         f"{nominal(runs[tag], 'vsg', name):.3f}",
                         f"{nominal(runs[tag], 'm1_margin', name):.0f}",
                         f"{nominal(runs[tag], 'switch_margin', name):.0f}"))
    parts.append(table(("size", "corner", "unit (uA)", "window margin (uA)", "vsg (V)",
                        "m1 margin (mV)", "switch margin (mV)"), rows))

    # mismatch of every size
    rows = []
    for tag in SIZES:
        width, length, segments = SIZES[tag]
        sigmas, sigma, gm_id, expected, failure = mismatch(runs[tag], tag, "tt", a_vt, spread)
        highest = greatest({name: mismatch(runs[tag], tag, name, a_vt, spread)[1] for name, *_ in every})
        worst_failure = array_failure(highest[1], spread["max"], arrays=spread["samples"])
        low_margin = least({name: nominal(runs[tag], "m1_margin", name) for name, *_ in every})
        rows.append((size_label(tag), f"{width * length * segments:g}", f"{gm_id:.2f}",
                     " ".join(f"{value:.3f}" for value in sigmas), f"{sigma:.3f}", f"{expected:.3f}",
                     f"{sigma / expected:.2f}", f"{failure:.1e}",
                     f"{highest[1]:.3f} ({highest[0]})", f"{worst_failure:.1e}",
                     f"{low_margin[1]:.0f} ({low_margin[0]})"))
    parts.append(table(("size", "gate area (um2)", "gm/id (1/V)", "sigma by sample (%)", "sigma (%)",
                        "pelgrom (%)", "sigma / pelgrom", "p(fail)", "highest sigma (%)", "p(fail) there",
                        "least m1 margin (mV)"), rows))

    # threshold draws of the plan size
    width, length, segments = SIZES[PLAN]
    drawn = a_vt / math.sqrt(width * length * segments) * 1e3
    rows = []
    for name, *_ in every:
        shift = pooled(sampled(plan, "delvto_sigma", name))
        slopes = sampled(plan, "current_per_delvto", name)
        slope = sum(slopes) / len(slopes)
        gm_id = nominal(plan, "gm_id", name)
        rows.append((name, f"{shift:.3f}", f"{drawn:.3f}", f"{shift / drawn:.3f}",
                     f"{slope:.2f}", f"{gm_id:.2f}", f"{slope / gm_id:.2f}"))
    parts.append(table(("corner", "delvto sigma (mV)", "expected (mV)", "measured / expected",
                        "current per delvto (1/V)", "gm/id (1/V)", "slope / gm/id"), rows))

    # finger widths at the array's bias
    rows = [(width.replace("p", "."), f"{nominal(bins, f'ua_per_um_w{width}', 'tt'):.5f}")
            for width in BIN_WIDTHS]
    parts.append(table(("W (um)", "current per um (uA/um)"), rows))
    rows = [("6/5 against 5/5", f"{nominal(bins, 'ratio_6_5', 'tt'):.4f}",
             f"{nominal(bins, 'rms_6_5_pct', 'tt'):.3f}"),
            ("12/5 against 10/5", f"{nominal(bins, 'ratio_12_10', 'tt'):.4f}",
             f"{nominal(bins, 'rms_12_10_pct', 'tt'):.3f}")]
    parts.append(table(("devices", "current ratio", "rms of one such unit in eight (%)"), rows))

    samples = len(sampled(plan, "sigma", "tt"))
    parts.append(f"{samples} samples of {CELLS} cells each, a_vt {a_vt * 1e3:.2f} mV um, "
                 f"p(fail) for {spread['samples']} arrays against {spread['max']:g} % rms")
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m benches.unit_char_summary FOLDER", file=sys.stderr)
        return 2
    try:
        text = summary(argv[0], read_a_vt())
    except (OSError, SummaryError, ValueError, KeyError) as error:
        print(f"unit_char_summary: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    (Path(argv[0]) / "summary.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
