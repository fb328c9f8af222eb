"""Post script of the unit_bins bench: the array rms that one unit of each measured current ratio gives."""

import re
import sys

from benches import command, number
from benches.mismatch import UNITS, BenchError, rms_pct

RATIOS = ("ratio_6_5", "ratio_12_10")


def parse_ratios(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(ratio_\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in RATIOS:
            continue
        name, word = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = number(name, word, BenchError)
        if not found[name] > 0:
            raise BenchError(f"{name}: {found[name]} is not a current ratio")
    missing = [name for name in RATIOS if name not in found]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    return found


def one_unit_rms_pct(ratio, units=UNITS):
    """rms over the units when one unit carries ratio times the current of the others."""
    return rms_pct([ratio] + [1.0] * (units - 1))


def post(folder):
    for name, ratio in parse_ratios((folder / "run.log").read_text()).items():
        print(f"rms{name.removeprefix('ratio')}_pct = {one_unit_rms_pct(ratio):.6g}")
    return 0


def main(argv=None):
    return command("unit_bins", post, argv=argv, errors=(OSError, BenchError))


if __name__ == "__main__":
    sys.exit(main())
