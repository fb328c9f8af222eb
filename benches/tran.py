"""The tran bench of dac9: its stimulus, its deck and its post script."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import command
from siacell.pointer import Pointer

UNITS = 8
PERIOD = 10.0           # ns
FIRST_EDGE = 5.0        # ns, first rising edge of CLK
RESET_EDGES = 2         # edges with RST_N low
CODE_DELAY = 0.0        # ns after an edge: C changes at the hold limit of the block
SLEW = 0.1              # ns
SAMPLE_BEFORE = 0.1     # ns before an edge, the end of a period
LOAD_OHMS = 2500.0
MAX_STEP = 0.02         # ns

SEGMENTS = [
    ("unit", [7] * 8),
    ("hold0", [0] * 3),
    ("rise", [8] * 3),
    ("fall", [0] * 3),
    ("paper", [4, 3, 2, 2, 5]),
    # ends at 4, so that every cell switches at the first edge of the supply window too
    ("mixed", [1, 6, 3, 8, 0, 5, 2, 7, 1, 4]),
    ("supply", [4] * 10),
]


class WaveformError(ValueError):
    pass


@dataclass
class Period:
    index: int          # period after reset, 0 for the first code taken
    segment: str
    code: int
    edge: float         # ns, the edge at which the code is taken
    selected: list      # the model's cells for this period


def schedule(segments=SEGMENTS):
    pointer = Pointer(UNITS)
    periods = []
    for segment, codes in segments:
        for code in codes:
            index = len(periods)
            edge = FIRST_EDGE + (RESET_EDGES + index) * PERIOD
            periods.append(Period(index, segment, code, edge, pointer.step(code)))
    return periods


def stop_time(periods):
    return periods[-1].edge + PERIOD


def code_waves(periods, delay=CODE_DELAY):
    """PWL points of C0 to C3 in ns and V (as fractions of the supply); C changes
    delay ns after the edge before the one that takes it."""
    points = [[(0.0, 0.0)] for _ in range(4)]
    previous = 0
    for period in periods:
        change = period.edge - PERIOD + delay
        for bit in range(4):
            old, new = previous >> bit & 1, period.code >> bit & 1
            if old != new:
                points[bit] += [(change, old), (change + SLEW, new)]
        previous = period.code
    return points


TITLE = "dac9 tran: reset, code 7, full-scale steps, the paper's sequence, a mixed sequence, code 4"


def ns(time):
    return f"{time:.3f}n"


def deck(periods=None, delay=CODE_DELAY, title=TITLE, bench="tran", code_time=ns, params=(), outputs=(),
         sources=(), code_net="c", clock_net="clk"):
    """The deck of a schedule. Other benches of the same stimulus name themselves, give the
    time of each change of C as an expression (code_time), add .param and wrdata lines, and may
    drive the code sources into code_net and add sources that give C0 to C3 and the block's CLK
    from them."""
    periods = periods or schedule()
    stop = stop_time(periods)
    reset = FIRST_EDGE + (RESET_EDGES - 1) * PERIOD + PERIOD / 2
    lines = [
        title,
        f"* made by python3 -m benches.{bench} deck; the post script reads the same schedule",
        "",
        *params,
        "VDDA vdda 0 {vdd}",
        "VDDD vddd 0 {vdd}",
        "IREF 0 iref 2.5u",
        f"VCLK clk 0 pulse(0 {{vdd}} {FIRST_EDGE - SLEW / 2}n {SLEW}n {SLEW}n {PERIOD / 2 - SLEW}n {PERIOD}n)",
        f"VRST rst_n 0 pwl(0 0 {reset}n 0 {reset + SLEW}n {{vdd}})",
    ]
    for bit, points in enumerate(code_waves(periods, delay)):
        # the first point is the state at 0, before any change
        times = [ns(points[0][0])] + [code_time(time) for time, _ in points[1:]]
        pwl = " ".join(f"{time} {{{level}*vdd}}" if level else f"{time} 0" for time, (_, level) in zip(times, points))
        lines.append(f"VC{bit} {code_net}{bit} 0 pwl({pwl})")
    lines += [
        *sources,
        "",
        f"XDUT vdda vddd 0 {clock_net} rst_n c0 c1 c2 c3 iref outp outn dac9",
        f"RP outp 0 {LOAD_OHMS:g}",
        "CP outp 0 100f",
        f"RN outn 0 {LOAD_OHMS:g}",
        "CN outn 0 100f",
        "",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.1f}n 0 {MAX_STEP}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tran.txt v(outp) v(outn) i(VDDA) i(VDDD) v(vddd) "
        + " ".join(f"v(xdut.xcell{unit}.gp)" for unit in range(UNITS)),
        *outputs,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def flat_name(name):
    """The column of an inner net on a flat extracted netlist: v(xdut.xcell0.gp) is
    v(xdut.xcell0_gp), the levels below the device under test joined by underscores."""
    if not (name.startswith("v(") and name.endswith(")")):
        return name
    first, *rest = name[2:-1].split(".", 1)
    return f"v({first}.{rest[0].replace('.', '_')})" if rest else name


class Waveform:
    COLUMNS = ["time", "v(outp)", "v(outn)", "i(vdda)", "i(vddd)", "v(vddd)"] + [
        f"v(xdut.xcell{unit}.gp)" for unit in range(UNITS)]

    def __init__(self, path, columns=None):
        """A wrdata table that holds at least columns, the tran bench's by default."""
        columns = columns or self.COLUMNS
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise WaveformError(f"cannot read {path}: {error.strerror}") from None
        lines = text.splitlines()
        if not lines:
            raise WaveformError(f"{path} is empty")
        header = [name.lower() for name in lines[0].split()]
        found = {name: name if name in header else flat_name(name) for name in columns}
        missing = [name for name in columns if found[name] not in header]
        if missing:
            raise WaveformError(f"{path} lacks the columns {', '.join(missing)}")
        try:
            data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
        except ValueError as error:
            raise WaveformError(f"{path}: unparsed line ({error})") from None
        if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(header):
            raise WaveformError(f"{path}: ragged or short table")
        if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, header.index("time")]) <= 0):
            raise WaveformError(f"{path}: non-finite values or time not increasing")
        self.columns = {name: data[:, header.index(found[name])] for name in columns}
        self.time = self.columns["time"] * 1e9

    def at(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveformError(f"{time:.3f} ns lies outside the waveform")
        return float(np.interp(time, self.time, self.columns[name]))

    def mean(self, name, start, stop):
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise WaveformError(f"{start:.3f} to {stop:.3f} ns lies outside the waveform")
        return average(self.time, self.columns[name], start, stop)


def crossings(time, values, start, stop):
    """(time, +1 rising or -1 falling) where values pass zero between start and stop."""
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], values[inside]
    positive = values > 0
    found = []
    for index in np.nonzero(positive[1:] != positive[:-1])[0]:
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        found.append((float(t0 + (t1 - t0) * v0 / (v0 - v1)), 1 if v1 > v0 else -1))
    return found


