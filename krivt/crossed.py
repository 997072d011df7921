"""Block benches at the crossed corners, with every figure and miss recorded."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass

from . import deck, spice

CORNER_FILE = spice.ROOT / "benches" / "crossed_corners.toml"
CONFIGS = [spice.ROOT / "signoff" / "krivt.toml", spice.ROOT / "signoff" / "slicer_core.toml"]
REPORT = spice.ROOT / "doc" / "crossed_corners.rst"
LANE_FIGURES = ("bits_compared", "bit_errors")
LANE_TIMEOUT = 3600


class CrossedError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str = ""
    corners: tuple = ()

    def binds(self, corner):
        return not self.corners or corner in self.corners

    def judge(self, value):
        """'miss' where the value lies outside the row's bounds, else ''."""
        if self.low is not None and value < self.low:
            return "miss"
        if self.high is not None and value > self.high:
            return "miss"
        return ""

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".strip()
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}".strip()
        return f"at most {self.high:g} {self.unit}".strip()


def load_config(path):
    """A configuration with its included file, as one list of benches and one of rows."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossedError(f"no configuration {path}")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    benches = list(table.get("bench", []))
    specs = list(table.get("spec", []))
    if "include" in table:
        included = spice.ROOT / table["include"]
        if not included.is_file():
            raise CrossedError(f"{path} includes {included}, which is missing")
        with open(included, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    return benches, specs


def deck_bench_tables(configs=CONFIGS):
    """The table of every deck bench of the configurations, by name."""
    found = {bench["name"]: bench for config in configs for bench in load_config(config)[0]
             if "deck" in bench}
    if not found:
        raise CrossedError("the configurations hold no deck bench")
    return found


def deck_benches(configs=CONFIGS):
    """Every deck bench's deck, by name."""
    return {name: spice.ROOT / bench["deck"] for name, bench in deck_bench_tables(configs).items()}


def post_commands(configs=CONFIGS):
    """The command that reads each deck bench's log after its run, where it has one."""
    return {name: bench["post"] for name, bench in deck_bench_tables(configs).items() if "post" in bench}


def expected_failures(configs=CONFIGS):
    """The measures that each deck bench's search expects to fail, as its may_fail lists them."""
    return {name: tuple(bench["may_fail"]) for name, bench in deck_bench_tables(configs).items()
            if "may_fail" in bench}


def run_post(command, log, run_dir, timeout=600):
    """Figures a bench's post command prints from its deck's log, which it finds in the run
    folder as signoff leaves it. A post that fails or prints nothing is a failed run."""
    (run_dir / "run.log").write_text(log.read_text())
    environment = {**os.environ, "SIGNOFF_DIR": str(run_dir)}
    environment.pop("SIGNOFF_CORNER", None)
    try:
        done = subprocess.run(shlex.split(command), cwd=spice.ROOT, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise spice.SpiceError(f"{command} ran past {timeout} s") from error
    (run_dir / "post.log").write_text(done.stdout + done.stderr)
    figures = spice.figures_in(done.stdout, command)
    if done.returncode != 0 or not figures:
        last = (done.stderr.strip().splitlines() or ["no output"])[-1]
        raise spice.SpiceError(f"{command} (exit {done.returncode}, {len(figures)} figures): {last}")
    return figures


def rows_of(specs, benches):
    """Rows whose figure a deck bench prints, with the corners they name."""
    rows = []
    for spec in specs:
        bench, _, figure = spec["figure"].partition(".")
        if bench not in benches or spec.get("stretch"):
            continue
        if "min" not in spec and "max" not in spec:
            raise CrossedError(f"row {spec['name']} has no bound")
        rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), tuple(spec.get("corners", ()))))
    return rows


def pick(corners, names):
    """The named corners in the order given, or all of them when none is named."""
    if not names:
        return corners
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CrossedError(f"no corner {', '.join(unknown)}; known: {', '.join(corners)}")
    return {name: corners[name] for name in names}


def run_one(bench, path, corner, run_root, corner_file=CORNER_FILE, post=None, netlist=None, may_fail=()):
    run_dir = run_root / bench / corner
    try:
        setting = spice.setting(run_dir, corner, strict=False, corner_file=corner_file, netlist=netlist)
        figures = spice.run(deck.wrap(path, setting), run_dir, bench, may_fail=may_fail)
        if post:
            figures.update(run_post(post, run_dir / f"{bench}.log", run_dir))
        return figures
    except spice.SpiceError as error:
        return str(error)


