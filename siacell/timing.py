"""Setup and hold of C at the pins of dac9: the tran stimulus with C moved towards each edge."""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

from . import crossing, tran

OUT = crossing.BUILD / "timing"
SEGMENTS = [
    ("paper", [4, 3, 2, 2, 5]),
    ("mixed", [1, 6, 3, 8, 0, 5, 2, 7, 4, 1]),
    ("steps", [8, 0, 8, 0, 7, 1]),
]
# C changes this long after the edge before the one that takes it
HOLD_DELAYS = (0.0, 0.1)
SETUP_TIMES = (4.0, 3.0, 2.0, 1.0)
CASES = ("tt", "ss_hot", "ff_cold")


def periods():
    return tran.schedule(SEGMENTS)


def deck(delay):
    return tran.deck(periods(), delay, f"dac9 code timing: C changes {delay:g} ns after the edge")


def post(folder):
    try:
        errors = tran.selection_errors(tran.Waveform(Path(folder) / "tran.txt"), periods())
    except tran.WaveformError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 2
    print(f"selection_errors = {len(errors)}")
    if errors:
        print(f"periods {', '.join(map(str, errors))} select other cells than the pointer model")
    return 0


def points():
    """(label, delay after the edge) of every run of a case."""
    runs = [(f"hold_{delay:g}", delay) for delay in HOLD_DELAYS]
    runs += [(f"setup_{setup:g}", tran.PERIOD - setup) for setup in SETUP_TIMES]
    return runs


def errors_of(result):
    for line in result.post.splitlines():
        if line.startswith("selection_errors = "):
            return int(line.split("=")[1])
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siacell.timing")
    parser.add_argument("cases", nargs="*", metavar="CASE")
    parser.add_argument("--post", action="store_true", help="only judge $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    if arguments.post:
        return post(os.environ.get("SIGNOFF_DIR", "."))

    try:
        known = crossing.known_cases()
        cases = [crossing.parse_case(word, known) for word in arguments.cases or CASES]
    except crossing.CrossingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 2
    command = (sys.executable, "-m", "siacell.timing", "--post")
    jobs = [(case, label, crossing.Bench(f"timing {label}", partial(deck, delay), command))
            for case in cases for label, delay in points()]
    with ThreadPoolExecutor(crossing.JOBS) as pool:
        results = list(pool.map(
            lambda job: crossing.run_case(job[2], job[0], OUT / job[0].name / job[1]), jobs))

    table = {}
    failed = False
    for (case, label, _), result in zip(jobs, results):
        errors = errors_of(result)
        if errors is None:
            failed = True
        table.setdefault(case.name, {})[label] = errors
        print(f"{case.name:8} {label:10} {result.status:24} selection_errors = {errors}")
    (OUT / "table.json").write_text(json.dumps(table, indent=1) + "\n")
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
