"""Reset test of krivt_byte in Icarus: unknown output and register bits after reset."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import training

BENCH = training.BENCH / "krivt_byte_reset_tb.sv"
FIGURES = ("unknown_bits", "checked_bits")


class ResetError(RuntimeError):
    pass


def parse(text):
    """The two counts the bench prints; a missing or garbled count is an error."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ResetError(f"{name} printed {len(found)} times in the reset bench's log")
        figures[name] = int(found[0])
    if figures["checked_bits"] == 0:
        raise ResetError("the reset bench checked no bit")
    return figures


def run(run_dir, rtl=training.RTL):
    training.require_tools()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    binary = run_dir / "reset.vvp"
    files = [str(path) for path in training.sources(rtl)[:-1]] + [str(BENCH)]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *files],
                           capture_output=True, text=True)
    (run_dir / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetError(f"iverilog failed, see {run_dir}/build.log")
    sim = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ResetError(f"vvp failed, see {run_dir}/sim.log")
    return parse(sim.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", "build/reset"))
    args = parser.parse_args(argv)
    try:
        figures = run(args.run_dir)
    except (ResetError, training.TrainingError, OSError) as error:
        print(f"reset bench cannot run: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