def run_lane(corner, run_root, corner_file=CORNER_FILE, timeout=LANE_TIMEOUT, netlist=None):
    """One transistor lane at a corner of the corner file: what its summary holds, or an error."""
    run_dir = run_root / "lane" / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    summary = run_dir / "summary.json"
    summary.unlink(missing_ok=True)
    command = [sys.executable, "-m", "krivt.lane", "--corner", corner, "--corner-file", str(corner_file),
               "--run-dir", str(run_dir), "--summary", str(summary)]
    if netlist is not None:
        command += ["--netlist", str(netlist)]
    try:
        done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return {"corner": corner, "error": f"the lane ran past {timeout} s"}
    (run_dir / "lane.log").write_text(done.stdout + done.stderr)
    return lane_outcome(corner, summary, done.returncode, done.stderr)


def lane_outcome(corner, summary, returncode, stderr=""):
    """The lane's summary, checked: a run that wrote none, or failed without saying why, is an
    error, and so is a summary without the figures the report needs."""
    if not summary.is_file():
        last = stderr.strip().splitlines()[-1:] or ["no output"]
        return {"corner": corner, "error": f"no summary (exit {returncode}): {last[0]}"}
    try:
        found = json.loads(summary.read_text())
    except json.JSONDecodeError as error:
        return {"corner": corner, "error": f"unreadable summary: {error}"}
    if "error" in found:
        return found
    figures = found.get("figures", {})
    missing = [name for name in LANE_FIGURES if name not in figures]
    if returncode != 0 or missing:
        return {**found, "error": f"exit {returncode}, figures missing: {', '.join(missing) or 'none'}"}
    if figures["bits_compared"] <= 0:
        return {**found, "error": "no bits compared"}
    return found


def training_text(status):
    if not status:
        return "not reached"
    flags = ", ".join(name for name, value in status.get("flags", {}).items() if value)
    if status.get("fail"):
        return f"failed at step {status.get('fail_step')} ({flags})"
    return f"finished ({flags})"


def codes_text(codes):
    if not codes:
        return ""
    refs = ", ".join(f"{name} {value:+d}" for name, value in codes["ref"].items())
    return f"dqs {codes['dqs']}, {refs}, gain2 {int(codes['gain2'])}, cal {int(codes['cal'])}"


def lane_lines(lanes):
    """The lane section of the report, with its misses and failed runs."""
    lines = ["Lane", "----", "",
             "PRBS7 through the drivers, channels and the transistor receiver, with the codes that",
             "the logic trained on the model characterised at the same corner.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - bits compared", "     - bit errors", "     - training",
             "     - codes"]
    misses, failures = [], []
    for corner, outcome in lanes.items():
        figures = outcome.get("figures", {})
        if "error" in outcome:
            compared, errors = "run failed", "run failed"
            failures.append(f"lane at {corner}: " + outcome["error"].replace(f"{spice.ROOT}/", ""))
        else:
            compared, errors = f"{figures['bits_compared']:g}", f"{figures['bit_errors']:g}"
            if figures["bit_errors"] > 0:
                errors += " miss"
                misses.append(f"lane bit_errors = {figures['bit_errors']:g} at {corner} (limit at most 0)")
        status = outcome.get("training")
        if status and status.get("fail"):
            misses.append(f"lane training at {corner}: {training_text(status)}")
        lines += [f"   * - {corner}", f"     - {compared}", f"     - {errors}",
                  f"     - {training_text(status)}", f"     - {codes_text(outcome.get('codes'))}"]
    return lines + [""], misses, failures


