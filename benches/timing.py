"""The code-timing bench of dac9: the tran stimulus with C moved towards the clock edges by the
parameter code_delay, and the periods whose selection differs from the pointer model."""

import os
import sys
from pathlib import Path

from benches import command, number, tran

SEGMENTS = [
    ("paper", [4, 3, 2, 2, 5]),
    ("mixed", [1, 6, 3, 8, 0, 5, 2, 7, 4, 1]),
    ("steps", [8, 0, 8, 0, 7, 1]),
]
PARAMETER = "code_delay"    # ns after the edge before the one that takes the code


class TimingError(ValueError):
    pass


def periods():
    return tran.schedule(SEGMENTS)


def code_time(time):
    return f"{{({time:.3f}+{PARAMETER})*1e-9}}"


def deck():
    """The tran deck of this schedule with every change of C shifted by code_delay."""
    return tran.deck(periods(), 0.0, f"dac9 code timing: the tran stimulus with C changed {PARAMETER} ns "
                     "after the edge", bench="timing", code_time=code_time, params=[f".param {PARAMETER}=0"])


def delay(environment):
    """code_delay in ns as signoff sets it, 0 (the deck's default) where it is not set."""
    value = number(PARAMETER, environment.get(f"SIGNOFF_{PARAMETER.upper()}", "0"), TimingError)
    if not 0 <= value < tran.PERIOD - tran.SLEW:
        raise TimingError(f"{PARAMETER} = {value:g} ns is outside 0 to "
                          f"{tran.PERIOD - tran.SLEW:g} ns")
    return value


def post(folder, environment):
    try:
        shift = delay(environment)
        errors = tran.selection_errors(tran.Waveform(Path(folder) / "tran.txt"), periods())
    except (TimingError, tran.WaveformError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 2
    print(f"hold_ns = {shift:.6g}")
    print(f"setup_ns = {tran.PERIOD - shift:.6g}")
    print(f"selection_errors = {len(errors)}")
    print(f"periods = {len(periods())}")
    if errors:
        print(f"wrong periods: {' '.join(map(str, errors))}")
    return 0


def main(argv=None):
    return command("timing", lambda folder: post(folder, os.environ), lambda out: deck(), argv)


if __name__ == "__main__":
    sys.exit(main())
