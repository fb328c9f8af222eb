"""Bench decks and their post scripts, one module a bench."""

import math
import os
import re
import sys
from pathlib import Path

# a number as ngspice and the post scripts print it
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def number(what, word, error=ValueError):
    """The value of a plain finite number, or error with what names it."""
    if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
        raise error(f"{what}: {word!r} is not a number")
    return float(word)


def command(name, post, deck=None, argv=None, errors=()):
    """`python3 -m benches.NAME deck PATH` writes the deck; with no argument the post script
    judges the run in $SIGNOFF_DIR.

    deck takes the path of the deck and returns its text; post takes the run folder and
    returns the exit status. Any of errors, raised by either, is printed and exits with 2."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if deck is not None and argv[:1] == ["deck"] and len(argv) == 2:
            out = Path(argv[1])
            text = deck(out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            return 0
        if argv:
            print(f"usage: python3 -m benches.{name}{' [deck PATH]' if deck else ''}", file=sys.stderr)
            return 2
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        return post(Path(folder))
    except tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
