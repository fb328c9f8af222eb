"""The leakage bench of dac9: the supply current of each part while the code is held and the
clock runs, and again with the clock stopped, so that leakage and switching are told apart."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import command, number, tran
from siacell.spice import ROOT, templates

SCHEMATIC = ROOT / "build" / "dac9" / "dac9.spice"
TOP = "dac9"
# the VDDD of each part of the top level gets a source of its own
PARTS = {"dac9_logic": "pointer", "dac9_clock": "tree", "dac9_cell": "cells"}
SUPPLY = "VDDD"
GROUND = "VSS"
FILE = "leakage.txt"
DEVICES_FILE = "pullups.txt"
CODE = 4
RUNNING_PERIODS = 12
AVERAGED_PERIODS = 10   # the last ones before the clock stops
HOLD = 40.0             # ns from the last running period to the last rise, and on to the stop
HALF_WINDOW = 10.0      # ns; the static current is the mean of the last two of each hold
# the two halves of a static window agree within this, or the supply has not settled
SETTLED_FRACTION = 0.02
SETTLED_UA = 0.005
IREF = "2.5u"
CAPACITANCE = "100f"


class LeakageError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    block: str
    path: str           # instance path from the top of the deck, lower case
    model: str


def read_subcircuits(text):
    """{name: (pins, [(label, words)])} with the label of the last comment before each line."""
    found, current, label = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current, label = words[1].lower(), None
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is None:
            continue
        elif line.startswith("*"):
            label = re.split(r"[,;:]", line[1:], maxsplit=1)[0].strip().replace(" ", "_").lower()
        else:
            found[current][1].append((label, words))
    return found


def instances(subcircuits, top=TOP):
    """The instance lines of the top cell, with each part's VDDD renamed and VSS as ground."""
    if top not in subcircuits:
        raise LeakageError(f"the schematic does not define {top}")
    lines = []
    for _, words in subcircuits[top][1]:
        cell = words[-1].lower()
        nodes = [node.lower() for node in words[1:-1]]
        if SUPPLY.lower() in nodes:
            if cell not in PARTS:
                raise LeakageError(f"{words[0]} ({cell}) is on {SUPPLY} but is no part of the bench")
            nodes = [f"vddd_{PARTS[cell]}" if node == SUPPLY.lower() else node for node in nodes]
        nodes = ["0" if node == GROUND.lower() else node for node in nodes]
        lines.append(" ".join([words[0], *nodes, words[-1]]))
    missing = sorted(set(PARTS) - {line.split()[-1].lower() for line in lines})
    if missing:
        raise LeakageError(f"{top} has no instance of {', '.join(missing)}")
    return lines


def devices(subcircuits, top=TOP):
    """Every pfet of the cells and the clock tree whose source is on VDDD, in order."""
    found = []
    for _, words in subcircuits[top][1]:
        cell = words[-1].lower()
        if cell not in ("dac9_cell", "dac9_clock"):
            continue
        if cell not in subcircuits:
            raise LeakageError(f"the schematic does not define {cell}")
        for label, device in subcircuits[cell][1]:
            # a kit device line: name drain gate source bulk model w= l=
            model = next((word for word in device if word.startswith("sky130_fd_pr__pfet")), None)
            if model and device[3].upper() == SUPPLY:
                block = PARTS[cell] if cell == "dac9_clock" else label or PARTS[cell]
                found.append(Device(block, f"{words[0]}.{device[0]}".lower(), model))
    if not found:
        raise LeakageError("no pfet of the cells or the clock tree has its source on VDDD")
    return found


def ramps(changes, centred):
    """PWL points (ns, level) from changes (ns, level), each ramp centred on or starting at its time."""
    points, level = [], 0
    for time, new in changes:
        if new == level:
            continue
        start = time - tran.SLEW / 2 if centred else time
        points += [(start, level), (start + tran.SLEW, new)]
        level = new
    return points


def timeline():
    """Clock edges and the windows, all in ns."""
    edges = [tran.FIRST_EDGE + index * tran.PERIOD
             for index in range(tran.RESET_EDGES + RUNNING_PERIODS)]
    running_end = edges[-1] + tran.PERIOD
    running = (running_end - AVERAGED_PERIODS * tran.PERIOD, running_end)
    last_rise = running_end + HOLD
    stop = last_rise + HOLD
    return {
        "edges": edges,
        "running": running,
        "low": (last_rise - 2 * HALF_WINDOW - tran.SAMPLE_BEFORE, last_rise - tran.SAMPLE_BEFORE),
        "last_rise": last_rise,
        "high": (stop - 2 * HALF_WINDOW, stop),
        "stop": stop,
    }


def deck(schematic=SCHEMATIC, include=None):
    subcircuits = read_subcircuits(Path(schematic).read_text())
    times = timeline()
    clock = [(edge + offset, level) for edge in times["edges"]
             for offset, level in ((0.0, 1), (tran.PERIOD / 2, 0))]
    clock.append((times["last_rise"], 1))
    release = tran.FIRST_EDGE + (tran.RESET_EDGES - 1) * tran.PERIOD + tran.PERIOD / 2
    # the code changes at the last reset edge, as it would from a register on CLK
    change = tran.FIRST_EDGE + (tran.RESET_EDGES - 1) * tran.PERIOD + tran.CODE_DELAY
    code_bits = [ramps([(change, 1)], False) if CODE >> bit & 1 else [] for bit in range(4)]
    # a last breakpoint half a step before the stop, because ngspice can otherwise reach the
    # stop with a step of 1e-23 s after a long hold, and abort with timestep too small
    ending = [(times["stop"] - tran.MAX_STEP / 2, 1)]
    return templates.get_template("leakage.sp.j2").render(
        code=CODE, file=FILE, devices_file=DEVICES_FILE, schematic=include or schematic,
        supplies=supplies()[1:], iref=IREF,
        clock=ramps(clock, True) + ending, reset=ramps([(release, 1)], False), code_bits=code_bits,
        top=TOP, instances=instances(subcircuits), load=f"{tran.LOAD_OHMS:g}",
        capacitance=CAPACITANCE, stop=times["stop"], max_step=tran.MAX_STEP,
        columns=columns(), devices=devices(subcircuits))


