import argparse
import json
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

from .pointer import Pointer, unrotated

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "loop"

PAPER = "A Noise-Shaping Algorithm of Multi-bit DAC Nonlinearities in Complex Bandpass Delta-Sigma AD Modulators"

# e0 to e7 of DAC1 in LSB, from section 4 of the paper
DAC1_MISMATCH = (0.0023, -0.0015, -0.003, 0.0028, 0.0025, 0.0029, -0.001, 0.0)

CELLS = 8
SAMPLES = 16384
SETTLE = 16

# input in LSB: CENTRE + AMPLITUDE sin(2 pi CYCLES n / SAMPLES)
CENTRE = 4.0
AMPLITUDE = 3.0
CYCLES = 13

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


class MeasurementError(ValueError):
    pass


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


def load_mismatch(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the mismatch vector ({error.strerror})") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    return check_mismatch(values, str(path))


def centred(mismatch):
    """The mismatch with its mean removed, and that mean."""
    values = check_mismatch(mismatch)
    mean = float(values.mean())
    return values - mean, mean


def stimulus(samples=SAMPLES):
    n = np.arange(samples)
    return CENTRE + AMPLITUDE * np.sin(2 * np.pi * CYCLES * n / SAMPLES)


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


def simulate(select, mismatch=DAC1_MISMATCH, samples=SAMPLES):
    modulator = Modulator(mismatch, stimulus(samples))
    for _ in range(samples):
        modulator.feed(select(modulator.code()))
    return modulator


def rtl_loop(mismatch=DAC1_MISMATCH, rtl=ROOT / "rtl" / "dac9_pointer.v"):
    """The loop with each sample's cells chosen by the pointer RTL on Icarus, through cocotb.

    The run's selections are replayed through a fresh modulator, which must
    arrive at the same codes."""
    from . import sim

    mismatch = check_mismatch(mismatch)
    result_path = sim.BUILD / "loop_rtl.json"
    result_path.parent.mkdir(parents=True, exist_ok=True)
    result_path.unlink(missing_ok=True)
    sim.run("loop_rtl", [rtl], "dac9_pointer", "siacell.cocotb_loop",
            extra_env={"LOOP_RESULT": str(result_path), "LOOP_MISMATCH": json.dumps(mismatch.tolist()),
                       "PYTHONPATH": str(ROOT)})
    try:
        result = json.loads(result_path.read_text())
        selections, codes = result["selections"], result["codes"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasurementError(f"no result from the RTL loop ({error})") from None
    modulator = Modulator(mismatch, stimulus())
    for index, selection in enumerate(selections):
        code = modulator.code()
        if code != codes[index]:
            raise MeasurementError(f"sample {index}: the RTL run took code {codes[index]}, the replay {code}")
        modulator.feed([bool(selection >> k & 1) for k in range(CELLS)])
    if len(selections) != SAMPLES:
        raise MeasurementError(f"the RTL loop ran {len(selections)} samples, not {SAMPLES}")
    modulator.selections = selections
    return modulator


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


def judge(rotated, unrotated, span):
    low, high = SLOPE_ROTATED
    return {
        "rotated running sum within the ring span": within_span(rotated["running"], span),
        f"rotated slope {low:g} to {high:g} dB/decade": low <= rotated["slope"] <= high,
        f"unrotated slope below {SLOPE_UNROTATED:g} dB/decade": unrotated["slope"] < SLOPE_UNROTATED,
        "rotated in-band error below unrotated": quieter(rotated["in_band"], unrotated["in_band"]),
        f"no clipped code after {SETTLE} samples": rotated["clipped"] == 0 and unrotated["clipped"] == 0,
    }


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.2))
    for name, colour in (("rotated", "tab:blue"), ("unrotated", "tab:red")):
        freqs, density = results[name]["spectrum"]
        axes.semilogx(freqs[1:], 10 * np.log10(density[1:]), color=colour, lw=0.8,
                      label=f"{name}, {results[name]['slope']:.1f} dB/decade")
        inside = band_bins(freqs, BAND)
        fit = np.polyfit(np.log10(freqs[inside]), 10 * np.log10(density[inside]), 1)
        axes.semilogx(freqs[inside], np.polyval(fit, np.log10(freqs[inside])), color="black", lw=1.2, ls="--")
    axes.axvspan(*BAND, color="0.9", zorder=0, label="fitted band")
    axes.set_xlabel("frequency (fs)")
    axes.set_ylabel("DAC error density (dB LSB$^2$/fs)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell.loop",
                                     description="first-order loop with the rotated and the unrotated dac9")
    parser.add_argument("--mismatch", metavar="FILE", help="JSON list of the 8 cell mismatches in LSB")
    parser.add_argument("--rtl", action="store_true",
                        help="choose the rotated cells with the pointer RTL (cocotb on Icarus), not the model")
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)

    try:
        if args.mismatch:
            mismatch, source = load_mismatch(args.mismatch), args.mismatch
        else:
            mismatch, source = check_mismatch(DAC1_MISMATCH), f'DAC1, section 4 of "{PAPER}"'
        values, mean = centred(mismatch)
        span = ring_span(mismatch)

        results, seconds = {}, {}
        for name, select in (("rotated", Pointer().step), ("unrotated", unrotated)):
            start = cpu_seconds()
            if name == "rotated" and args.rtl:
                modulator = rtl_loop(mismatch)
            else:
                modulator = simulate(select, mismatch)
            seconds[name] = cpu_seconds() - start
            results[name] = measure(modulator)
        rules = judge(results["rotated"], results["unrotated"], span)
    except MeasurementError as error:
        print(f"siacell.loop: {error}", file=sys.stderr)
        return 2

    print(f"rotated selection: {'pointer RTL, cocotb on Icarus' if args.rtl else 'pointer model'}")
    print(f"mismatch: {source}")
    print(f"  e (LSB): {', '.join(f'{value:g}' for value in mismatch)}")
    print(f"  sum {mismatch.sum():.6g} LSB, mean {mean:.6g} LSB removed from every cell")
    print(f"input: {CENTRE:g} + {AMPLITUDE:g} sin(2 pi {CYCLES} n / {SAMPLES}) LSB, {SAMPLES} samples")
    print(f"spectrum: Welch, {SEGMENTS} Hann segments of {SEGMENT}, half overlap")
    print(f"band: {BAND[0]:.6g} to {BAND[1]:.6g} fs (bins {round(BAND[0] * SEGMENT)} to {round(BAND[1] * SEGMENT)})")
    print(f"ring span: {span:.6g} LSB")
    rows = (
        ("running sum max (LSB)", "running_max", ".6g"),
        ("running sum min (LSB)", "running_min", ".6g"),
        ("running sum span (LSB)", "running_span", ".6g"),
        ("slope (dB/decade)", "slope", ".2f"),
        ("in-band error (LSB^2)", "in_band", ".4g"),
        ("in-band error (dB LSB^2)", "in_band_db", ".2f"),
        ("clipped codes", "clipped", "d"),
    )
    print(f"{'':26}{'rotated':>14}{'unrotated':>14}")
    for label, key, form in rows:
        print(f"{label:26}{results['rotated'][key]:>14{form}}{results['unrotated'][key]:>14{form}}")
    print(f"{'cpu time (s)':26}{seconds['rotated']:>14.3f}{seconds['unrotated']:>14.3f}")
    for rule, passed in rules.items():
        print(f"{'PASS' if passed else 'FAIL'}  {rule}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot(results, out / "spectra.png")
    figures = {
        "mismatch": {"source": source, "values": mismatch.tolist(), "mean_removed": mean,
                     "ring_span": span},
        "input": {"centre": CENTRE, "amplitude": AMPLITUDE, "cycles": CYCLES, "samples": SAMPLES},
        "spectrum": {"window": "hann", "segments": SEGMENTS, "segment": SEGMENT, "band": list(BAND)},
        "cpu_seconds": seconds,
        "rules": rules,
        "pass": all(rules.values()),
    }
    for name, result in results.items():
        figures[name] = {key: value for key, value in result.items() if key not in ("spectrum", "running")}
    (out / "figures.json").write_text(json.dumps(figures, indent=2) + "\n")
    print(f"wrote {out / 'spectra.png'} and {out / 'figures.json'}")

    if not all(rules.values()):
        print("siacell.loop: FAIL", file=sys.stderr)
        return 1
    print("siacell.loop: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
