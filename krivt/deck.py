"""Run one bench deck of benches/ at a corner: python3 -m krivt.deck benches/vtc_tb.sp [--corner typical]."""

import argparse
import pathlib
import re
import sys

from . import spice


ROOT_INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/circuits/(\w+)\.sp\s*$", re.IGNORECASE)


def wrap(bench, setting):
    """The deck around a bench. A bench written for signoff names its neighbours through $ROOT;
    the copy it is run from drops those that the leaf netlist already holds."""
    body = pathlib.Path(bench).resolve()
    if not body.is_file():
        raise spice.SpiceError(f"no bench {bench}")
    lines = []
    for line in body.read_text().splitlines():
        match = ROOT_INCLUDE.match(line)
        if match and match.group(1) in spice.LEAVES:
            continue
        lines.append(line.replace("$ROOT", str(spice.ROOT)))
    copy = pathlib.Path(setting.run_dir) / f"bench_{body.name}"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text("\n".join(lines) + "\n")
    return f"* {body.stem} at {setting.corner.name}\n{setting.includes()}.include {copy}\n.end\n"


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