def supplies():
    """(node, source) of every supply, VDDA first."""
    return [("vdda", "VDDA")] + [(f"vddd_{part}", f"V{part.upper()}") for part in PARTS.values()]


def columns():
    return ["time", "v(clk)"] + [f"i({source.lower()})" for _, source in supplies()]


def parse_pullups(text, expected):
    """{path: current in uA} of the devices file, every expected device exactly once."""
    known = {device.path: device for device in expected}
    found, stop = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "time_ns" and stop is None:
            stop = number("time_ns", words[1], LeakageError)
        elif len(words) == 4 and words[0] == "pullup":
            device = known.get(words[2])
            if device is None or device.block != words[1]:
                raise LeakageError(f"unknown device {words[1]} {words[2]}")
            if words[2] in found:
                raise LeakageError(f"{words[2]} printed twice")
            found[words[2]] = number(words[2], words[3], LeakageError)
        else:
            raise LeakageError(f"{DEVICES_FILE}: unparsed line {line.strip()!r}")
    if stop is None:
        raise LeakageError(f"{DEVICES_FILE}: no time_ns line")
    missing = [path for path in known if path not in found]
    if missing:
        raise LeakageError(f"{DEVICES_FILE}: no current for {', '.join(missing[:3])}")
    return stop, found


@dataclass
class Supply:
    name: str
    running: float      # uA, mean over the averaged periods
    low: tuple          # uA, the two halves of the window with the clock held low
    high: tuple         # uA, the same with the clock held high

    @property
    def static(self):
        return (sum(self.low) + sum(self.high)) / 4

    @property
    def switching(self):
        return self.running - self.static

    def unsettled(self):
        return [name for name, (first, second) in (("low", self.low), ("high", self.high))
                if abs(first - second) > SETTLED_FRACTION * abs(first + second) / 2 + SETTLED_UA]


def measure(wave):
    times = timeline()
    found = []
    for name, source in supplies():
        def current(start, stop):
            return -wave.mean(f"i({source.lower()})", start, stop) * 1e6

        halves = {}
        for hold in ("low", "high"):
            start, stop = times[hold]
            halves[hold] = (current(start, start + HALF_WINDOW), current(start + HALF_WINDOW, stop))
        found.append(Supply(name, current(*times["running"]), halves["low"], halves["high"]))
    return found


def post(folder, schematic=SCHEMATIC):
    folder = Path(folder)
    times = timeline()
    try:
        expected = devices(read_subcircuits(Path(schematic).read_text()))
        wave = tran.Waveform(folder / FILE, columns())
        for hold, level in (("low", 0), ("high", 1)):
            middle = sum(times[hold]) / 2
            if (wave.at("v(clk)", middle) > wave.at("v(clk)", times["stop"]) / 2) != bool(level):
                raise LeakageError(f"the clock is not held {hold} at {middle:.1f} ns")
        found = measure(wave)
        stop, pullups = parse_pullups((folder / DEVICES_FILE).read_text(), expected)
        if abs(stop - times["stop"]) > 1e-3:
            raise LeakageError(f"pull-ups taken at {stop:.4f} ns, not at {times['stop']:.4f} ns")
    except (LeakageError, tran.WaveformError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"leakage: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2

    lines = []
    for supply in found:
        lines += [f"{supply.name}_running_ua = {supply.running:.6g}",
                  f"{supply.name}_static_low_ua = {sum(supply.low) / 2:.6g}",
                  f"{supply.name}_static_high_ua = {sum(supply.high) / 2:.6g}",
                  f"{supply.name}_static_ua = {supply.static:.6g}",
                  f"{supply.name}_switching_ua = {supply.switching:.6g}"]
    digital = [supply for supply in found if supply.name != "vdda"]
    running = sum(supply.running for supply in digital)
    static = sum(supply.static for supply in digital)
    lines += [f"vddd_running_ua = {running:.6g}", f"vddd_static_ua = {static:.6g}",
              f"vddd_switching_ua = {running - static:.6g}"]
    blocks = {}
    for device in expected:
        blocks.setdefault(device.block, []).append(device.path)
    for block, paths in blocks.items():
        largest = max(paths, key=pullups.get)
        lines += [f"pullup_{block}_ua = {sum(pullups[path] for path in paths):.6g}",
                  f"pullup_{block}_largest_ua = {pullups[largest]:.6g} {largest}"]
    print("\n".join(lines))

    unsettled = [f"{supply.name} ({', '.join(supply.unsettled())})" for supply in found
                 if supply.unsettled()]
    if unsettled:
        print(f"leakage: the static current has not settled: {'; '.join(unsettled)}",
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return command("leakage", post, lambda out: deck(SCHEMATIC, os.path.relpath(SCHEMATIC, out.resolve().parent)),
                   argv, (LeakageError, OSError))


if __name__ == "__main__":
    sys.exit(main())
