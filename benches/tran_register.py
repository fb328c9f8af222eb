"""The registered tran bench of dac9: the tran stimulus with C0 to C3 from sky130_fd_sc_hd__dfxtp_1
registers on the block's clock, CLK from a sky130_fd_sc_hd__clkbuf_16, both on VDDD, as a
modulator's quantiser register drives the block. It gives the periods that select other cells
than the pointer model, the update error and the registers' clock-to-C delay."""

import sys
from pathlib import Path

from benches import command, tran

FILE = "register.txt"
# the segments of the tran stimulus in which C changes; with C held, the registers add nothing
SEGMENTS = [(name, codes) for name, codes in tran.SEGMENTS if name not in ("unit", "supply")]
REGISTER = "sky130_fd_sc_hd__dfxtp_1"
BUFFER = "sky130_fd_sc_hd__clkbuf_16"
# D changes half a period before the edge at which the register takes it, a period before the block does
D_DELAY = -tran.PERIOD / 2
COLUMNS = ["time", "v(clk_pin)"] + [f"v(c{bit})" for bit in range(4)]

TITLE = ("dac9 registered tran: the tran stimulus with C from dfxtp_1 registers and CLK from a clkbuf_16, "
         "both on VDDD")


class RegisterError(ValueError):
    pass


def periods():
    return tran.schedule(SEGMENTS)


def deck():
    sources = [
        "",
        "* the clock of the block and of its code registers",
        f"XCKB clk 0 0 vddd vddd clk_pin {BUFFER}",
        *(f"XREG{bit} clk_pin d{bit} 0 0 vddd vddd c{bit} {REGISTER}" for bit in range(4)),
    ]
    return tran.deck(periods(), delay=D_DELAY, title=TITLE, bench="tran_register", sources=sources, code_net="d",
                     clock_net="clk_pin", outputs=[f"wrdata {FILE} " + " ".join(COLUMNS[1:])])


def clock_to_code(wave, periods):
    """Latest time in ns from the CLK pin's rise through half the supply to a change of C through
    half the supply, over the edges before which C changes."""
    latest = None
    supply = wave.columns["v(clk_pin)"].max()
    if not supply > 0:
        raise RegisterError("CLK at the pin never rises")
    clock = [time for time, sense in tran.crossings(wave.time, wave.columns["v(clk_pin)"] - supply / 2,
                                                      wave.time[0], wave.time[-1]) if sense > 0]
    previous = 0
    for period in periods:
        if period.code == previous:
            continue
        edge = period.edge - tran.PERIOD
        # the pin's rise that belongs to the edge before the one that takes the code
        rises = [time for time in clock if edge <= time < edge + tran.PERIOD / 2]
        if len(rises) != 1:
            raise RegisterError(f"{len(rises)} rises of CLK at the pin after the edge at {edge:.1f} ns")
        changed = [bit for bit in range(4) if (period.code ^ previous) >> bit & 1]
        for bit in changed:
            found = tran.crossings(wave.time, wave.columns[f"v(c{bit})"] - supply / 2, rises[0], edge + tran.PERIOD)
            if len(found) != 1:
                raise RegisterError(f"C{bit} crosses half the supply {len(found)} times in the period "
                                    f"after the edge at {edge:.1f} ns")
            delay = found[0][0] - rises[0]
            latest = delay if latest is None else max(latest, delay)
        previous = period.code
    if latest is None:
        raise RegisterError("C never changes")
    return latest


def post(folder):
    folder = Path(folder)
    schedule = periods()
    wave = tran.Waveform(folder / "tran.txt")
    registers = tran.Waveform(folder / FILE, COLUMNS)
    low, lsb = tran.levels(wave, schedule)
    wrong = tran.selection_errors(wave, schedule)
    print(f"clk_to_c_ns = {clock_to_code(registers, schedule):.6g}")
    print(f"selection_errors = {len(wrong)}")
    print(f"update_error_lsb = {tran.update_error(wave, schedule, low, lsb):.6g}")
    print(f"periods = {len(schedule)}")
    if wrong:
        print(f"wrong periods: {' '.join(map(str, wrong))}")
    return 0


def main(argv=None):
    return command("tran_register", post, lambda out: deck(), argv, (RegisterError, tran.WaveformError))


if __name__ == "__main__":
    sys.exit(main())
