"""Run one bench deck of benches/ at a corner: python3 -m krivt.deck benches/vtc_tb.sp [--corner typical]."""

import argparse
import pathlib
import sys

from . import spice


def wrap(bench, setting):
    body = pathlib.Path(bench).resolve()
    if not body.is_file():
        raise spice.SpiceError(f"no bench {bench}")
    return f"* {body.stem} at {setting.corner.name}\n{setting.includes()}.include {body}\n.end\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--corner-file", default=str(spice.LIMITS),
                        help="TOML file whose [[corner]] tables hold the corner")
    parser.add_argument("--run-dir")
    args = parser.parse_args(argv)
    name = pathlib.Path(args.bench).stem
    run_dir = pathlib.Path(args.run_dir or spice.ROOT / "build" / "bench" / name / args.corner)
    try:
        setting = spice.setting(run_dir, args.corner, strict=False, corner_file=args.corner_file)
        figures = spice.run(wrap(args.bench, setting), run_dir, name)
    except spice.SpiceError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
