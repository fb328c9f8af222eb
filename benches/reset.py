"""The reset bench of dac9: one unit cell whose master holds 1 when RST_N falls, with RST_N
released while CLK is high. The cell must stay on OUTN until the next rising edge and then take EN."""

import sys
from dataclasses import dataclass

from benches import cell, command, tran
from siacell import dac9
from siacell.spice import templates

FILE = "reset.txt"
OFFSETS = (0.5, 2.5, 4.5)   # ns after a rising edge, the release of each case
CASE_PERIODS = 4            # one on, two in reset, one after the release
ASSERT_PHASE = 0.75         # of a period after a rising edge: CLK is low and the master follows EN
SETTLE = tran.PERIOD / 4    # ns for the gates to reach their state after a change
COLUMNS = ["time", "v(clk)", "v(vddd)", "v(xdut.gp)", "v(xdut.gn)", "v(d)",
           "i(vddd)", "i(vdda)", "i(voutp)", "i(voutn)"]


class ResetError(ValueError):
    pass


@dataclass
class Case:
    offset: float       # ns after the edge
    asserted: float     # ns, RST_N falls
    released: float     # ns, RST_N rises
    next_edge: float    # ns, the first rising edge after the release


def cases():
    found = []
    for index, offset in enumerate(OFFSETS):
        # the cell runs on for a period after the first release, or after the case before
        edge = tran.FIRST_EDGE + (tran.RESET_EDGES + 1 + CASE_PERIODS * index) * tran.PERIOD
        asserted = edge + ASSERT_PHASE * tran.PERIOD
        released = edge + 2 * tran.PERIOD + offset
        found.append(Case(offset, asserted, released, edge + 3 * tran.PERIOD))
    return found


def stop():
    return cases()[-1].next_edge + tran.PERIOD


def reset_points():
    """PWL points of RST_N as (ns, high)."""
    points = [(0.0, False), (cell.release(), False), (cell.release() + tran.SLEW, True)]
    for case in cases():
        points += [(case.asserted, True), (case.asserted + tran.SLEW, False),
                   (case.released, False), (case.released + tran.SLEW, True)]
    return points


def deck():
    outp, outn = cell.levels()
    return templates.get_template("reset.sp.j2").render(
        bench="reset", cell=cell.CELL, bias=cell.BIAS, file=FILE, code=cell.CODE,
        iref=f"{cell.IREF_AMPS * 1e6:g}u", period=tran.PERIOD, slew=tran.SLEW, first_edge=tran.FIRST_EDGE,
        reset=reset_points(), offsets=OFFSETS, device=dac9.ARRAY["device"], w=dac9.ARRAY["w"],
        l=dac9.ARRAY["l"], fingers=dac9.FINGERS * dac9.ARRAY["segments"], outp=outp, outn=outn, stop=stop(),
        max_step=tran.MAX_STEP, columns=COLUMNS)


def window(wave, name, start, end):
    inside = (wave.time >= start) & (wave.time <= end)
    if not inside.any():
        raise ResetError(f"no point of the table between {start:.3f} and {end:.3f} ns")
    return wave.columns[name][inside]


def next_rise(wave, case):
    clock = wave.columns["v(clk)"] - wave.columns["v(vddd)"] / 2
    start = case.next_edge - cell.CLOCK_WINDOW
    rises = [when for when, direction in tran.crossings(wave.time, clock, start, case.next_edge + cell.CLOCK_WINDOW)
             if direction > 0]
    if not rises:
        raise ResetError(f"no rising CLK edge within {cell.CLOCK_WINDOW:g} ns of {case.next_edge:.1f} ns")
    return rises[0]


def judge(wave, case):
    """Figures of one case and the names of the states that it got wrong."""
    half = wave.at("v(vddd)", case.released) / 2
    errors = []
    if not wave.at("v(xdut.gp)", case.asserted - tran.SAMPLE_BEFORE) < half:
        errors.append("not on before reset")

    gp = window(wave, "v(xdut.gp)", case.asserted + SETTLE, case.released)
    gn = window(wave, "v(xdut.gn)", case.asserted + SETTLE, case.released)
    if not (gp.min() > half and gn.max() < half):
        errors.append("not on OUTN in reset")

    # from the release to the next edge the unit must stay on OUTN
    rise = next_rise(wave, case)
    gp = window(wave, "v(xdut.gp)", case.released, rise)
    gn = window(wave, "v(xdut.gn)", case.released, rise)
    if not (gp.min() > half and gn.max() < half):
        errors.append("set again at the release")

    after = rise + tran.PERIOD / 2
    if not (wave.at("v(xdut.gp)", after) < half < wave.at("v(xdut.gn)", after)):
        errors.append("EN not taken at the next edge")
    return {"gp_min_v": float(gp.min()), "gn_max_v": float(gn.max())}, errors


def measure(wave):
    figures = {"release_gp_min_v": [], "release_gn_max_v": []}
    failures = []
    for case in cases():
        found, errors = judge(wave, case)
        figures["release_gp_min_v"].append(found["gp_min_v"])
        figures["release_gn_max_v"].append(found["gn_max_v"])
        failures += [f"release {case.offset:g} ns after the edge: {error}" for error in errors]
    figures["reset_errors"] = len(failures)
    return figures, failures


def post(folder):
    figures, failures = measure(tran.Waveform(folder / FILE, COLUMNS))
    print(tran.report(figures))
    for failure in failures:
        print(f"reset: {failure}", file=sys.stderr)
    return 0


def main(argv=None):
    return command("reset", post, lambda out: deck(), argv, (ResetError, tran.WaveformError))


if __name__ == "__main__":
    sys.exit(main())