def average(time, values, start, stop):
    """Mean of a piecewise-linear table between two times."""
    # integrate over the table's own points, because a resampling grid misses supply spikes narrower than its step
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def end_of(period):
    return period.edge + PERIOD - SAMPLE_BEFORE


def settled(wave, segment):
    """Output level at the end of the last period of a segment."""
    return wave.at("v(outp)", end_of(segment[-1]))


def settle_time(wave, segment, level, tolerance):
    """From the edge that takes the step to the last time OUTP lies outside the tolerance."""
    start, stop = segment[0].edge, end_of(segment[-1])
    inside = (wave.time >= start) & (wave.time <= stop)
    times, values = wave.time[inside], wave.columns["v(outp)"][inside]
    outside = np.abs(values - level) > tolerance
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(times) - 1:
        raise WaveformError(f"OUTP has not settled by {stop:.1f} ns")
    # the crossing between the last sample outside and the first inside
    t0, t1 = times[last], times[last + 1]
    v0, v1 = abs(values[last] - level), abs(values[last + 1] - level)
    crossing = t0 + (t1 - t0) * (v0 - tolerance) / (v0 - v1)
    return crossing - start


def selection_errors(wave, periods):
    """Periods whose eight switch states differ from the model's selection."""
    errors = []
    for period in periods:
        supply = wave.at("v(vddd)", end_of(period))
        on = [wave.at(f"v(xdut.xcell{unit}.gp)", end_of(period)) < supply / 2 for unit in range(UNITS)]
        if on != period.selected:
            errors.append(period.index)
    return errors


