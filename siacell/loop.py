import argparse
import json
import math
import resource
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .pointer import Pointer, unrotated

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "loop"
RTL = ROOT / "rtl" / "dac9_pointer.v"
ENSEMBLE = ROOT / "tests" / "cases" / "shaping" / "ensemble.json"

PAPER = "A Noise-Shaping Algorithm of Multi-bit DAC Nonlinearities in Complex Bandpass Delta-Sigma AD Modulators"

# e0 to e7 of DAC1 in LSB, from section 4 of the paper
DAC1_MISMATCH = (0.0023, -0.0015, -0.003, 0.0028, 0.0025, 0.0029, -0.001, 0.0)

CELLS = 8
SAMPLES = 16384
SETTLE = 16

# input in LSB: CENTRE + A sin(2 pi cycles n / SAMPLES + phase), A = FULL_SCALE 10^(dBFS / 20)
CENTRE = 4.0
FULL_SCALE = 4.0

# first input, chosen after the sweep below
AMPLITUDE = 3.0
CYCLES = 13

# ensemble draws
DRAW_DBFS = (-20.0, -3.0)
DRAW_CYCLES = (4.0, 128.0)
DRAW_PHASE = (0.0, 2 * math.pi)
MINIMUM_INPUTS = 16

# reconstruction of the sweep that chose the first input
SWEEP_AMPLITUDES = (2.0, 2.5, 3.0, 3.5)
SWEEP_CYCLES = (7, 11, 13, 17, 19, 23, 29, 31)

# welch: 15 hann segments of 2048 samples, half overlap
SEGMENTS = 15
SEGMENT = 2 * SAMPLES // (SEGMENTS + 1)
BAND = (4 / SEGMENT, 64 / SEGMENT)
MINIMUM_BINS = 3

SLOPE_ROTATED = (17.0, 23.0)
SLOPE_UNROTATED = 5.0

# the running sum is built from 16,384 float sums of weights near 1, which
# leaves an error of about 2e-12 LSB, so the span check allows 1e-9 LSB
ROUNDOFF = 1e-9

BOUND_RULE = "rotated running sum within the ring span, every input"


class MeasurementError(ValueError):
    pass


class Input(NamedTuple):
    dbfs: float
    cycles: float
    phase: float = 0.0

    @classmethod
    def of_amplitude(cls, amplitude, cycles, phase=0.0):
        return cls(20 * math.log10(amplitude / FULL_SCALE), cycles, phase)

    @property
    def amplitude(self):
        return FULL_SCALE * 10 ** (self.dbfs / 20)

    def __str__(self):
        return f"{self.dbfs:.2f} dBFS, {self.cycles:.3f} cycles, phase {self.phase:.3f}"


FIRST = Input.of_amplitude(AMPLITUDE, CYCLES)


def check_mismatch(values, source="mismatch"):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise MeasurementError(f"{source}: expected a list of {CELLS} numbers, got {type(values).__name__}")
    if len(values) != CELLS:
        raise MeasurementError(f"{source}: expected {CELLS} numbers, got {len(values)}")
    for index, value in enumerate(values):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise MeasurementError(f"{source}: e{index} is {value!r}, not a number")
        if not math.isfinite(value):
            raise MeasurementError(f"{source}: e{index} is {value}, not a finite number")
    return np.array(values, dtype=float)


def read_json(path, what):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the {what} ({error.strerror})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


def load_mismatch(path):
    return check_mismatch(read_json(path, "mismatch vector"), str(path))


def centred(mismatch):
    """The mismatch with its mean removed, and that mean."""
    values = check_mismatch(mismatch)
    mean = float(values.mean())
    return values - mean, mean


# inputs

