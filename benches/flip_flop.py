"""The flip-flop bench of dac9: one register cell of the pointer alone, at the clock of the block
and at a tenth of it, with the threshold and drive of the devices that the cell is built from."""

import sys
from pathlib import Path

from benches import command, number, tran
from siacell.spice import CELL_LIBRARY, templates

CELL = f"{CELL_LIBRARY}__dfrtp_4"
FILE = "flip_flop.txt"
DEVICES_FILE = "devices.txt"
DEVICES = ("nfet_01v8", "pfet_01v8_hvt")
SLOW_PERIOD = 100.0     # ns
STOP = 600.0            # ns
# storage node of the master latch in the kit's netlist of dfrtp_4, pulled up through hvt pfets
MASTER_NODE = "a_543_47#"
COLUMNS = ["time", "v(clk)", "v(d)", "v(q)", "v(clks)", "v(ds)", "v(qs)", "v(vddd)",
           f"v(xfast.{MASTER_NODE})"]


class ParseError(ValueError):
    pass


def deck():
    return templates.get_template("flip_flop.sp.j2").render(
        cell=CELL, period=tran.PERIOD, slow_period=SLOW_PERIOD, slew=tran.SLEW,
        first_edge=tran.FIRST_EDGE, release=release(), stop=STOP, max_step=tran.MAX_STEP,
        file=FILE, devices_file=DEVICES_FILE, columns=COLUMNS)


def release():
    return tran.FIRST_EDGE + (tran.RESET_EDGES - 1) * tran.PERIOD + tran.PERIOD / 2


def parse_devices(text):
    """{device: (threshold in V, on current in uA)} from the devices file."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] not in DEVICES or words[0] in found:
            raise ParseError(f"{DEVICES_FILE}: unparsed line {line.strip()!r}")
        found[words[0]] = tuple(number(DEVICES_FILE, word, ParseError) for word in words[1:])
    if sorted(found) != sorted(DEVICES):
        raise ParseError(f"{DEVICES_FILE}: devices {sorted(found)}, expected {list(DEVICES)}")
    return found


def register_errors(wave, data, output, length, first, stop):
    """Edges after which Q differs from the D of just before the edge, and the edges checked."""
    errors, edges = 0, 0
    edge = first
    while edge + length - tran.SAMPLE_BEFORE <= stop:
        half = wave.at("v(vddd)", edge) / 2
        want = wave.at(data, edge - tran.SAMPLE_BEFORE) > half
        got = wave.at(output, edge + length - tran.SAMPLE_BEFORE) > half
        errors += want != got
        edges += 1
        edge += length
    return errors, edges


def post(folder):
    folder = Path(folder)
    try:
        wave = tran.Waveform(folder / FILE, COLUMNS)
        devices = parse_devices((folder / DEVICES_FILE).read_text())
    except (tran.WaveformError, ParseError) as error:
        print(f"flip_flop: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"flip_flop: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    if wave.time[-1] < STOP - tran.SAMPLE_BEFORE:
        print(f"flip_flop: {FILE} ends at {wave.time[-1]:.1f} ns, before {STOP:g} ns", file=sys.stderr)
        return 2

    # the bench counts the misses; whether the cell may miss is not its verdict
    first = tran.FIRST_EDGE + tran.RESET_EDGES * tran.PERIOD
    fast = register_errors(wave, "v(d)", "v(q)", tran.PERIOD, first, STOP)
    slow = register_errors(wave, "v(ds)", "v(qs)", SLOW_PERIOD, SLOW_PERIOD / 2, STOP)
    master = wave.columns[f"v(xfast.{MASTER_NODE})"][wave.time >= first]
    print(f"fast_errors = {fast[0]} of {fast[1]} edges")
    print(f"slow_errors = {slow[0]} of {slow[1]} edges")
    print(f"master_low_v = {master.min():.6g}")
    print(f"master_high_v = {master.max():.6g}")
    for name, (threshold, current) in sorted(devices.items()):
        print(f"{name}_vth_v = {threshold:.6g}")
        print(f"{name}_on_ua = {current:.6g}")
    return 0


def main(argv=None):
    return command("flip_flop", post, lambda out: deck(), argv)


if __name__ == "__main__":
    sys.exit(main())