def levels(wave, periods):
    """Zero-scale output and LSB in V, from the ends of the hold0 and rise segments."""
    by_segment = {}
    for period in periods:
        by_segment.setdefault(period.segment, []).append(period)
    low, high = settled(wave, by_segment["hold0"]), settled(wave, by_segment["rise"])
    lsb = (high - low) / UNITS
    if not lsb > 0:
        raise WaveformError(f"full scale {high:.4f} V is not above zero scale {low:.4f} V")
    return low, lsb


def update_error(wave, periods, low, lsb):
    """Worst distance in LSB of OUTP at the end of a period from the settled level of its code."""
    worst = 0.0
    for period in periods:
        reference = low + period.code * lsb
        worst = max(worst, abs(wave.at("v(outp)", end_of(period)) - reference) / lsb)
    return worst


def measure(wave, periods=None):
    periods = periods or schedule()
    by_segment = {}
    for period in periods:
        by_segment.setdefault(period.segment, []).append(period)

    low, lsb = levels(wave, periods)
    high = low + UNITS * lsb

    figures = {"lsb_mv": lsb * 1e3, "zero_mv": low * 1e3, "full_mv": high * 1e3}

    figures["selection_errors"] = len(selection_errors(wave, periods))

    # unit currents: the code-8 level less the level with unit k off
    units = {}
    for period in by_segment["unit"]:
        off = [unit for unit in range(UNITS) if not period.selected[unit]]
        if len(off) != 1:
            raise WaveformError(f"period {period.index} at code {period.code} has {len(off)} cells off")
        units[off[0]] = (high - wave.at("v(outp)", end_of(period))) / LOAD_OHMS * 1e6
    if sorted(units) != list(range(UNITS)):
        raise WaveformError(f"the code-7 periods turn off units {sorted(units)}, not every unit once")
    figures["unit_current_ua"] = [units[unit] for unit in range(UNITS)]

    figures["update_error_lsb"] = update_error(wave, periods, low, lsb)

    tolerance = lsb / 2
    rise = settle_time(wave, by_segment["rise"], high, tolerance)
    fall = settle_time(wave, by_segment["fall"], low, tolerance)
    figures["settle_rise_ns"], figures["settle_fall_ns"] = rise, fall
    figures["settle_ns"] = max(rise, fall)

    supply = by_segment["supply"]
    start, stop = supply[0].edge, supply[-1].edge + PERIOD
    vdda = -wave.mean("i(vdda)", start, stop) * 1e6
    vddd = -wave.mean("i(vddd)", start, stop) * 1e6
    figures["vdda_current_ua"], figures["vddd_current_ua"] = vdda, vddd
    figures["supply_current_ua"] = vdda + vddd
    return figures


def report(figures):
    lines = []
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            lines.append(f"{name} = {item:.6g}")
    return "\n".join(lines)


def post(folder):
    figures = measure(Waveform(folder / "tran.txt"))
    print(report(figures))
    if figures["selection_errors"]:
        # a pointer that stops or skips still gives the right output count, so only this shows it
        print(f"tran: {figures['selection_errors']} periods select other cells than the pointer model",
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return command("tran", post, lambda out: deck(), argv, (WaveformError,))


if __name__ == "__main__":
    sys.exit(main())
