"""The pointer bench of dac9: the pointer macro alone, each enable into a load like that of a unit
cell and its wire, with the reset, the mixed sequence and the code-4 window of the tran bench.
It gives the VDDD current over the window, the register against the model and the latest enable
after a clock edge."""

import sys
from dataclasses import dataclass
from pathlib import Path

from benches import command, probe, tran
from siacell.pointer import Pointer
from siacell.spice import templates

FILE = "pointer.txt"
LOAD = "9f"
SEGMENTS = [(name, codes) for name, codes in tran.SEGMENTS if name in ("mixed", "supply")]
WINDOW = "supply"
COLUMNS = ["time", "v(clk)", "i(vddd)", "v(vddd)"] + [f"v(en{unit})" for unit in range(tran.UNITS)]


def columns(bits):
    return COLUMNS + [f"v(xdut.{bit.net})" for bit in bits]


class PointerError(ValueError):
    pass


def periods():
    return tran.schedule(SEGMENTS)


def stop():
    # one period more than the schedule, so that an enable up to a period late is still seen
    return tran.stop_time(periods()) + tran.PERIOD


def deck(bits=None):
    schedule = periods()
    return templates.get_template("pointer.sp.j2").render(
        code=schedule[-1].code, load=LOAD, file=FILE, units=tran.UNITS, period=tran.PERIOD,
        slew=tran.SLEW, first_edge=tran.FIRST_EDGE, release=release(),
        code_bits=tran.code_waves(schedule), stop=stop(), max_step=tran.MAX_STEP,
        columns=columns(bits or probe.register_bits()))


def release():
    return tran.FIRST_EDGE + (tran.RESET_EDGES - 1) * tran.PERIOD + tran.PERIOD / 2


def targets(schedule):
    """(edge in ns, the enables that the model wants after it) for every edge that takes a code."""
    after = [period.selected for period in schedule[1:]]
    pointer = Pointer(tran.UNITS)
    for period in schedule:
        pointer.step(period.code)
    after.append(pointer.enables(schedule[-1].code))
    return [(period.edge, wanted) for period, wanted in zip(schedule, after)]


@dataclass
class Enable:
    edge: float         # ns
    unit: int
    delay: float        # ns from the edge to the last crossing towards the wanted level, nan if none
    late: bool          # at the wrong level at the next edge


def enables(wave, schedule):
    """Delay of every enable after every edge. An enable at the wrong level at the next edge
    is followed for one more period; one that never arrives has no delay."""
    found = []
    for edge, wanted in targets(schedule):
        following = edge + tran.PERIOD
        half = wave.at("v(vddd)", following) / 2
        for unit in range(tran.UNITS):
            name = f"v(en{unit})"
            level = 1 if wanted[unit] else -1
            right = (wave.at(name, following) > half) == wanted[unit]
            if right:
                moves = tran.crossings(wave.time, wave.columns[name] - half, edge, following)
                delay = moves[-1][0] - edge if moves else 0.0
            else:
                moves = [time for time, direction in
                         tran.crossings(wave.time, wave.columns[name] - half, following, following + tran.PERIOD)
                         if direction == level]
                delay = moves[0] - edge if moves else float("nan")
            found.append(Enable(edge, unit, delay, not right))
    return found


def register_errors(wave, bits, schedule):
    """Edges after which the register differs from the model at the end of the period."""
    pointer = Pointer(tran.UNITS)
    errors = []
    for period in schedule:
        pointer.step(period.code)
        end = tran.end_of(period)
        half = wave.at("v(vddd)", end) / 2
        held = [wave.at(f"v(xdut.{bit.net})", end) > half for bit in bits]
        if held != [bool(bit.level(pointer.position, tran.UNITS)) for bit in bits]:
            errors.append(period.edge)
    return errors


def post(folder, logic=probe.LOGIC, library=None):
    schedule = periods()
    try:
        bits = probe.register_bits(logic, library)
        wave = tran.Waveform(Path(folder) / FILE, columns(bits))
        if wave.time[-1] < stop() - tran.SAMPLE_BEFORE:
            raise PointerError(f"{FILE} ends at {wave.time[-1]:.1f} ns, before {stop():g} ns")
        wrong = register_errors(wave, bits, schedule)
        found = enables(wave, schedule)
        window = [period for period in schedule if period.segment == WINDOW]
        current = -wave.mean("i(vddd)", window[0].edge, window[-1].edge + tran.PERIOD) * 1e6
    except (tran.WaveformError, PointerError, probe.ProbeError) as error:
        print(f"pointer: {error}", file=sys.stderr)
        return 2

    missed = [enable for enable in found if enable.delay != enable.delay]
    late = {enable.edge for enable in found if enable.late}
    print(f"vddd_current_ua = {current:.6g}")
    print(f"register_errors = {len(wrong)}")
    print(f"late_edges = {len(late)}")
    print(f"enable_misses = {len(missed)}")
    # with the register off the model, an enable a period late cannot be told from a wrong one
    if wrong:
        print(f"pointer: the register differs from the model after the edge at {wrong[0]:g} ns, "
              f"{len(wrong)} edges in all", file=sys.stderr)
        return 1
    if missed:
        first = missed[0]
        print(f"pointer: EN{first.unit} never reached the model's level after the edge at {first.edge:g} ns, "
              f"{len(missed)} enables missed in all", file=sys.stderr)
        return 1
    worst = max(found, key=lambda enable: enable.delay)
    print(f"clk_to_en_ns = {worst.delay:.6g}")
    print(f"latest: EN{worst.unit} after the edge at {worst.edge:g} ns")
    return 0


def main(argv=None):
    return command("pointer", post, lambda out: deck(), argv, (PointerError, probe.ProbeError))


if __name__ == "__main__":
    sys.exit(main())
