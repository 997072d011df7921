"""Training of the byte-lane logic krivt_byte on the model lane, run in Icarus through cocotb."""

import json
import pickle
import shutil
import sys
from pathlib import Path

from . import model

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
TOP = "krivt_byte_tb"
LANES = 8

# one full training takes about 8,100 words, 12,000 with the discard doubled; a case that runs
# past this has hung
MAX_WORDS = 40000


class TrainingError(RuntimeError):
    pass


def require_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise TrainingError(f"{' and '.join(missing)} not found on PATH")


def sources(rtl=RTL):
    files = sorted(Path(rtl).glob("*.sv"))
    if not any(path.name == "krivt_byte.sv" for path in files):
        raise TrainingError(f"no krivt_byte.sv in {rtl}")
    return files + [BENCH / f"{TOP}.sv"]


def build(run_dir, rtl=RTL):
    """Compiles the RTL and the bench top once for every case run in run_dir."""
    require_tools()
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    run_dir = Path(run_dir).resolve()
    build_dir = run_dir / "build"
    try:
        runner.build(sources=[str(path) for path in sources(rtl)], hdl_toplevel=TOP,
                     build_dir=str(build_dir), timescale=("1ns", "1ps"), always=True,
                     log_file=str(Path(run_dir) / "build.log"))
    except SystemExit as error:
        raise TrainingError(f"Icarus could not build the logic, see {run_dir}/build.log") from error
    return runner


def lane_setup(seed, overrides=None, count=LANES):
    """Eight lanes from the same parameters, each with its own seed; overrides maps a lane to its
    own Lane arguments."""
    lanes = [{"seed": seed + lane} for lane in range(count)]
    for lane, settings in (overrides or {}).items():
        lanes[lane].update(settings)
    return lanes


def run_case(runner, run_dir, name, params, lanes, registers=None, trace=False, max_words=MAX_WORDS):
    """One closed-loop training run. Returns what the bench read back from the logic."""
    run_dir = Path(run_dir).resolve()
    case_dir = run_dir / name
    case_dir.mkdir(parents=True, exist_ok=True)
    result_path = case_dir / "result.json"
    if result_path.exists():
        result_path.unlink()
    with open(case_dir / "params.pickle", "wb") as handle:
        pickle.dump(params, handle)
    case = {"params": str(case_dir / "params.pickle"), "lanes": lanes,
            "registers": registers or {}, "trace": trace, "max_words": max_words,
            "result": str(result_path)}
    with open(case_dir / "case.json", "w") as handle:
        json.dump(case, handle, indent=1)
    # the runner hands its own sys.path to the simulator's Python
    for folder in (str(BENCH), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        runner.test(test_module="training_bench", hdl_toplevel=TOP, build_dir=str(run_dir / "build"),
                    test_dir=str(case_dir), results_xml=str(case_dir / "results.xml"),
                    extra_env={"KRIVT_LOGIC_CASE": str(case_dir / "case.json")},
                    log_file=str(case_dir / "sim.log"))
    except SystemExit as error:
        raise TrainingError(f"simulation of {name} stopped, see {case_dir}/sim.log") from error
    if not result_path.exists():
        raise TrainingError(f"case {name} wrote no result, see {case_dir}/sim.log")
    with open(result_path) as handle:
        return json.load(handle)


def codes_of(result, lane=0):
    entry = result["codes"][lane]
    return model.Codes(dqs=entry["dqs"], ref=dict(entry["ref"]), cal=bool(entry["cal"]),
                       gain2=bool(entry["gain2"]), force=entry["force"])


def train(params, run_dir, seed=1):
    """Trains the real RTL on eight model lanes; returns every lane's data-mode codes, lane 0
    first, and the status."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    runner = build(run_dir)
    result = run_case(runner, run_dir, "training", params, lane_setup(seed))
    if not result["finished"]:
        raise TrainingError("training did not finish")
    if len(result.get("codes", [])) != LANES:
        raise TrainingError(f"training read back codes of {len(result.get('codes', []))} lanes, not {LANES}")
    status = {key: result[key] for key in ("status", "fail", "flags", "fail_step", "final_code",
                                           "final_length", "final_errors", "h1", "trim1", "trim2")}
    return [codes_of(result, lane) for lane in range(LANES)], status


def plot_trace(trace, path):
    """Lane 0's slicer codes and the strobe code against words, from one traced run."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = list(zip(*trace))
    if len(rows) != 9 or not rows[0]:
        raise TrainingError("trace holds no words")
    words, dqs, ep, em, op, om, cal, gain2, force = rows
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5),
                                         gridspec_kw={"height_ratios": [3, 1]})
    for values, label in ((ep, "ep"), (em, "em"), (op, "op"), (om, "om")):
        top.step(words, values, where="post", linewidth=0.8, label=label)
    top.set_ylabel("trim code")
    top.set_ylim(-64, 64)
    top.legend(loc="lower right", ncol=4, fontsize=8)
    top.grid(alpha=0.3)
    bottom.step(words, dqs, where="post", color="black", linewidth=0.8)
    bottom.set_ylabel("dqs_code")
    bottom.set_xlabel("word")
    bottom.grid(alpha=0.3)

    # shade calibration and the gain-2 stretches
    for flags, colour in ((cal, "tab:blue"), (gain2, "tab:orange")):
        start = None
        for word, flag in zip(words + (words[-1] + 1,), flags + (0,)):
            if flag and start is None:
                start = word
            elif not flag and start is not None:
                top.axvspan(start, word, color=colour, alpha=0.08, linewidth=0)
                start = None
    top.set_title("Training of lane 0 on the typical model (shaded: cal, gain 2)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Trains krivt_byte on the model and plots the codes.")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_typical.json"))
    parser.add_argument("--run-dir", default="build/training")
    parser.add_argument("--trace", default=str(ROOT / "doc" / "training_trace.png"))
    args = parser.parse_args(argv)
    params = model.Params.load(args.params)
    run_dir = Path(args.run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    runner = build(run_dir)
    result = run_case(runner, run_dir, "trace", params, lane_setup(1), trace=True)
    if result["fail"] or not result["finished"]:
        raise TrainingError(f"training failed at step {result['fail_step']}: {result['flags']}")
    plot_trace(result["trace"], args.trace)
    print(f"trace of {result['words']} words written to {args.trace}")


if __name__ == "__main__":
    main()
