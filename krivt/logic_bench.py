"""Self-checking bench of krivt_byte: closed-loop training cases on the model lane."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import training
from .training import TrainingError, lane_setup, model

PARAMS = training.ROOT / "tests" / "cases" / "model_typical.json"
SLICERS = model.SLICERS
# the logic's default time-out, in word-clock cycles, for one step
TIMEOUT_CYCLES = 16384


class CaseError(ValueError):
    pass


# known answers from the model

def ideal_trim(params, offset_mv=0.0, gain2=False):
    """Trim code whose threshold lies nearest VREF for a slicer with its own offset."""
    base = (params.offset_gain2 if gain2 else params.offset) + 1e-3 * offset_mv
    codes = range(-model.CODE_LIMIT, model.CODE_LIMIT + 1)
    return min(codes, key=lambda code: abs(base + params.shift(code, gain2)))


def eye_position(params, dqs):
    """Sampling instant of the even phase at a strobe code, in UI from the nearest eye centre."""
    return model.place(params, model.phase_instant(params, dqs))[2]


def channel_h1_code(params, dqs, odd=False):
    """h1 of the channel at one phase's sampling instant, in gain-1 trim codes."""
    _, instant, _ = model.place(params, model.phase_instant(params, dqs, odd))
    k, cursor, _ = model.taps(params, instant)
    return float(cursor[k == 1][0]) / params.step


def code_step_ui(params, dqs):
    """Strobe line step at a code, in UI."""
    dqs = min(dqs, model.DQS_CODES - 2)
    return (params.strobe_curve[dqs + 1] - params.strobe_curve[dqs]) / params.ui


def within(found, expected, tolerance):
    return abs(found - expected) <= tolerance


def compare_lists(name, found, expected, tolerance):
    if len(found) != len(expected):
        raise CaseError(f"{name}: {len(found)} values against {len(expected)}")
    return [f"{name}[{index}] {a} against {b}" for index, (a, b) in enumerate(zip(found, expected))
            if not within(a, b, tolerance)]


# outcome checks

def trained(result):
    misses = []
    if not result["finished"]:
        misses.append("training did not finish")
    if result["fail"]:
        misses.append(f"training failed at step {result['fail_step']} with {result['flags']}")
    if any(result["final_errors"]):
        misses.append(f"final PRBS errors {result['final_errors']}")
    return misses


def trims_land(params, result, offsets_mv):
    """Every slicer within one step of the code that cancels its offset, at both gains."""
    misses = []
    for lane in range(training.LANES):
        for index, name in enumerate(SLICERS):
            own = offsets_mv[lane].get(name, 0.0)
            slot = 4 * lane + index
            for gain2, key in ((False, "trim1"), (True, "trim2")):
                expected = ideal_trim(params, own, gain2)
                if not within(result[key][slot], expected, 1):
                    misses.append(f"lane {lane} {name} {key} {result[key][slot]} against {expected}")
    return misses


def lane_h1_code(params, dqs):
    """Channel h1 at a strobe code, the mean of the two phases, in gain-1 trim codes."""
    return (channel_h1_code(params, dqs) + channel_h1_code(params, dqs, odd=True)) / 2


def h1_lands(params, result, tolerance=2.0):
    """h1 that each lane applies against the channel's h1 at the code where it was learnt."""
    expected = lane_h1_code(params, result["first_code"])
    return [f"lane {lane} h1 {found} against {expected:.1f}" for lane, found in enumerate(result["h1_lane"])
            if not within(found, expected, tolerance)]


def flagged(result, step, flag):
    misses = []
    if not result["finished"]:
        misses.append("training did not finish")
    if not result["fail"]:
        misses.append("no training failure flag")
    if result["fail_step"] != step:
        misses.append(f"failure at step {result['fail_step']}, expected step {step}")
    if not result["flags"][flag]:
        misses.append(f"flag {flag} not set: {result['flags']}")
    if result["flags"]["timeout"]:
        misses.append("ended by its time-out, not by the flag")
    return misses


# cases

def drawn_offsets(seed=5, sigma_mv=15.0):
    rng = np.random.default_rng(seed)
    return [{name: float(rng.normal(0.0, sigma_mv)) for name in SLICERS} for _ in range(training.LANES)]


def curve_step(params, step_s, centre_code):
    """Params whose strobe curve has an even step, the even phase at an eye centre at
    centre_code, and the odd phase as far from it as in params on average."""
    start = params.eye_centre - centre_code * step_s
    even = [start + code * step_s for code in range(model.DQS_CODES)]
    apart = float(np.mean(np.subtract(params.odd_curve, params.strobe_curve)))
    return dataclasses.replace(params, strobe_curve=even, odd_curve=[instant + apart for instant in even])


def with_gain2_ratio(params, ratio):
    """Params whose gain-2 converter has `ratio` times the gain-1 gain over the span gain 2
    serves, its skews scaled about the middle of that span."""
    middle = float(params.skew_at(sum(model.GAIN2_SPAN) / 2, gain2=True))
    scale = params.gain2_ratio / ratio
    return dataclasses.replace(params, skew_gain2=[middle + (skew - middle) * scale for skew in params.skew_gain2])


