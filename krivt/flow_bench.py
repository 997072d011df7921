"""krivt_byte through the stock OpenROAD flow: router violations and slack at slow and fast."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = Path("ihp-sg13g2") / "krivt_byte" / "base"
FOLDERS = ("logs", "reports", "results", "objects")
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


def log_folder(run_dir):
    return Path(run_dir) / "logs" / STAGE


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


# detailed router

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)


def router_violations(text):
    """Violations left after the router's last iteration, from its log."""
    found = VIOLATIONS.findall(text)
    if not found:
        raise FlowError("the route log reports no violation count")
    last = found[-1]
    if not last.isdigit():
        raise FlowError(f"garbled violation count {last!r} in the route log")
    return int(last)


# slack per corner

def corner_slacks(text):
    """Worst setup and hold slack of each corner, in ns, from the final report's metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError("final metrics are not a JSON object")
    slacks = {}
    for corner in CORNERS:
        slacks[corner] = {}
        for check in ("setup", "hold"):
            key = f"finish__timing__{check}__ws__corner:{corner}"
            if key not in metrics:
                raise FlowError(f"final metrics lack {key}")
            value = metrics[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
                raise FlowError(f"final metric {key} is {value!r}, not a number")
            slacks[corner][check] = float(value)
    return slacks


def worst(slacks, check):
    return min(slacks[corner][check] for corner in CORNERS)


# flow run

def run(run_dir):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # The flow's make skips stages whose results exist even when the settings changed, and a stale
    # report would be read as this run's, so every earlier result goes first.
    for name in FOLDERS:
        shutil.rmtree(run_dir / name, ignore_errors=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(run_dir / "flow.log", "w") as log:
        done = subprocess.run([str(SCRIPT), str(run_dir)], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"flow wall time {wall / 60:.1f} min, CPU time {cpu / 60:.1f} min", file=sys.stderr)
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}, see {run_dir}/flow.log")
    return wall, cpu


def figures(run_dir):
    logs = log_folder(run_dir)
    violations = router_violations(read_text(logs / "5_2_route.log"))
    slacks = corner_slacks(read_text(logs / "6_report.json"))
    return violations, slacks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    args = parser.parse_args(argv)
    try:
        run(args.run_dir)
        violations, slacks = figures(args.run_dir)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"{corner}: setup slack {slacks[corner]['setup']:.3f} ns, "
              f"hold slack {slacks[corner]['hold']:.3f} ns", file=sys.stderr)
    print(f"router_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