def write_report(results, corners, rows, path=REPORT, title="Crossed corners", lanes=None,
                 view="on the schematic"):
    """results[bench][corner] is a dict of figures, or the error of a run that failed."""
    lines = [title, "=" * len(title), "",
             "Generated by ``make crossed`` (krivt/crossed.py) from the block benches"
             + (" and the transistor lane" if lanes else "") + f" {view}.",
             "Do not edit by hand. A run that failed and every figure outside its row's bounds are",
             "listed as they came out.", "",
             "Corners: " + ", ".join(
                 f"{name} ({c.process}, VDD {c.vdd:g} V, VDDQ {c.vddq:g} V, {c.temp:g} C, "
                 f"passives {c.res})"
                 for name, c in corners.items()) + ".", ""]
    misses, failures = [], []
    for bench in sorted(results):
        lines += [bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - figure", "     - limit"] + [f"     - {name}" for name in corners]
        bench_rows = [row for row in rows if row.bench == bench
                      and any(row.binds(corner) for corner in corners)]
        for row in bench_rows:
            cells = []
            for corner in corners:
                figures = results[bench].get(corner)
                if not row.binds(corner):
                    cells.append("")
                elif figures is None:
                    cells.append("not run")
                elif isinstance(figures, str):
                    cells.append("run failed")
                elif row.figure not in figures:
                    cells.append("not printed")
                    misses.append(f"{bench} {row.figure} at {corner}: not printed")
                else:
                    value = figures[row.figure]
                    mark = row.judge(value)
                    cells.append(f"{value:.4g} {mark}".strip())
                    if mark:
                        misses.append(f"{bench} {row.figure} = {value:.4g} at {corner} "
                                      f"(limit {row.limit()})")
            lines += [f"   * - {row.figure}", f"     - {row.limit()}"] + [f"     - {cell}" for cell in cells]
        if not bench_rows:
            lines += ["   * - (no row binds this bench)", "     -"] + ["     -" for _ in corners]
        for corner in corners:
            if corner not in results[bench]:
                failures.append(f"{bench} at {corner}: not run")
            elif isinstance(results[bench][corner], str):
                failures.append(f"{bench} at {corner}: "
                                + results[bench][corner].replace(f"{spice.ROOT}/", ""))
        lines.append("")
    if lanes:
        lane_text, lane_misses, lane_failures = lane_lines(lanes)
        lines += lane_text
        misses += lane_misses
        failures += lane_failures
    lines += ["Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    lines += ["", "Runs that failed", "----------------", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    path.write_text("\n".join(lines) + "\n")
    return misses, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run-dir", default=str(spice.ROOT / "build" / "crossed"))
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these corners of the corner file")
    parser.add_argument("--corner-file", default=str(CORNER_FILE))
    parser.add_argument("--lane", action="append", default=[],
                        help="run the transistor lane at this corner of the corner file too")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--netlist", help="leaf cells from this netlist, such as the one signoff sim "
                        "writes with the drawn core's extraction, instead of the schematics")
    args = parser.parse_args(argv)
    try:
        every_corner = spice.corners(args.corner_file)
        benches = deck_benches()
        every_bench = set(benches)
        specs = [spec for config in CONFIGS for spec in load_config(config)[1]]
        rows = rows_of(specs, benches)
        corners = pick(every_corner, args.corner)
        pick(every_corner, args.lane)
    except (CrossedError, spice.SpiceError, KeyError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    if args.bench:
        unknown = set(args.bench) - set(benches)
        if unknown:
            print(f"crossed: no deck bench {', '.join(sorted(unknown))}", file=sys.stderr)
            return 1
        benches = {name: benches[name] for name in args.bench}
    run_root = pathlib.Path(args.run_dir).resolve()
    run_root.mkdir(parents=True, exist_ok=True)
    kept = run_root / "results.json"
    # a sweep of some benches keeps the last results of the others
    results = json.loads(kept.read_text()) if args.bench and kept.is_file() else {}
    results = {name: runs for name, runs in results.items() if name in every_bench}
    results.update({bench: {} for bench in benches})
    kept_lanes = run_root / "lanes.json"
    lanes = json.loads(kept_lanes.read_text()) if args.bench and kept_lanes.is_file() else {}
    lanes.update({corner: {} for corner in args.lane})

    # The lanes go first, being the longest jobs. Each runs two ngspice processes at a time
    # while it characterises the blocks.
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        lane_jobs = {pool.submit(run_lane, corner, run_root, args.corner_file,
                                 netlist=args.netlist): corner for corner in args.lane}
        posts = post_commands()
        allowed = expected_failures()
        jobs = {pool.submit(run_one, bench, path, corner, run_root, args.corner_file, posts.get(bench),
                            args.netlist, allowed.get(bench, ())):
                (bench, corner) for bench, path in benches.items() for corner in corners}
        for job in concurrent.futures.as_completed(jobs):
            bench, corner = jobs[job]
            results[bench][corner] = job.result()
            print(f"{bench} at {corner}: "
                  f"{'failed' if isinstance(results[bench][corner], str) else 'done'}", flush=True)
        for job in concurrent.futures.as_completed(lane_jobs):
            corner = lane_jobs[job]
            lanes[corner] = job.result()
            print(f"lane at {corner}: {'failed' if 'error' in lanes[corner] else 'done'}", flush=True)
    kept.write_text(json.dumps(results, indent=1))
    kept_lanes.write_text(json.dumps(lanes, indent=1))
    view = "on the schematic"
    if args.netlist:
        shown = pathlib.Path(args.netlist).resolve()
        if shown.is_relative_to(spice.ROOT):
            shown = shown.relative_to(spice.ROOT)
        view = f"with the leaf cells of {shown}"
    misses, failures = write_report(results, corners, rows, pathlib.Path(args.report), lanes=lanes,
                                    view=view)
    print(f"crossed: {len(misses)} misses, {len(failures)} failed runs, see {args.report}")
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())
