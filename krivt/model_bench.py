"""Model bench: block runs at one corner, the logic trained on the model built from them, the
statistical eye at every lane's trained codes in both phases, and the IBIS-AMI model's eye on the
same channel and parameters at the codes of the lowest eye.

The eye is a model estimate with 2 mV rms noise and 5 ps rms DQ-to-DQS jitter, at 1e-12.
"""

import argparse
import math
import numbers
import resource
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy as np

from . import ami, blocks, channel, measure, model, spice, training, waves

# the lane bench trains with the same seed
TRAINING_SEED = 1


def circuits_commit():
    """HEAD, and whether circuits/ differs from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=spice.ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "circuits")
    return head + (" with uncommitted circuit changes" if changed else "")


@dataclass
class LaneEye:
    lane: int
    codes: model.Codes
    eye: model.Eye

    @property
    def name(self):
        return f"lane {self.lane} {'odd' if self.eye.odd else 'even'} phase"


def byte_eyes(params, lane_codes):
    """Both phases' eyes at each lane's codes, lane by lane, the even phase first."""
    lane_codes = list(lane_codes)
    for codes in lane_codes:
        codes.check()
    found = {}
    entries = []
    for lane, codes in enumerate(lane_codes):
        for odd in (False, True):
            # A phase's eye depends on the strobe code, the ramp gain and that phase's two slicer
            # codes alone, so lanes that trained alike share one computation (about 15 s each on
            # the project's channel).
            slicers = ("op", "om") if odd else ("ep", "em")
            key = (codes.dqs, bool(codes.gain2), odd, *(codes.ref[name] for name in slicers))
            if key not in found:
                found[key] = model.phase_eye(params, codes, odd)
            entries.append(LaneEye(lane, codes, found[key]))
    return entries


def worst_eyes(entries):
    """The entry of the least height and the entry of the least width, which may be different
    eyes. A tie goes to the entry listed first."""
    entries = list(entries)
    if not entries:
        raise model.ModelError("no eyes to take the worst of")
    figures = []
    for index, entry in enumerate(entries):
        row = []
        for name in ("height", "width_ui"):
            try:
                value = getattr(entry.eye, name)
            except AttributeError as error:
                raise model.ModelError(f"eye entry {index} is garbled: {error}") from error
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise model.ModelError(f"eye entry {index} has {name} {value!r}, not a finite number")
            row.append(float(value))
        figures.append(row)
    lowest = min(range(len(entries)), key=lambda index: figures[index][0])
    narrowest = min(range(len(entries)), key=lambda index: figures[index][1])
    return entries[lowest], entries[narrowest]


def eye_plot(eye, params, path, lane=0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    open_part = eye.upper > eye.lower
    upper = np.where(open_part, eye.upper * 1e3, np.nan)
    lower = np.where(open_part, eye.lower * 1e3, np.nan)
    threshold = eye.threshold * 1e3
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.fill_between(eye.offsets_ui, lower, upper, where=open_part, color="tab:blue", alpha=0.35,
                      label="open at 1e-12")
    axes.plot(eye.offsets_ui, upper, color="tab:blue", linewidth=1)
    axes.plot(eye.offsets_ui, lower, color="tab:blue", linewidth=1)
    axes.axhline(threshold, color="tab:red", linewidth=0.8, label="threshold after DFE")
    axes.axvline(eye.where_ui, color="black", linestyle="--", linewidth=0.8,
                 label=f"lane {lane}, dqs code {eye.code}, {'odd' if eye.odd else 'even'}")
    axes.set_xlim(-0.6, 0.6)
    axes.set_xlabel("sampling offset from the eye centre (UI)")
    axes.set_ylabel("pad level from its middle (mV)")
    axes.set_title(f"model eye at {params.corner}: {eye.height * 1e3:.0f} mV, {eye.width_ui:.2f} UI "
                   "(2 mV, 5 ps rms)", fontsize=9)
    top = 1.3 * max(np.nanmax(np.abs(upper)) if np.isfinite(upper).any() else 1.0, 1.0)
    axes.set_ylim(-top, top)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", help="outside signoff only")
    parser.add_argument("--run-dir")
    parser.add_argument("--params", help="write the model parameters to this JSON file")
    parser.add_argument("--plot", help="write a PNG of the eye here")
    args = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    begin = time.process_time()
    try:
        setting = spice.setting(args.run_dir, args.corner)
        params = model.characterise(setting, log)
        lane_codes, status = training.train(params, setting.run_dir / "training", seed=TRAINING_SEED)
        log(f"training: {status}")
        for lane, codes in enumerate(lane_codes):
            log(f"trained codes, lane {lane}: {codes}")
        entries = byte_eyes(params, lane_codes)
        lowest, narrowest = worst_eyes(entries)
    except (spice.SpiceError, measure.MeasureError, waves.WaveError, blocks.BlockError,
            model.ModelError, channel.ChannelError, training.TrainingError) as error:
        log(f"model: {error}")
        return 1
    for entry in entries:
        phase = entry.eye
        slicers = " ".join(f"{name} {entry.codes.ref[name]:+d}" for name in model.SLICERS)
        log(f"model: {entry.name} at dqs code {phase.code} ({phase.where_ui:+.3f} UI from the eye centre), "
            f"slicer codes {slicers}: {phase.height * 1e3:.2f} mV by {phase.width_ui:.4f} UI, "
            f"h1 {phase.h1 * 1e3:.1f} mV applied as {phase.h1_applied * 1e3:.1f} mV, "
            f"widest opening {phase.heights.max() * 1e3:.1f} mV")
    log(f"model: lowest eye {lowest.eye.height * 1e3:.2f} mV at {lowest.name}, narrowest eye "
        f"{narrowest.eye.width_ui:.4f} UI at {narrowest.name}, of {len(entries)} eyes")
    if args.params:
        params.save(args.params, note=f"Generated by krivt/model_bench.py (make model-params) from block runs "
                                      f"at {params.corner} on commit {circuits_commit()}; do not edit")
    if args.plot:
        eye_plot(lowest.eye, params, args.plot, lowest.lane)
    log(f"model: eye at 1e-12 is an estimate with {params.noise * 1e3:g} mV rms noise and "
        f"{params.jitter * 1e12:g} ps rms DQ-to-DQS jitter")
    print(f"eye_height_mv = {lowest.eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {narrowest.eye.width_ui:.4f}", flush=True)

    # A closed eye has no height to hold the AMI model to, so ami_error_pct stays unprinted and
    # its row fails as not measured, while the eye rows above are still judged.
    if lowest.eye.height <= 0:
        log(f"model: the model's eye at {lowest.name} is closed, so the AMI model's eye height has nothing "
            "to be compared with")
        log_cpu(log, begin)
        return 0
    try:
        ami_eye = ami.eye(params, lowest.codes, lowest.eye.odd)
        error_pct = ami_error_pct(ami_eye.height, lowest.eye.height)
    except (ami.AmiError, model.ModelError) as error:
        log(f"model: AMI model: {error}")
        return 1
    log(f"model: AMI model eye at the codes of {lowest.name} {ami_eye.height * 1e3:.2f} mV by "
        f"{ami_eye.width_ui:.4f} UI, h1 applied as {ami_eye.h1_applied * 1e3:.2f} mV")
    print(f"ami_error_pct = {error_pct:.3f}")
    log_cpu(log, begin)
    return 0


def log_cpu(log, begin):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"model: {time.process_time() - begin:.0f} s of Python and {children.ru_utime + children.ru_stime:.0f} s "
        "of ngspice and Icarus CPU")


def ami_error_pct(ami_height, model_height):
    """Magnitude of the AMI model's eye height error against the model's, in %."""
    if not (math.isfinite(ami_height) and math.isfinite(model_height)) or model_height <= 0:
        raise model.ModelError(f"no error figure for eye heights {ami_height} (AMI) and {model_height} (model)")
    return 100 * abs(ami_height - model_height) / model_height


if __name__ == "__main__":
    sys.exit(main())
