"""Slicer memory from the memory bench's log: python3 -m krivt.slicer_memory [--log run.log]."""

import argparse
import os
import pathlib
import re
import sys

from . import measure

# trim codes and the tags the memory bench prints them under
CODES = {0: "code0", 63: "up63", -63: "down63"}

LINE = re.compile(r"^\s*(memory_\w+)\s*=\s*(\S+)\s*$")


def read(text):
    """{code: (after a 1, after a 0) in mV, or None where the search did not bracket}."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, field = match.groups()
        if name in values:
            raise measure.MeasureError(f"{name} is printed twice")
        try:
            values[name] = float(field)
        except ValueError as error:
            raise measure.MeasureError(f"{name} = {field!r} is not a number") from error
    thresholds = {}
    for code, tag in CODES.items():
        names = [f"memory_{tag}_after_one_mv", f"memory_{tag}_after_zero_mv", f"memory_{tag}_bracketed"]
        missing = [name for name in names if name not in values]
        if missing:
            raise measure.MeasureError(f"the log has no {', '.join(missing)}")
        bracketed = values[names[2]]
        if bracketed not in (0.0, 1.0):
            raise measure.MeasureError(f"{names[2]} = {bracketed:g}, neither 0 nor 1")
        thresholds[code] = (values[names[0]], values[names[1]]) if bracketed else None
    return thresholds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="the deck's log; default run.log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.log or pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    try:
        if not path.is_file():
            raise measure.MeasureError(f"no log {path}")
        thresholds = read(path.read_text(errors="replace"))
        memory = measure.slicer_memory(thresholds)
    except measure.MeasureError as error:
        print(f"slicer memory: {error}", file=sys.stderr)
        return 1
    if memory is None:
        codes = ", ".join(f"{code:+d}" for code, pair in thresholds.items() if pair is None)
        print(f"slicer memory: no bracketed threshold at trim code {codes} (the bench skips the codes "
              "after an unbracketed one), so no figure", file=sys.stderr)
        return 0
    print(f"memory_mv = {memory:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
