"""The margins bench of dac9: saturation margin of every device in the current path at full scale."""

import sys
from dataclasses import dataclass
from pathlib import Path

from benches import command, number, tran
from siacell import dac9
from siacell.spice import templates

GROUPS = ("unit", "switch", "mirror", "nfet_diode", "pfet_diode")
FILE = "margins.txt"
IREF = "2.5u"
CAPACITANCE = "100f"
HELD_PERIODS = 3
TIME_TOLERANCE_NS = 1e-3
SINGLE_LINES = ("time_ns", "supply", "outp")


class ParseError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    group: str
    name: str           # instance path below XDUT
    model: str
    drain: str
    source: str


def devices():
    units, segments = dac9.ARRAY["units"], dac9.ARRAY["segments"]
    pfet, nfet = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt"
    array = f"sky130_fd_pr__{dac9.ARRAY['device']}"
    found = [Device("unit", f"xarray.xm{unit}_{segment}", array, f"xdut.d{unit}", "vdda")
             for unit in range(units) for segment in range(segments)]
    found += [Device("switch", f"xcell{unit}.xsp", pfet, "outp", f"xdut.d{unit}")
              for unit in range(units)]
    found.append(Device("mirror", "xbias.xn1", nfet, "xdut.vbp", "0"))
    found.append(Device("nfet_diode", "xbias.xn0", nfet, "iref", "0"))
    found += [Device("pfet_diode", f"xbias.xp{finger}", pfet, "xdut.vbp", "vdda")
              for finger in range(dac9.BIAS["diode_fingers"])]
    return found


def stop():
    """The end of the last period with the code held, where the margins are taken."""
    last_edge = tran.FIRST_EDGE + (tran.RESET_EDGES + HELD_PERIODS - 1) * tran.PERIOD
    return last_edge + tran.PERIOD - tran.SAMPLE_BEFORE


def deck():
    # the code changes at the last reset edge, as it would from a register on CLK
    first_code_edge = tran.FIRST_EDGE + tran.RESET_EDGES * tran.PERIOD
    return templates.get_template("margins.sp.j2").render(
        iref=IREF, load=f"{tran.LOAD_OHMS:g}", capacitance=CAPACITANCE,
        first_edge=tran.FIRST_EDGE, slew=tran.SLEW, period=tran.PERIOD,
        release=tran.FIRST_EDGE + (tran.RESET_EDGES - 1) * tran.PERIOD + tran.PERIOD / 2,
        code_change=first_code_edge - tran.PERIOD + tran.CODE_DELAY,
        stop=stop(), max_step=tran.MAX_STEP, devices=devices(), units=dac9.ARRAY["units"])


@dataclass
class Margins:
    time_ns: float
    devices: dict       # name: (group, margin, vds, vdsat), all mV
    drains: list        # V, unit 0 first
    supply: float       # V
    outp: float         # V
    gates: list         # V, switch to OUTP of unit 0 first

    def off(self):
        """Units whose switch to OUTP is not on."""
        return [unit for unit, gate in enumerate(self.gates) if gate >= self.supply / 2]


def parse(text, known=None, units=None):
    known = devices() if known is None else known
    units = dac9.ARRAY["units"] if units is None else units
    groups = {device.name: device.group for device in known}
    found, per_unit, single = {}, {"drain": {}, "gate": {}}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in SINGLE_LINES and len(words) == 2 and words[0] not in single:
            single[words[0]] = number(words[0], words[1], ParseError)
        elif words[0] == "margin" and len(words) == 6:
            group, name = words[1], words[2]
            if groups.get(name) != group:
                raise ParseError(f"unknown device {group} {name}")
            if name in found:
                raise ParseError(f"{name} printed twice")
            found[name] = (group, *(number(name, word, ParseError) for word in words[3:]))
        elif words[0] in per_unit and len(words) == 3 and words[1].isdigit():
            values, unit = per_unit[words[0]], int(words[1])
            if unit >= units or unit in values:
                raise ParseError(f"{words[0]} of unit {unit} unknown or printed twice")
            values[unit] = number(f"{words[0]} {unit}", words[2], ParseError)
        else:
            raise ParseError(f"unparsed line: {line.strip()!r}")

    for name in SINGLE_LINES:
        if name not in single:
            raise ParseError(f"no {name} line")
    missing = [name for name in groups if name not in found]
    if missing:
        raise ParseError(f"no margin for {', '.join(missing)}")
    for kind, values in per_unit.items():
        if sorted(values) != list(range(units)):
            raise ParseError(f"{kind} of units {sorted(set(range(units)) - set(values))} missing")
    for name, (_, margin, vds, vdsat) in found.items():
        if abs(vds - vdsat - margin) > 1e-3 * max(1.0, abs(vds)):
            raise ParseError(f"{name}: margin {margin} is not {vds} - {vdsat}")
    return Margins(single["time_ns"], {name: found[name] for name in groups},
                   [per_unit["drain"][unit] for unit in range(units)], single["supply"],
                   single["outp"], [per_unit["gate"][unit] for unit in range(units)])


def least(margins):
    """The device of least margin in every group, as (name, margin in mV)."""
    found = {}
    for name, (group, margin, _, _) in margins.devices.items():
        if group not in found or margin < found[group][1]:
            found[group] = (name, margin)
    return {group: found[group] for group in GROUPS if group in found}


def post(folder):
    path = Path(folder) / FILE
    try:
        margins = parse(path.read_text())
    except OSError as error:
        print(f"margins: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 2
    except ParseError as error:
        print(f"margins: {path}: {error}", file=sys.stderr)
        return 2
    if abs(margins.time_ns - stop()) > TIME_TOLERANCE_NS:
        print(f"margins: taken at {margins.time_ns:.4f} ns, not at {stop():.4f} ns", file=sys.stderr)
        return 2

    lines = [f"time_ns = {margins.time_ns:.6g}"]
    for group, (name, margin) in least(margins).items():
        lines.append(f"margin_{group}_mv = {margin:.6g} {name}")
    lines += [f"unit_drain_v = {drain:.6g}" for drain in margins.drains]
    on = len(margins.gates) - len(margins.off())
    lines.append(f"cells_on_outp = {on}")
    lines.append(f"outp_mv = {margins.outp * 1e3:.6g}")
    if on:
        lines.append(f"unit_mean_ua = {margins.outp / on / tran.LOAD_OHMS * 1e6:.6g}")
    print("\n".join(lines))

    # a negative margin is a figure; a cell left on OUTN leaves no full-scale point to measure
    if margins.off():
        print(f"margins: not at full scale, units {' '.join(map(str, margins.off()))} "
              "are not on OUTP", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return command("margins", post, lambda out: deck(), argv)


if __name__ == "__main__":
    sys.exit(main())