def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_input(entry, where):
    """An Input from a case file entry, which must lie inside the drawn ranges."""
    if not isinstance(entry, dict):
        raise MeasurementError(f"{where}: expected an object with dbfs, cycles and phase, got {entry!r}")
    extra = set(entry) - {"dbfs", "cycles", "phase", "recorded_slope"}
    if extra:
        raise MeasurementError(f"{where}: unknown keys {sorted(extra)}")
    for key in ("dbfs", "cycles", "phase"):
        if key not in entry:
            raise MeasurementError(f"{where}: no {key}")
        if not finite(entry[key]):
            raise MeasurementError(f"{where}: {key} is {entry[key]!r}, not a finite number")
    if "recorded_slope" in entry and not finite(entry["recorded_slope"]):
        raise MeasurementError(f"{where}: recorded_slope is {entry['recorded_slope']!r}, not a finite number")
    for key, (low, high), unit in (("dbfs", DRAW_DBFS, " dBFS"), ("cycles", DRAW_CYCLES, " cycles"),
                                   ("phase", DRAW_PHASE, " rad")):
        if not low <= entry[key] <= high:
            raise MeasurementError(f"{where}: {key} {entry[key]:g}{unit} lies outside {low:g} to {high:g}{unit}")
    return Input(float(entry["dbfs"]), float(entry["cycles"]), float(entry["phase"]))


def load_inputs(path, minimum=1):
    """The inputs of a case file, the file's own keys, and the slopes it records (None where it records none)."""
    data = read_json(path, "case file")
    if not isinstance(data, dict) or not isinstance(data.get("inputs"), list):
        raise MeasurementError(f"{path}: expected an object with a list of inputs")
    entries = data["inputs"]
    if len(entries) < minimum:
        raise MeasurementError(f"{path}: {len(entries)} inputs, fewer than {minimum}")
    inputs = [check_input(entry, f"{path}, input {index}") for index, entry in enumerate(entries, start=1)]
    recorded = [entry.get("recorded_slope") for entry in entries]
    return inputs, {key: value for key, value in data.items() if key != "inputs"}, recorded


def load_ensemble(path=ENSEMBLE):
    inputs, header, _ = load_inputs(path, MINIMUM_INPUTS)
    for index, source in enumerate(inputs, start=1):
        if source in inputs[:index - 1]:
            raise MeasurementError(f"{path}, input {index}: repeats input {inputs.index(source) + 1}")
    return inputs, header


def draw(seed, count):
    """count inputs, dBFS, cycles and phase uniform over the drawn ranges, from a fixed seed."""
    generator = np.random.default_rng(seed)
    dbfs = generator.uniform(*DRAW_DBFS, count)
    cycles = generator.uniform(*DRAW_CYCLES, count)
    phase = generator.uniform(*DRAW_PHASE, count)
    return [Input(float(d), float(c), float(p)) for d, c, p in zip(dbfs, cycles, phase)]


def write_ensemble(path, seed, count):
    if count < MINIMUM_INPUTS:
        raise MeasurementError(f"an ensemble needs at least {MINIMUM_INPUTS} inputs, not {count}")
    data = {
        "generator": f"python3 -m siacell.loop --draw {path} --seed {seed} --count {count}",
        "seed": seed,
        "dbfs": list(DRAW_DBFS),
        "cycles": list(DRAW_CYCLES),
        "phase": list(DRAW_PHASE),
        "inputs": [value._asdict() for value in draw(seed, count)],
    }
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def sweep():
    return [Input.of_amplitude(amplitude, cycles) for amplitude in SWEEP_AMPLITUDES for cycles in SWEEP_CYCLES]


def stimulus(source=FIRST, samples=SAMPLES):
    n = np.arange(samples)
    return CENTRE + source.amplitude * np.sin(2 * np.pi * source.cycles * n / SAMPLES + source.phase)


# loop

class Modulator:
    """First-order loop stepped one sample at a time, so that a testbench can
    place the selection (model or RTL) between code() and feed()."""

    def __init__(self, mismatch, signal):
        self.mismatch, self.mean = centred(mismatch)
        self.weights = 1.0 + self.mismatch
        self.signal = np.asarray(signal, dtype=float)
        self.state = 0.0
        self.codes = []
        self.outputs = []
        self.clipped = 0
        self.pending = None

    def code(self):
        if self.pending is not None:
            raise RuntimeError("code() called twice without feed()")
        raw = math.floor(self.state + 0.5)
        code = min(max(raw, 0), CELLS)
        if code != raw and len(self.codes) >= SETTLE:
            self.clipped += 1
        self.pending = code
        return code

    def feed(self, enables):
        code, self.pending = self.pending, None
        if code is None:
            raise RuntimeError("feed() called before code()")
        selected = np.array([bool(value) for value in enables])
        if selected.size != CELLS:
            raise MeasurementError(f"sample {len(self.codes)}: selection gave {selected.size} enables, not {CELLS}")
        if selected.sum() != code:
            raise MeasurementError(
                f"sample {len(self.codes)}: code {code} turned on {int(selected.sum())} cells")
        output = float(self.weights[selected].sum())
        self.state += self.signal[len(self.codes)] - output
        self.codes.append(code)
        self.outputs.append(output)

    @property
    def errors(self):
        return np.array(self.outputs) - np.array(self.codes)