def run_cases(runner, run_dir, params, log):
    results = {}
    misses = {}

    def run(name, case_params, lanes, **options):
        log(f"case {name}")
        results[name] = training.run_case(runner, run_dir, name, case_params, lanes, **options)
        return results[name]

    def record(name, found):
        misses[name] = found
        log(f"  {name}: {'pass' if not found else 'MISS ' + '; '.join(found)}")

    result = run("nominal", params, lane_setup(1))
    found = trained(result) + h1_lands(params, result)
    found += trims_land(params, result, [{}] * training.LANES)
    record("nominal", found)
    nominal = result

    # a slicer beyond the gain-1 trim reach, still inside the gain-2 reach
    reach_mv = 1e3 * max(abs(params.shift(model.CODE_LIMIT)), abs(params.shift(-model.CODE_LIMIT)))
    beyond = reach_mv + abs(1e3 * params.offset) + 40.0
    result = run("calibration_out_of_range", params, lane_setup(1, {3: {"offsets_mv": {"om": beyond}}}))
    found = flagged(result, 1, "cal")
    if result["cal_flags_gain1"] != 1 << 15:
        found.append(f"gain-1 flags {result['cal_flags_gain1']:#010x}, expected lane 3 om alone")
    if result["words"] > TIMEOUT_CYCLES:
        found.append(f"flag after {result['words']} words, past the {TIMEOUT_CYCLES}-cycle time-out")
    record("calibration_out_of_range", found)

    # the two runs may settle in neighbouring eyes of equal width, so the strobe code is compared
    # by its place in the eye and h1 net of the channel's h1 change between the two places
    result = run("discard_doubled", params, lane_setup(1), registers={"discard": 24})
    found = trained(result)
    for key in ("trim1", "trim2"):
        found += compare_lists(key, result[key], nominal[key], 1)
    code_ui = code_step_ui(params, result["first_code"])
    for key in ("first_code", "final_code"):
        moved = eye_position(params, result[key]) - eye_position(params, nominal[key])
        if abs(moved) > code_ui * 1.05:
            found.append(f"{key} {result[key]} lies {moved:+.3f} UI from the nominal code {nominal[key]}")
    # one LMS step moves a level by one gain-2 code
    change = lane_h1_code(params, result["first_code"]) - lane_h1_code(params, nominal["first_code"])
    for lane, (found_h1, nominal_h1) in enumerate(zip(result["h1_lane"], nominal["h1_lane"])):
        if not within(found_h1 - nominal_h1, change, params.gain2_ratio):
            found.append(f"lane {lane} h1 {found_h1} against {nominal_h1} with {change:+.1f} from the channel")
    record("discard_doubled", found)

    # a stuck word fails calibration on its own lane; a stuck pad calibrates and fails the sweep
    for name, lane, level in (("stuck_at_0", 2, 0), ("stuck_at_1", 5, 1)):
        result = run(name, params, lane_setup(1, {lane: {"stuck": level}}))
        found = flagged(result, 1, "cal")
        if result["cal_flags_gain1"] != 0xF << (4 * lane) or result["cal_flags_gain2"] != 0xF << (4 * lane):
            found.append(f"flags {result['cal_flags_gain1']:#010x} {result['cal_flags_gain2']:#010x}, "
                         f"expected lane {lane} alone")
        record(name, found)
    for name, overrides in (("dq_stuck_at_0", {4: {"dq_stuck": 0}}), ("dq_stuck_at_1", {6: {"dq_stuck": 1}}),
                            ("all_zero_data", {0: {"data": "zeros"}})):
        result = run(name, params, lane_setup(1, overrides))
        record(name, flagged(result, 2, "sweep"))

    # eye A centred at code 14 is the widest run, and the next eye passes from code 24 to 31
    case_params = curve_step(params, 40e-12, 14)
    result = run("last_pass_in_next_eye", case_params, lane_setup(1))
    found = trained(result) + h1_lands(case_params, result)
    if abs(eye_position(case_params, model.DQS_CODES - 1)) > 0.3:
        found.append("code 31 does not lie in the next eye's open part")
    if abs(result["first_code"] - 14) > 3:
        found.append(f"sweep chose code {result['first_code']}, outside the eye centred at code 14")
    record("last_pass_in_next_eye", found)

    # the run cut by code 0 is narrower than the next eye's, whose centre is the one to take
    case_params = curve_step(params, 40e-12, 0)
    result = run("eye_centre_near_code_0", case_params, lane_setup(1))
    found = trained(result)
    moved = eye_position(case_params, result["final_code"]) - eye_position(params, nominal["final_code"])
    if abs(moved) > 1.05 * code_step_ui(case_params, result["final_code"]):
        found.append(f"code {result['final_code']} lies {moved:+.2f} UI from the place nominal training chose")
    if result["final_code"] - (result["final_length"] - 1) // 2 == 0:
        found.append(f"code {result['final_code']} centres the run cut by code 0")
    record("eye_centre_near_code_0", found)

    case_params = dataclasses.replace(params, open_ui=0.5)
    result = run("half_ui_eye", case_params, lane_setup(1))
    found = trained(result)
    where = eye_position(case_params, result["final_code"])
    if abs(where) > 0.1:
        found.append(f"code {result['final_code']} lies {where:+.2f} UI from the eye centre")
    record("half_ui_eye", found)

    offsets = drawn_offsets()
    lanes = lane_setup(1)
    for lane, own in zip(lanes, offsets):
        lane["offsets_mv"] = own
    result = run("offsets_15mv", params, lanes)
    found = trained(result) + trims_land(params, result, offsets)
    if result["flags"]["cal"]:
        found.append("calibration flagged a slicer")
    record("offsets_15mv", found)

    case_params = with_gain2_ratio(params, 1.74)
    result = run("gain2_ratio_1p74", case_params, lane_setup(1))
    record("gain2_ratio_1p74", trained(result) + h1_lands(case_params, result))

    return results, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
        params = model.Params.load(args.params)
        run_dir = Path(args.run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        runner = training.build(run_dir)
        _, misses = run_cases(runner, run_dir, params, log)
    except (TrainingError, CaseError, model.ModelError, OSError) as error:
        log(f"logic bench cannot run: {error}")
        return 1
    failed = [name for name, found in misses.items() if found]
    if failed:
        log(f"missed: {', '.join(failed)}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
