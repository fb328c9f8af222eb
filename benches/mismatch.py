"""Post script of the mismatch bench: the rms spread of the eight unit currents of one sample."""

import math
import re
import sys

from benches import command, number

UNITS = 8
LINE = re.compile(r"^\s*unit_ua_(\d+)\s*=\s*(\S+)\s*$")


class BenchError(ValueError):
    pass


def parse_currents(text, units=UNITS):
    """The unit currents printed by the deck, in uA, in unit order."""
    currents = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            if "unit_ua_" in line:
                raise BenchError(f"unreadable line: {line.strip()!r}")
            continue
        unit = int(match.group(1))
        value = number(f"unit {unit}", match.group(2), BenchError)
        if value <= 0:
            raise BenchError(f"unit {unit}: {value} uA is not a unit current")
        if unit in currents:
            raise BenchError(f"unit {unit} is printed twice")
        currents[unit] = value
    missing = [unit for unit in range(units) if unit not in currents]
    extra = sorted(set(currents) - set(range(units)))
    if missing or extra:
        raise BenchError(f"units missing {missing}, unknown {extra}")
    return [currents[unit] for unit in range(units)]


def rms_pct(currents):
    """rms over the units of I_k / mean - 1, in percent."""
    if len(currents) < 2:
        raise BenchError("fewer than two currents")
    mean = sum(currents) / len(currents)
    return 100 * math.sqrt(sum((value / mean - 1) ** 2 for value in currents) / len(currents))


def post(folder):
    print(f"unit_rms_pct = {rms_pct(parse_currents((folder / 'run.log').read_text())):.6g}")
    return 0


def main(argv=None):
    return command("mismatch", post, argv=argv, errors=(OSError, BenchError))


if __name__ == "__main__":
    sys.exit(main())