def cpu_seconds():
    """Processor time of this process and of the simulators it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def simulate(select, mismatch=DAC1_MISMATCH, samples=SAMPLES, source=FIRST):
    modulator = Modulator(mismatch, stimulus(source, samples))
    for _ in range(samples):
        modulator.feed(select(modulator.code()))
    return modulator


def rtl_loops(inputs, mismatch=DAC1_MISMATCH, rtl=RTL):
    """The loop of every input with each sample's cells chosen by the pointer RTL on
    Icarus, in one cocotb run that resets the pointer before each input.

    The selections of each input are replayed through a fresh modulator, which
    must arrive at the same codes."""
    from . import sim

    mismatch = check_mismatch(mismatch)
    if not Path(rtl).is_file():
        raise MeasurementError(f"{rtl}: no such RTL file")
    result_path = sim.BUILD / "loop_rtl.json"
    result_path.parent.mkdir(parents=True, exist_ok=True)
    result_path.unlink(missing_ok=True)
    sim.run("loop_rtl", [rtl], "dac9_pointer", "siacell.cocotb_loop",
            extra_env={"LOOP_RESULT": str(result_path), "LOOP_MISMATCH": json.dumps(mismatch.tolist()),
                       "LOOP_INPUTS": json.dumps([list(source) for source in inputs]),
                       "PYTHONPATH": str(ROOT)})
    try:
        runs = json.loads(result_path.read_text())["runs"]
        runs = [(run["selections"], run["codes"]) for run in runs]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"no result from the RTL loop ({error})") from None
    if len(runs) != len(inputs):
        raise MeasurementError(f"the RTL loop ran {len(runs)} inputs, not {len(inputs)}")

    modulators = []
    for index, (source, (selections, codes)) in enumerate(zip(inputs, runs), start=1):
        if len(selections) != SAMPLES or len(codes) != SAMPLES:
            raise MeasurementError(f"input {index}: the RTL loop ran {len(selections)} samples, not {SAMPLES}")
        modulator = Modulator(mismatch, stimulus(source))
        for sample, selection in enumerate(selections):
            code = modulator.code()
            if code != codes[sample]:
                raise MeasurementError(
                    f"input {index}, sample {sample}: the RTL run took code {codes[sample]}, the replay {code}")
            modulator.feed([bool(selection >> k & 1) for k in range(CELLS)])
        modulator.selections = selections
        modulators.append(modulator)
    return modulators


# measurement

def ring_span(mismatch):
    """Largest span of the prefix sums around the ring, over every starting cell.

    From any start the prefix sums are E(s + j) - E(s) over all j, so every
    start gives the same span, that of the prefix sums from cell 0."""
    values, _ = centred(mismatch)
    spans = []
    for start in range(CELLS):
        prefix = np.concatenate([[0.0], np.cumsum(np.roll(values, -start))])
        spans.append(prefix.max() - prefix.min())
    return float(max(spans))


def running_sum(errors):
    """Sum of the error before each sample, from 0 before the first."""
    return np.concatenate([[0.0], np.cumsum(errors)])


def within_span(running, span):
    running = np.asarray(running, dtype=float)
    if running.size == 0 or not np.all(np.isfinite(running)):
        raise MeasurementError("running sum is empty or not finite")
    return float(running.max() - running.min()) <= span + ROUNDOFF


def welch(signal, segments=SEGMENTS):
    """One-sided density (LSB^2 per fs) from half-overlapping Hann segments."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or not np.all(np.isfinite(signal)):
        raise MeasurementError("signal for the spectrum is not a finite sequence")
    segment, remainder = divmod(2 * signal.size, segments + 1)
    if remainder or segment % 2 or segment < 16:
        raise MeasurementError(f"{signal.size} samples do not split into {segments} half-overlapping segments")
    window = np.hanning(segment + 1)[:-1]
    step = segment // 2
    power = np.zeros(segment // 2 + 1)
    for index in range(segments):
        piece = signal[index * step:index * step + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = power / segments / np.sum(window**2)
    density[1:-1] *= 2
    return np.arange(segment // 2 + 1) / segment, density


def averaged(spectra):
    """Mean of Welch densities taken on one frequency grid."""
    if not spectra:
        raise MeasurementError("no spectra to average")
    freqs = np.asarray(spectra[0][0], dtype=float)
    for index, (other, density) in enumerate(spectra, start=1):
        if np.shape(other) != freqs.shape or np.any(np.asarray(other) != freqs) or np.shape(density) != freqs.shape:
            raise MeasurementError(f"spectrum {index} lies on another frequency grid")
    return freqs, np.mean([density for _, density in spectra], axis=0)


def band_bins(freqs, band):
    low, high = band
    if not low < high:
        raise MeasurementError(f"band {low:g} to {high:g} fs is empty")
    if low < freqs[0] or high > freqs[-1]:
        raise MeasurementError(
            f"band {low:g} to {high:g} fs lies outside the spectrum, {freqs[0]:g} to {freqs[-1]:g} fs")
    if low <= 0:
        raise MeasurementError(f"band {low:g} to {high:g} fs reaches DC")
    inside = (freqs >= low) & (freqs <= high)
    if inside.sum() < MINIMUM_BINS:
        raise MeasurementError(f"band {low:g} to {high:g} fs holds {inside.sum()} bins, fewer than {MINIMUM_BINS}")
    return inside


def slope(freqs, density, band=BAND):
    """dB per decade of a straight line fitted to dB against log10 frequency."""
    inside = band_bins(freqs, band)
    values = density[inside]
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("spectrum in the band has zero, negative or non-finite values")
    return float(np.polyfit(np.log10(freqs[inside]), 10 * np.log10(values), 1)[0])


def in_band_power(freqs, density, band=BAND):
    inside = band_bins(freqs, band)
    values = density[inside]
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("spectrum in the band has negative or non-finite values")
    return float(values.sum() * (freqs[1] - freqs[0]))


def quieter(rotated, unrotated):
    """True when the rotated in-band error power is below the unrotated one."""
    for name, value in (("rotated", rotated), ("unrotated", unrotated)):
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{name} in-band power {value} is not a power")
    return rotated < unrotated


def ratio_db(rotated, unrotated):
    quieter(rotated, unrotated)
    if rotated == 0 or unrotated == 0:
        return None
    return 10 * math.log10(rotated / unrotated)


def inside_window(slopes, window=SLOPE_ROTATED):
    low, high = window
    return sum(1 for value in slopes if low <= value <= high)


def measure(modulator):
    errors = modulator.errors
    running = running_sum(errors)
    freqs, density = welch(errors)
    power = in_band_power(freqs, density)
    return {
        "running_max": float(running.max()),
        "running_min": float(running.min()),
        "running_span": float(running.max() - running.min()),
        "slope": slope(freqs, density),
        "in_band": power,
        "in_band_db": 10 * math.log10(power) if power > 0 else -math.inf,
        "clipped": modulator.clipped,
        "spectrum": (freqs, density),
        "running": running,
    }


def run_inputs(inputs, mismatch=DAC1_MISMATCH, rtl=False, rotated=Pointer):
    """Rotated and unrotated measurement of every input, and the CPU seconds of each side.

    rotated makes a fresh selection for each input. A clipped code is an input error,
    because the quantizer overload then sets the error, not the selection."""
    start = cpu_seconds()
    if rtl:
        modulators = rtl_loops(inputs, mismatch)
    else:
        modulators = [simulate(rotated().step, mismatch, source=source) for source in inputs]
    seconds = {"rotated": cpu_seconds() - start}
    start = cpu_seconds()
    straight = [simulate(unrotated, mismatch, source=source) for source in inputs]
    seconds["unrotated"] = cpu_seconds() - start

    records = []
    for index, (source, turned, fixed) in enumerate(zip(inputs, modulators, straight), start=1):
        for name, modulator in (("rotated", turned), ("unrotated", fixed)):
            if modulator.clipped:
                raise MeasurementError(f"input {index} ({source}): {modulator.clipped} clipped codes after "
                                       f"sample {SETTLE} in the {name} loop, so the input overloads the quantizer")
        records.append({"input": source, "rotated": measure(turned), "unrotated": measure(fixed),
                        "modulator": turned})
    return records, seconds


def broken_bound(records, span):
    """Numbers (from 1) of the inputs whose rotated running sum leaves the ring span."""
    return [index for index, record in enumerate(records, start=1)
            if not within_span(record["rotated"]["running"], span)]


def widest(records):
    """Number (from 1) of the input with the widest rotated running sum, the first of equals."""
    spans = [record["rotated"]["running_span"] for record in records]
    return spans.index(max(spans)) + 1


def singles(records):
    slopes = [record["rotated"]["slope"] for record in records]
    return {
        "lowest_slope": min(slopes),
        "highest_slope": max(slopes),
        "inside": inside_window(slopes),
        "count": len(slopes),
        "quieter": sum(1 for record in records
                       if quieter(record["rotated"]["in_band"], record["unrotated"]["in_band"])),
    }


def summarise(records, span, average=True):
    """Figures of the single inputs, the inputs that break the bound and, with average,
    the slopes and in-band error of the averaged densities."""
    summary = {"ring_span": span, "broken": broken_bound(records, span), "widest": widest(records),
               **singles(records)}
    summary["widest_span"] = records[summary["widest"] - 1]["rotated"]["running_span"]
    if not average:
        return summary
    for name in ("rotated", "unrotated"):
        freqs, density = averaged([record[name]["spectrum"] for record in records])
        summary[f"{name}_slope"] = slope(freqs, density)
        summary[f"{name}_in_band"] = in_band_power(freqs, density)
        summary[f"{name}_spectrum"] = (freqs, density)
    summary["ratio_db"] = ratio_db(summary["rotated_in_band"], summary["unrotated_in_band"])
    return summary


def judge(summary):
    low, high = SLOPE_ROTATED
    return {
        BOUND_RULE: not summary["broken"],
        f"averaged rotated slope {low:g} to {high:g} dB/decade": low <= summary["rotated_slope"] <= high,
        f"averaged unrotated slope below {SLOPE_UNROTATED:g} dB/decade": summary["unrotated_slope"] < SLOPE_UNROTATED,
        "ensemble rotated in-band error below unrotated": quieter(summary["rotated_in_band"],
                                                                  summary["unrotated_in_band"]),
    }


def judge_cases(records, span):
    return {BOUND_RULE: not broken_bound(records, span)}


# report

def plot(records, summary, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.2))
    for index, record in enumerate(records):
        freqs, density = record["rotated"]["spectrum"]
        axes.semilogx(freqs[1:], 10 * np.log10(density[1:]), color="0.55", lw=0.3, alpha=0.3,
                      label="rotated, single inputs" if index == 0 else None)
    for name, colour in (("rotated", "tab:blue"), ("unrotated", "tab:red")):
        freqs, density = summary[f"{name}_spectrum"]
        axes.semilogx(freqs[1:], 10 * np.log10(density[1:]), color=colour, lw=1.0, zorder=3,
                      label=f"{name}, mean of {len(records)}, {summary[f'{name}_slope']:.1f} dB/decade")
        inside = band_bins(freqs, BAND)
        fit = np.polyfit(np.log10(freqs[inside]), 10 * np.log10(density[inside]), 1)
        axes.semilogx(freqs[inside], np.polyval(fit, np.log10(freqs[inside])), color="black", lw=1.2, ls="--",
                      zorder=4)
    axes.axvspan(*BAND, color="0.9", zorder=0, label="fitted band")
    axes.set_xlabel("frequency (fs)")
    axes.set_ylabel("DAC error density (dB LSB$^2$/fs)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def power_text(value):
    return "n/a" if value is None else f"{value:.2f}"


def show_inputs(records, span, recorded=None):
    recorded = recorded or [None] * len(records)
    listed = any(value is not None for value in recorded)
    print(f"{'input':>5}{'dBFS':>8}{'A (LSB)':>9}{'cycles':>9}{'phase':>7}{'span (LSB)':>12}{'bound':>8}"
          f"{'slope rot':>11}" + (f"{'recorded':>10}" if listed else "") +
          f"{'slope unrot':>13}{'in-band rot':>13}{'in-band unrot':>15}{'rot - unrot':>13}")
    for index, (record, value) in enumerate(zip(records, recorded), start=1):
        source, turned, fixed = record["input"], record["rotated"], record["unrotated"]
        held = within_span(turned["running"], span)
        text = f"{index:>5}{source.dbfs:>8.2f}{source.amplitude:>9.4f}{source.cycles:>9.3f}{source.phase:>7.3f}"
        text += f"{turned['running_span']:>12.6f}{'held' if held else 'broken':>8}{turned['slope']:>11.2f}"
        if listed:
            text += f"{'' if value is None else f'{value:.2f}':>10}"
        text += f"{fixed['slope']:>13.2f}{turned['in_band']:>13.3e}{fixed['in_band']:>15.3e}"
        text += f"{power_text(ratio_db(turned['in_band'], fixed['in_band'])):>13}"
        print(text)
    print("slopes in dB/decade over the band, in-band error in LSB^2, rot - unrot in dB")


def show_singles(summary):
    low, high = SLOPE_ROTATED
    count = summary["count"]
    print(f"single rotated slopes: {summary['lowest_slope']:.2f} to {summary['highest_slope']:.2f} dB/decade, "
          f"{summary['inside']} of {count} inside {low:g} to {high:g} ({100 * summary['inside'] / count:.0f} %), "
          "a figure that gates nothing")
    print(f"single inputs with the rotated in-band error below the unrotated: {summary['quieter']} of {count}, "
          "a figure that gates nothing")


def show_header(rtl, source, mismatch, mean, span):
    print(f"rotated selection: {'pointer RTL, cocotb on Icarus' if rtl else 'pointer model'}")
    print(f"mismatch: {source}")
    print(f"  e (LSB): {', '.join(f'{value:g}' for value in mismatch)}")
    print(f"  sum {mismatch.sum():.6g} LSB, mean {mean:.6g} LSB removed from every cell")
    print(f"input: {CENTRE:g} + A sin(2 pi C n / {SAMPLES} + phase) LSB, A = {FULL_SCALE:g} x 10^(dBFS/20) LSB, "
          f"{SAMPLES} samples")
    print(f"spectrum: Welch, {SEGMENTS} Hann segments of {SEGMENT}, half overlap")
    print(f"band: {BAND[0]:.6g} to {BAND[1]:.6g} fs (bins {round(BAND[0] * SEGMENT)} to {round(BAND[1] * SEGMENT)})")
    print(f"ring span: {span:.6g} LSB")


def show_rules(rules):
    for rule, passed in rules.items():
        print(f"{'PASS' if passed else 'FAIL'}  {rule}")


def input_figures(records, recorded=None):
    recorded = recorded or [None] * len(records)
    rows = []
    for record, value in zip(records, recorded):
        row = {**record["input"]._asdict(), "amplitude": record["input"].amplitude}
        if value is not None:
            row["recorded_slope"] = value
        for name in ("rotated", "unrotated"):
            row[name] = {key: item for key, item in record[name].items() if key not in ("spectrum", "running")}
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell.loop",
                                     description="first-order loop with the rotated and the unrotated dac9")
    parser.add_argument("--mismatch", metavar="FILE", help="JSON list of the 8 cell mismatches in LSB")
    parser.add_argument("--rtl", action="store_true",
                        help="choose the rotated cells with the pointer RTL (cocotb on Icarus), not the model")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--ensemble", metavar="FILE", default=str(ENSEMBLE),
                      help="case file of the ensemble (default tests/cases/shaping/ensemble.json)")
    mode.add_argument("--cases", metavar="FILE", help="run the inputs of a case file one by one")
    mode.add_argument("--sweep", action="store_true", help="run the reconstructed sweep of the first input")
    mode.add_argument("--draw", metavar="FILE", help="draw an ensemble from --seed and write it to FILE")
    parser.add_argument("--seed", type=int, help="seed of --draw")
    parser.add_argument("--count", type=int, default=32, help="inputs of --draw")
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)

    from .spice import SimulationError

    if (args.seed is None) == bool(args.draw):
        parser.error("--draw and --seed go together")
    if args.draw:
        try:
            write_ensemble(args.draw, args.seed, args.count)
        except MeasurementError as error:
            print(f"siacell.loop: {error}", file=sys.stderr)
            return 2
        print(f"wrote {args.draw}, {args.count} inputs from seed {args.seed}")
        return 0

    recorded, header = None, {}
    try:
        if args.mismatch:
            mismatch, source = load_mismatch(args.mismatch), args.mismatch
        else:
            mismatch, source = check_mismatch(DAC1_MISMATCH), f'DAC1, section 4 of "{PAPER}"'
        if args.cases:
            inputs, header, recorded = load_inputs(args.cases)
            name, described = Path(args.cases).stem, f"{len(inputs)} cases from {args.cases}"
        elif args.sweep:
            inputs, name = sweep(), "sweep"
            described = (f"{len(inputs)} inputs of the reconstructed sweep, amplitudes "
                         f"{', '.join(f'{value:g}' for value in SWEEP_AMPLITUDES)} LSB, cycles "
                         f"{', '.join(str(value) for value in SWEEP_CYCLES)}, phase 0")
        else:
            inputs, header = load_ensemble(args.ensemble)
            name, described = "figures", f"ensemble of {len(inputs)} from {shown(args.ensemble)}"
        _, mean = centred(mismatch)
        span = ring_span(mismatch)
        records, seconds = run_inputs(inputs, mismatch, rtl=args.rtl)
        ensemble = not (args.cases or args.sweep)
        summary = summarise(records, span, average=ensemble)
        rules = judge(summary) if ensemble else judge_cases(records, span)
    except (MeasurementError, SimulationError) as error:
        print(f"siacell.loop: {error}", file=sys.stderr)
        return 2

    show_header(args.rtl, source, mismatch, mean, span)
    print(f"inputs: {described}")
    if "generator" in header:
        print(f"  written by {header['generator']}")
    show_inputs(records, span, recorded)
    for index in summary["broken"]:
        turned = records[index - 1]["rotated"]
        print(f"input {index}: running-sum span {turned['running_span']:.6g} LSB exceeds the ring span {span:.6g} LSB")
    print(f"widest rotated running-sum span: {summary['widest_span']:.6g} LSB (input {summary['widest']}), "
          f"ring span {span:.6g} LSB")
    if ensemble:
        print(f"ensemble of {len(records)} inputs, mean of the Welch densities:")
        print(f"{'':28}{'rotated':>12}{'unrotated':>12}")
        print(f"{'averaged slope (dB/decade)':28}{summary['rotated_slope']:>12.2f}{summary['unrotated_slope']:>12.2f}")
        print(f"{'in-band error (LSB^2)':28}{summary['rotated_in_band']:>12.4g}{summary['unrotated_in_band']:>12.4g}")
        print(f"rotated against unrotated in-band error: {power_text(summary['ratio_db'])} dB")
    show_singles(summary)
    print(f"cpu time (s): rotated {seconds['rotated']:.2f}, unrotated {seconds['unrotated']:.2f}")
    show_rules(rules)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    figures = {
        "selection": "rtl" if args.rtl else "model",
        "mismatch": {"source": source, "values": mismatch.tolist(), "mean_removed": mean, "ring_span": span},
        "inputs_from": args.cases or ("sweep" if args.sweep else shown(args.ensemble)),
        **{key: value for key, value in header.items() if key in ("generator", "seed")},
        "spectrum": {"window": "hann", "segments": SEGMENTS, "segment": SEGMENT, "band": list(BAND)},
        "inputs": input_figures(records, recorded),
        "summary": {key: value for key, value in summary.items() if not key.endswith("_spectrum")},
        "cpu_seconds": seconds,
        "rules": rules,
        "pass": all(rules.values()),
    }
    written = [out / f"{name}.json"]
    written[0].write_text(json.dumps(figures, indent=2) + "\n")
    if ensemble:
        written.append(out / "spectra.png")
        plot(records, summary, written[-1])
    print(f"wrote {' and '.join(str(path) for path in written)}")

    if not all(rules.values()):
        print("siacell.loop: FAIL", file=sys.stderr)
        return 1
    print("siacell.loop: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
