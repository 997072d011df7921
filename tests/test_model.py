import dataclasses
import itertools
import json
import math
import pathlib
import time

import numpy as np
import pytest
from scipy.stats import norm

from krivt import blocks, channel, model, prbs

UI = 625e-12
CASE = pathlib.Path(__file__).parent / "cases" / "model_typical.json"
LEVELS = [0.05 * step for step in range(-6, 7)]
TRIM_STEP = 1.75e-12


def linear(gain, offset, levels=LEVELS):
    """Skews of a linear converter of `gain` V/s whose threshold lies `offset` above VREF."""
    return [(level - offset) / gain for level in levels]


def make_params(gain=1.6e9, offset=-4e-3, offset_gain2=-7e-3, gain2_ratio=2.0, **changes):
    fields = dict(corner="typical", vddq=1.2, vref=0.84, term_ohm=60.0,
                  strobe_curve=[700e-12 + 40e-12 * code for code in range(32)],
                  odd_curve=[700e-12 + 40e-12 * code for code in range(32)],
                  eye_centre=405e-12, levels=LEVELS, skew=linear(gain, offset), levels_gain2=LEVELS,
                  skew_gain2=linear(gain * gain2_ratio, offset_gain2),
                  trim_skew=[TRIM_STEP * code for code in range(-63, 64)])
    fields.update(changes)
    return model.Params(**fields)


def memory(part, gain=1.6e9):
    """Skew memory that holds `part` of the last sample on a linear converter of `gain` V/s."""
    return [part / gain]


def codes(dqs=0, trim=0, h1=0, **changes):
    ref = {"ep": trim + h1, "em": trim - h1, "op": trim + h1, "om": trim - h1}
    return model.Codes(dqs=dqs, ref=ref, **changes)


# a synthetic channel: one main cursor and an h1, nothing else

def synthetic_pulse(main=0.2, h1=0.04, centre=2e-9, width=UI):
    t = np.arange(0, 20e-9, 1e-12)
    v = np.zeros_like(t)
    for level, middle in ((main, centre), (h1, centre + UI)):
        v += level * np.clip(1 - np.abs(t - middle) / width, 0, None)
    return t, v, np.gradient(v, 1e-12)


@pytest.fixture
def synthetic(monkeypatch):
    def install(**shape):
        t, v, slope = synthetic_pulse(**shape)
        monkeypatch.setattr(model, "pulse", lambda ui, vddq, term: (t, v, slope))
        monkeypatch.setattr(model, "eye_timing", lambda ui: 2e-9)
    return install


# parameters

def test_params_round_trip(tmp_path):
    original = make_params(noise=3e-3, memory_levels=[-0.2, 0.0], memory=[1e-11, 2e-11], lag_rise=5e-12)
    path = tmp_path / "params.json"
    original.save(path, note="test")
    assert json.loads(path.read_text())["generated"] == "test"
    assert model.Params.load(path) == original


def test_params_reject_garbled_input(tmp_path):
    for bad in (dict(strobe_curve=[0.0] * 31), dict(odd_curve=[0.0] * 33),
                dict(trim_skew=[0.0] * 126), dict(trim_skew=[1e-12] * 127),
                dict(skew=linear(1.6e9, 0.0)[:-1]), dict(levels=LEVELS[::-1]),
                dict(levels=[0.01 + level for level in LEVELS[6:]], skew=linear(1.6e9, 0.0, LEVELS[6:])),
                dict(levels_gain2=LEVELS[:8], skew_gain2=linear(3.2e9, 0.0, LEVELS[:8])),
                dict(skew=[-value for value in linear(1.6e9, 0.0)]), dict(memory=[1e-11, 2e-11]),
                dict(memory_levels=[0.1, 0.0], memory=[1e-11, 2e-11]), dict(memory=[math.inf]),
                dict(lag_rise=400e-12), dict(lag_fall=math.nan), dict(term_ohm=-60.0)):
        with pytest.raises(model.ModelError):
            make_params(**bad)
    path = tmp_path / "params.json"
    data = dataclasses.asdict(make_params())
    data["unknown"] = 1
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Params.load(path)
    del data["unknown"], data["skew"]
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        model.Params.load(path)


def test_replace_makes_a_case():
    shifted = dataclasses.replace(make_params(), strobe_curve=[code * 40e-12 for code in range(32)])
    assert shifted.strobe_curve[1] == pytest.approx(40e-12)


def test_committed_case_loads():
    params = model.Params.load(CASE)
    assert params.corner == "typical"
    assert "Generated" in json.loads(CASE.read_text())["generated"]
    assert 0 < params.strobe_curve[0] < params.strobe_curve[31]
    assert params.shift(-63) < 0 < params.shift(63)


# converter curve and thresholds

def test_threshold_sign_and_gain2():
    params = make_params()
    assert params.threshold(10) - params.threshold(0) == pytest.approx(1.6e9 * 10 * TRIM_STEP)
    assert params.threshold(-10) < params.threshold(0)
    assert params.shift(10, gain2=True) == pytest.approx(3.2e9 * 10 * TRIM_STEP)
    assert params.threshold(0, gain2=True) == pytest.approx(0.84 - 7e-3)
    assert (params.offset, params.offset_gain2) == (pytest.approx(-4e-3), pytest.approx(-7e-3))
    assert params.gain == pytest.approx(1.6e9)
    assert params.gain2_ratio == pytest.approx(2.0)
    assert params.step == pytest.approx(1.6e9 * TRIM_STEP)
    with pytest.raises(model.ModelError):
        params.shift(64)


def compressed(level):
    """A converter that works from VREF - 200 mV up, steeper above VREF + 100 mV, and gives the
    same skew for every level below its working span."""
    if level < -0.2:
        return -0.2 / 1.6e9
    if level > 0.1:
        return 0.1 / 1.6e9 + (level - 0.1) / 1.2e9
    return level / 1.6e9


def test_large_signal_curve_known_answer():
    params = make_params(skew=[compressed(level) for level in LEVELS])
    # inside the span the curve and its inverse agree
    assert params.level_at(compressed(0.05)) == pytest.approx(0.05)
    assert params.level_at(compressed(0.25)) == pytest.approx(0.25)
    assert params.input_referred(0.17) == pytest.approx(0.17)
    # above the span the last segment goes on, below it the converter tells nothing apart
    assert params.level_at(compressed(0.25) + 10e-12) == pytest.approx(0.25 + 1.2e9 * 10e-12)
    assert params.input_referred(-0.28) == pytest.approx(-0.2)
    assert params.input_referred(-0.21) == pytest.approx(-0.2)
    # without clipping a threshold is extrapolated along the last working segment
    assert params.level_at(-0.25 / 1.6e9) == pytest.approx(-0.25)
    # a trim delay moves the threshold by the local gain
    trimmed = dataclasses.replace(params, trim_skew=[code * 80e-12 / 63 for code in range(-63, 64)])
    assert trimmed.shift(63) == pytest.approx(0.1 + 1.2e9 * (80e-12 - 0.1 / 1.6e9))
    assert trimmed.shift(-63) == pytest.approx(-1.6e9 * 80e-12)


def test_gain2_curve_from_the_span_it_serves():
    # Gain 2 flattens about VREF; its threshold comes from the levels it serves.
    skews = [(level + 0.006) / 3.2e9 if level >= 0.1 else 0.106 / 3.2e9 - (0.1 - level) / 40e9
             for level in LEVELS]
    params = make_params(skew_gain2=skews)
    assert params.offset_gain2 == pytest.approx(-0.006)
    assert params.gain2_ratio == pytest.approx(2.0)
    assert params.threshold(20, gain2=True) - params.threshold(0, gain2=True) == pytest.approx(
        3.2e9 * 20 * TRIM_STEP)


# placing the sampling instant

def test_place_known_answer(monkeypatch):
    monkeypatch.setattr(model, "eye_timing", lambda ui: 1.7e-9)
    params = make_params(eye_centre=400e-12)
    shift, instant, where = model.place(params, 400e-12 + 2 * UI + 50e-12)
    assert shift == 2 and where == pytest.approx(0.08) and instant == pytest.approx(1.75e-9)
    shift, instant, where = model.place(params, 400e-12 - 100e-12)
    assert shift == 0 and instant == pytest.approx(1.6e-9)


def test_phase_instant_takes_each_phase_curve():
    params = make_params(odd_curve=[720e-12 + 40e-12 * code for code in range(32)])
    assert model.phase_instant(params, 3) == pytest.approx(820e-12)
    assert model.phase_instant(params, 3, odd=True) == pytest.approx(840e-12)


# held levels and the opening on a sequence

def test_held_levels_known_answer(synthetic):
    synthetic(main=0.2, h1=0.04)
    params = make_params(vref=model.mid_level(make_params()))
    levels = model.held_levels(params, [1, 0, 0, 0], 2e-9)
    assert levels[1:] == pytest.approx([-0.16, -0.24, -0.24])
    # a tenth of the sample two bits before stays on the plate
    levels = model.held_levels(dataclasses.replace(params, memory=memory(0.1)), [1, 0, 1, 0, 0], 2e-9)
    # bit 2 follows a 0 and sits two after the first bit, which follows the pattern's mean level
    assert levels[2] == pytest.approx(0.9 * 0.16 + 0.1 * (0.2 - 0.2 * 0.04))
    assert levels[3] == pytest.approx(0.9 * -0.16 + 0.1 * -0.16)
    assert levels[4] == pytest.approx(0.9 * -0.24 + 0.1 * 0.16)


def test_skew_memory_follows_the_level():
    params = make_params(offset=0.0, memory_levels=[-0.2, 0.0], memory=[50e-12, 10e-12])
    # below VREF the last sample moves the skew five times as much as at VREF
    assert params.held_skew(-0.2, 0.2) - params.held_skew(-0.2, -0.2) == pytest.approx(0.4 * 50e-12)
    assert params.held_skew(0.0, 0.2) - params.held_skew(0.0, -0.2) == pytest.approx(0.4 * 10e-12)
    assert params.held_skew(-0.1, -0.1) == pytest.approx(-0.1 / 1.6e9)
    # beyond the memory levels the nearest one holds
    assert params.held_skew(0.25, 0.35) - params.held_skew(0.25, 0.25) == pytest.approx(0.1 * 10e-12)
    assert params.level_memory == pytest.approx(10e-12 * 1.6e9)


def test_held_levels_lag_by_the_slope_direction(synthetic):
    synthetic(main=0.2, h1=0.0)
    params = make_params(vref=model.mid_level(make_params()), lag_rise=10e-12, lag_fall=30e-12)
    # 100 ps after the peak a lone 1 falls at 0.64 mV/ps, its own pulse and the next bit's
    instant = 2e-9 + 100e-12
    slope = 2 * 0.2 / UI
    levels = model.held_levels(params, [0, 1, 0, 0], instant)
    assert levels[1] == pytest.approx(0.2 * 0.84 + 30e-12 * slope - 0.2 * 0.16)
    still = model.held_levels(dataclasses.replace(params, lag_rise=0.0, lag_fall=0.0), [0, 1, 0, 0], instant)
    assert levels[1] - still[1] == pytest.approx(30e-12 * slope)
    rising = model.held_levels(params, [1, 0, 1, 1], instant)
    assert rising[1] - model.held_levels(dataclasses.replace(params, lag_rise=0.0), [1, 0, 1, 1], instant)[1] \
        == pytest.approx(-10e-12 * slope)


def test_sequence_opening_known_answer(synthetic):
    synthetic(main=0.2, h1=0.04)
    params = make_params(vref=model.mid_level(make_params()), offset=0.0, trim_skew=[
        0.04 / 1.6e9 * code / 63 for code in range(-63, 64)])
    bits = prbs.prbs7(200)
    assert model.sequence_opening(params, bits, 2e-9, 63, -63, first=20) == pytest.approx(400.0, abs=0.01)
    assert model.sequence_opening(params, bits, 2e-9, 0, 0, first=20) == pytest.approx(320.0, abs=0.01)
    # h1 applied with the wrong sign doubles its harm
    assert model.sequence_opening(params, bits, 2e-9, -63, 63, first=20) == pytest.approx(240.0, abs=0.01)


def test_sequence_opening_rejects_garbled_input(synthetic):
    synthetic()
    params = make_params()
    with pytest.raises(model.ModelError):
        model.sequence_opening(params, [], 2e-9, 0, 0)
    with pytest.raises(model.ModelError):
        model.sequence_opening(params, [0, 1, 2, 1], 2e-9, 0, 0, first=1)
    with pytest.raises(model.ModelError):
        model.sequence_opening(params, [1] * 10, 2e-9, 0, 0, first=1)
    with pytest.raises(model.ModelError):
        model.sequence_opening(params, [0, 1, 0], 2e-9, 0, 0, first=0)


# the lane comparison

def curved_params(**changes):
    return make_params(skew=[compressed(level) for level in LEVELS], offset=0.0,
                       vref=model.mid_level(make_params()), **changes)


def conversions_for(params, levels, bits, codes_used):
    """Lane conversions whose skews the curve gives for known held levels."""
    found = []
    for index in range(1, len(bits)):
        phase = "eo"[index % 2]
        skews = [float(params.skew_at(levels[index])) - params.trim_delay(codes_used.ref[phase + sign])
                 for sign in "pm"]
        found.append((phase, *skews, index))
    return found


def test_lane_openings_known_answer(synthetic):
    synthetic(main=0.2, h1=0.04)
    params = curved_params()
    bits = prbs.prbs7(150)
    instant = 2e-9
    trained = codes(h1=14)
    levels = model.held_levels(params, bits, instant)
    found = conversions_for(params, levels, bits, trained)
    transistor, modelled = model.lane_openings(params, trained, bits, found, {"e": instant, "o": instant})
    threshold = float(params.level_at(params.trim_delay(14)))
    # The ones sit at 200 mV with 40 mV of h1 and the plus and minus thresholds at +/-39.2 mV. The
    # zeros after a 0, at -240 mV, read at the working span's end, -200 mV, and set the opening.
    assert threshold == pytest.approx(0.0392)
    assert transistor == pytest.approx(modelled, abs=1e-6)
    assert transistor == pytest.approx(1e3 * ((0.16 + threshold) - (-0.2 + threshold)), abs=0.5)
    # the transistor's skews 10 ps later than the curve's read higher at the local gain
    later = [(phase, plus + 10e-12, minus + 10e-12, index) for phase, plus, minus, index in found]
    moved, _ = model.lane_openings(params, trained, bits, later, {"e": instant, "o": instant})
    assert moved - transistor == pytest.approx(1e3 * 10e-12 * (1.2e9 - 1.6e9), abs=0.5)


def test_lane_openings_hold_the_memory_below_vref(synthetic):
    synthetic(main=0.2, h1=0.04)
    params = curved_params(memory_levels=[-0.2, 0.0], memory=[60e-12, 0.0])
    bits = prbs.prbs7(150)
    trained = codes(h1=14)
    skews = model.held_skews(params, bits, 2e-9)
    found = []
    for index in range(1, len(bits)):
        phase = "eo"[index % 2]
        found.append((phase, *(float(skews[index]) - params.trim_delay(trained.ref[phase + sign])
                               for sign in "pm"), index))
    transistor, modelled = model.lane_openings(params, trained, bits, found, {"e": 2e-9, "o": 2e-9})
    # A zero at -240 mV two bits after a one at +240 mV reads 60 ps/V x 480 mV higher than the
    # curve's flat end, and sets the opening.
    largest_zero = float(params.level_at(-0.2 / 1.6e9 + 60e-12 * 0.48)) + 0.0392
    assert transistor == pytest.approx(modelled, abs=1e-6)
    assert transistor == pytest.approx(1e3 * ((0.16 + 0.0392) - largest_zero), abs=0.5)


def test_lane_openings_follow_the_bit_before(synthetic):
    synthetic(main=0.2, h1=0.04)
    params = curved_params()
    bits = prbs.prbs7(150)
    trained = codes(h1=14)
    found = conversions_for(params, model.held_levels(params, bits, 2e-9), bits, trained)
    swapped = [(phase, minus, plus, index) for phase, plus, minus, index in found]
    right, _ = model.lane_openings(params, trained, bits, found, {"e": 2e-9, "o": 2e-9})
    wrong, _ = model.lane_openings(params, trained, bits, swapped, {"e": 2e-9, "o": 2e-9})
    # each bit read by the other slicer, 49 ps of trim the wrong way
    assert wrong == pytest.approx(261.2, abs=0.5)
    assert right == pytest.approx(360.0, abs=0.5)


def test_lane_openings_reject_garbled_input(synthetic):
    synthetic()
    params = curved_params()
    bits = prbs.prbs7(20)
    with pytest.raises(model.ModelError):
        model.lane_openings(params, codes(), bits, [("e", 1e-12, 1e-12, 0)], {"e": 2e-9, "o": 2e-9})
    with pytest.raises(model.ModelError):
        model.lane_openings(params, codes(), [1] * 20, [("e", 1e-12, 1e-12, 5)], {"e": 2e-9, "o": 2e-9})
    with pytest.raises(KeyError):
        model.lane_openings(params, codes(), bits, [("x", 1e-12, 1e-12, 5)], {"e": 2e-9, "o": 2e-9})


# statistical eye

def test_level_cdf_tail():
    grid = (np.arange(6000) - 3000) * 0.1e-3
    cdf = model.level_cdf(0.1, [], 2e-3, grid)
    q = 7.034 * 2e-3
    assert np.interp(0.1 - q, grid, cdf) == pytest.approx(1e-12, rel=0.3)
    assert np.interp(0.1, grid, cdf) == pytest.approx(0.5, abs=0.01)
    # one ISI tap of 20 mV splits the level into two, half each
    cdf = model.level_cdf(0.1, [0.02], 1e-3, grid)
    assert np.interp(0.1, grid, cdf) == pytest.approx(0.5, abs=0.01)
    assert np.interp(0.09, grid, cdf) == pytest.approx(0.5, abs=0.01)
    assert np.interp(0.075, grid, cdf) < 1e-6


def brute_force(taps, slopes, spread, level):
    """Share of patterns whose noise-free ones' level lies below `level`, and of zeros above it."""
    below = above = 0
    patterns = list(itertools.product((-1, 1), repeat=len(taps) - 1))
    for rest in patterns:
        for main in (1, -1):
            bits = np.array((main, *rest), float)
            value = bits @ taps - spread * abs(bits @ slopes)
            if main == 1:
                below += value < level
            else:
                above += value > level
    return below / len(patterns), above / len(patterns)


@pytest.mark.parametrize("spread", [10e-12, -10e-12])
def test_pattern_cdfs_against_every_pattern(spread):
    # eight taps: the main one, six counted by their slopes and one through the cosine product
    taps = np.array([0.1, 0.02, -0.015, 0.01, 0.008, -0.006, 0.004, 0.003])
    slopes = np.array([0.2e9, 1.0e9, -0.8e9, 0.6e9, 0.5e9, -0.4e9, 0.3e9, 0.01e9])
    grid = (np.arange(6000) - 3000) * 0.1e-3
    ones, zeros = model.pattern_cdfs(taps, slopes, spread, 0.2e-3, grid)
    for level in (0.07, 0.09, 0.11, -0.09, -0.12):
        below, above = brute_force(taps, slopes, spread, level)
        index = int(np.searchsorted(grid, level))
        assert ones[index] == pytest.approx(below, abs=0.01)
        assert zeros[index] == pytest.approx(above, abs=0.01)
    # a lagging fall and a quicker rise pull both levels down by the same slope term
    if spread > 0:
        assert ones[int(np.searchsorted(grid, 0.1))] > 0.5 and zeros[int(np.searchsorted(grid, -0.1))] < 0.5


MID = 1.2 * (1 - 30 / 101)


def centred_params(**changes):
    fields = dict(jitter=0.0, eye_centre=700e-12 - 2 * UI, vref=MID, offset=0.0)
    fields.update(changes)
    return make_params(**fields)


def test_statistical_eye_known_answer(synthetic):
    synthetic(main=0.1, h1=0.0)
    eye, eyes = model.statistical_eye(centred_params(), codes())
    # 2 (main - Q(1e-12) sigma) at the centre, and the triangle's ISI closes it at 0.43 UI each side
    assert eye.height == pytest.approx(2 * (0.1 - 7.034 * 2e-3), abs=0.5e-3)
    assert eye.width_ui == pytest.approx(2 * (1 - 7.034 * 0.02) / 2, abs=0.01)
    assert eye.code == 0 and len(eyes) == 2


def test_statistical_eye_height_about_the_threshold(synthetic):
    synthetic(main=0.1, h1=0.0)
    centred, _ = model.statistical_eye(centred_params(), codes())
    for shift in (10e-3, -10e-3):
        moved, _ = model.statistical_eye(centred_params(vref=MID + shift), codes())
        assert moved.threshold == pytest.approx(shift)
        assert moved.height == pytest.approx(centred.height - 20e-3, abs=0.3e-3)
    # an offset that the trained trim cancels costs nothing but what is left over
    trimmed, _ = model.statistical_eye(centred_params(offset=-8.4e-3), codes(trim=3))
    assert trimmed.threshold == pytest.approx(-8.4e-3 + 1.6e9 * 3 * TRIM_STEP)
    assert trimmed.height == pytest.approx(centred.height - 2 * abs(trimmed.threshold), abs=0.3e-3)


def test_statistical_eye_holds_memory_and_lag(synthetic):
    synthetic(main=0.1, h1=0.0)
    base, _ = model.statistical_eye(centred_params(), codes())
    held, _ = model.statistical_eye(centred_params(memory=memory(0.1)), codes())
    # a tenth of the main cursor moves to the bit two before, so the worst level comes with half
    # of the patterns
    assert held.height == pytest.approx(2 * (0.09 - 0.01 - norm.isf(2e-12) * 2e-3), abs=0.5e-3)
    # where every cursor is on a straight part of its triangle, a common lag moves the eye later
    late, _ = model.statistical_eye(centred_params(lag_rise=30e-12, lag_fall=30e-12), codes())
    for offset in (0.2, -0.3):
        assert np.interp(offset + 30e-12 / UI, late.offsets_ui, late.heights) == pytest.approx(
            np.interp(offset, base.offsets_ui, base.heights), abs=0.5e-3)
    # a rise quicker than the fall costs the levels that move as they are sampled
    split, _ = model.statistical_eye(centred_params(lag_rise=0.0, lag_fall=60e-12), codes())
    mean, _ = model.statistical_eye(centred_params(lag_rise=30e-12, lag_fall=30e-12), codes())
    assert split.width_ui < mean.width_ui - 0.02


def test_statistical_eye_takes_the_worse_phase_in_either_order(synthetic):
    synthetic(main=0.1, h1=0.0)
    centre = [700e-12] * 32
    late = [700e-12 + 0.2 * UI] * 32
    for even, odd, worse in ((centre, late, True), (late, centre, False)):
        eye, eyes = model.statistical_eye(centred_params(strobe_curve=even, odd_curve=odd), codes())
        assert eye.odd == worse
        assert eye.height == min(phase.height for phase in eyes)
        assert eye.where_ui == pytest.approx(0.2, abs=1e-9)


def test_statistical_eye_jitter_and_noise_close_it(synthetic):
    synthetic(main=0.1, h1=0.0)
    quiet, _ = model.statistical_eye(centred_params(noise=1e-3), codes())
    noisy, _ = model.statistical_eye(centred_params(jitter=20e-12, noise=4e-3), codes())
    assert noisy.height < quiet.height - 25e-3
    assert noisy.width_ui < quiet.width_ui - 0.1


def test_open_width():
    offsets = np.linspace(-0.5, 0.5, 11)
    heights = 0.1 - np.abs(offsets) * 0.4
    assert model.open_width(offsets, heights) == pytest.approx(0.5)
    # a second opening away from the centre is not counted
    heights = np.where(offsets > 0.35, 0.05, heights)
    assert model.open_width(offsets, heights) == pytest.approx(0.5)
    # the span about another instant
    fine = np.linspace(-0.5, 0.5, 101)
    late = np.where(fine > 0, 0.05 - np.abs(fine - 0.25) * 0.4, -0.01)
    assert model.open_width(fine, late, at=0.25) == pytest.approx(0.25)
    assert model.open_width(fine, late, at=0.0) == 0.0
    assert model.open_width(offsets, -np.ones(11)) == 0.0
    with pytest.raises(model.ModelError):
        model.open_width(offsets, np.ones(11))
    with pytest.raises(model.ModelError):
        model.open_width(offsets, heights[:5])


# bit-level lane

def centre_code(params):
    return int(np.argmin([abs(model.place(params, instant)[2]) for instant in params.strobe_curve]))


@pytest.fixture(scope="module")
def typical():
    params = make_params()
    k, cursor, _ = model.taps(params, model.eye_timing(UI))
    h1 = round(float(cursor[k == 1][0]) / params.step)
    trim = round(-params.offset / params.step)
    return params, codes(dqs=centre_code(params), trim=trim, h1=h1)


def test_prbs_lane_is_error_free_and_deterministic(typical):
    params, chosen = typical
    lane = model.Lane(params, seed=7)
    words = [lane.word(chosen) for _ in range(100)]
    result = prbs.compare(prbs.serialize(words), skip=64)
    assert result.bit_errors == 0 and result.bits_compared > 1500
    again = model.Lane(params, seed=7)
    assert [again.word(chosen) for _ in range(100)] == words


def test_seeds_differ_where_noise_decides(typical):
    _, chosen = typical
    near = dataclasses.replace(chosen, cal=True, ref={name: 0 for name in model.SLICERS})
    balanced = make_params(offset=0.0)
    lane_a, lane_b = model.Lane(balanced, seed=1), model.Lane(balanced, seed=2)
    first = [lane_a.word(near) for _ in range(20)]
    second = [lane_b.word(near) for _ in range(20)]
    assert first != second
    ones = sum(bin(word).count("1") for word in first)
    assert 100 < ones < 220


def test_calibration_follows_offset_and_trim_sign():
    params = make_params(offset=10e-3)
    lane = model.Lane(params, seed=3)
    cal = model.Codes(dqs=0, ref={name: 0 for name in model.SLICERS}, cal=True)
    assert all(lane.word(cal) == 0 for _ in range(10))
    # -6 codes lower the threshold by 16.8 mV, below VREF
    lower = model.Codes(dqs=0, ref={name: -6 for name in model.SLICERS}, cal=True)
    lane = model.Lane(params, seed=3)
    assert all(lane.word(lower) == 0xFFFF for _ in range(10))
    # at gain 2 the step doubles, so -3 codes do the same
    lower2 = model.Codes(dqs=0, ref={name: -3 for name in model.SLICERS}, cal=True, gain2=True)
    lane = model.Lane(make_params(offset_gain2=10e-3), seed=3)
    assert all(lane.word(lower2) == 0xFFFF for _ in range(10))


def test_force_selects_one_slicer():
    params = make_params()
    ref = {"ep": 63, "em": -63, "op": 63, "om": -63}
    for force, expected in ((0b01, 0), (0b10, 0xFFFF)):
        lane = model.Lane(params, seed=1)
        words = [lane.word(model.Codes(dqs=0, ref=ref, force=force, cal=True)) for _ in range(5)]
        assert words == [expected] * 5
    # 0b00 and 0b11: a 1 selects plus (a 0), a 0 selects minus (a 1): the output alternates
    for force in (0b00, 0b11):
        lane = model.Lane(params, seed=1)
        words = [lane.word(model.Codes(dqs=0, ref=ref, force=force, cal=True)) for _ in range(5)]
        assert all(word in (0x5555, 0xAAAA) for word in words)


def test_even_phase_on_even_bits(typical):
    params, chosen = typical
    lane = model.Lane(params, seed=1, offsets_mv={"op": 500.0, "om": 500.0})
    words = [lane.word(chosen) for _ in range(20)]
    assert all(word & 0xAAAA == 0 for word in words)
    assert any(word & 0x5555 for word in words)


def test_own_offset_sign():
    params = make_params(offset=0.0)
    cal = model.Codes(dqs=0, ref={name: 0 for name in model.SLICERS}, cal=True, force=0b01)
    high = model.Lane(params, seed=1, offsets_mv={"ep": 10.0, "op": 10.0})
    low = model.Lane(params, seed=1, offsets_mv={"ep": -10.0, "op": -10.0})
    assert [high.word(cal) for _ in range(5)] == [0] * 5
    assert [low.word(cal) for _ in range(5)] == [0xFFFF] * 5


def test_lane_holds_the_converter_memory(typical):
    params, chosen = typical
    # with most of the last sample left on the plate, every level sits near the one before it
    lane = model.Lane(dataclasses.replace(params, memory=memory(0.45), noise=0.0, jitter=0.0), seed=1)
    words = [lane.word(chosen) for _ in range(40)]
    assert prbs.compare(prbs.serialize(words), skip=64).bit_errors > 20
    lane = model.Lane(dataclasses.replace(params, memory=memory(0.02)), seed=1)
    words = [lane.word(chosen) for _ in range(40)]
    assert prbs.compare(prbs.serialize(words), skip=64).bit_errors == 0


def test_code_change_shows_after_the_latency(typical):
    params, chosen = typical
    closed = dataclasses.replace(chosen, cal=True, ref={name: 63 for name in model.SLICERS})
    lane = model.Lane(params, seed=1)
    for _ in range(5):
        lane.word(chosen)
    words = [lane.word(closed) for _ in range(4)]
    assert words[0] != 0 and words[1] != 0 and words[2] == 0 and words[3] == 0
    lane = model.Lane(dataclasses.replace(params, latency_words=0), seed=1)
    lane.word(chosen)
    assert lane.word(closed) == 0


def test_zeros_and_stuck_lanes(typical):
    params, chosen = typical
    assert {model.Lane(params, data="zeros").word(chosen) for _ in range(3)} == {0}
    for level, word in ((0, 0), (1, 0xFFFF)):
        lane = model.Lane(params, stuck=level)
        assert [lane.word(chosen) for _ in range(3)] == [word] * 3


def test_narrow_eye_makes_errors_off_centre(typical):
    params, chosen = typical
    narrow = dataclasses.replace(params, open_ui=0.5)
    off = dataclasses.replace(chosen, dqs=(chosen.dqs + 6) % 32)
    where = abs(model.place(params, params.strobe_curve[off.dqs])[2])
    assert where > 0.25
    lane = model.Lane(narrow, seed=1)
    words = [lane.word(off) for _ in range(40)]
    assert prbs.compare(prbs.serialize(words), skip=64).bit_errors > 50
    lane = model.Lane(narrow, seed=1)
    words = [lane.word(chosen) for _ in range(40)]
    assert prbs.compare(prbs.serialize(words), skip=64).bit_errors == 0


def test_lane_rejects_garbled_input(typical):
    params, chosen = typical
    with pytest.raises(model.ModelError):
        model.Lane(params, data="prbs15")
    with pytest.raises(model.ModelError):
        model.Lane(params, stuck=2)
    with pytest.raises(model.ModelError):
        model.Lane(params, offsets_mv={"xp": 1.0})
    lane = model.Lane(params)
    for bad in (dataclasses.replace(chosen, dqs=32), dataclasses.replace(chosen, force=4),
                dataclasses.replace(chosen, dqs=3.5),
                dataclasses.replace(chosen, ref={"ep": 64, "em": 0, "op": 0, "om": 0}),
                dataclasses.replace(chosen, ref={"ep": 0, "em": 0, "op": 0})):
        with pytest.raises(model.ModelError):
            lane.word(bad)


def test_word_is_fast(typical):
    params, chosen = typical
    lane = model.Lane(params, seed=1)
    lane.word(chosen)
    # CPU time, so that a loaded machine does not fail it
    begin = time.process_time()
    for _ in range(2000):
        lane.word(chosen)
    assert (time.process_time() - begin) / 2000 < 150e-6


# channel pieces

def test_pulse_matches_the_channel_model_at_its_termination():
    t, v, _ = model.pulse(UI, 1.2, 60.0)
    t_ref, v_ref = channel.pulse_response(UI)
    assert np.abs(v - v_ref).max() < 1e-9
    assert v.max() == pytest.approx(v_ref.max())
    # a higher termination raises the swing
    assert model.pulse(UI, 1.2, 70.0)[1].max() > 1.05 * v.max()


def test_dc_and_mid_levels():
    assert model.dc_level(60.0) == pytest.approx(60 / 101)
    assert model.mid_level(make_params()) == pytest.approx(1.2 * (1 - 30 / 101))


def test_characterise_maps_the_block_figures(monkeypatch):
    from krivt import spice

    strobe = blocks.StrobeLine(even=[2e-9 + 40e-12 * code for code in range(32)],
                               odd=[2.01e-9 + 40e-12 * code for code in range(32)], hold=2, misfit=0.0)
    converter = blocks.Converter(levels=LEVELS, skew=linear(1.5e9, -3e-3), levels_gain2=LEVELS,
                                 skew_gain2=linear(2.85e9, -5e-3), lag_rise=4e-12, lag_fall=9e-12,
                                 memory_levels=[-0.2, 0.0, 0.2], memory=[4e-11, 2e-11, 1e-11],
                                 vref=0.842, term_ohm=60.0, clock_to_sample={"e": 150e-12, "o": 160e-12})
    skews = [1.7e-12 * code for code in range(-63, 64)]
    asked = []

    def figures(setting, log, ui):
        asked.append(ui)
        return blocks.Figures(strobe=strobe, converter=converter, trim_skew=skews,
                              even=[delay + 150e-12 for delay in strobe.even],
                              odd=[delay + 160e-12 for delay in strobe.odd])

    monkeypatch.setattr(blocks, "characterise", figures)
    corner = spice.Corner(name="typical", process="tt", vdd=1.2, temp=27.0, params={"vddq": 1.2})
    setting = spice.Setting(corner, pathlib.Path("h"), pathlib.Path("n"), pathlib.Path("r"))
    params = model.characterise(setting)
    assert asked == [UI] and params.ui == UI
    assert params.shift(10) == pytest.approx(1.5e9 * 17e-12)
    assert params.shift(-10) == pytest.approx(-1.5e9 * 17e-12)
    assert params.strobe_curve[31] == pytest.approx(2.15e-9 + 31 * 40e-12)
    assert params.odd_curve[0] == pytest.approx(2.17e-9)
    assert params.eye_centre == pytest.approx(
        channel.edge_crossing() + channel.best_sample_offset(UI) - channel.strobe_crossing(UI))
    assert params.offset == pytest.approx(-3e-3) and params.gain2_ratio == pytest.approx(1.9)
    assert (params.lag_rise, params.lag_fall) == (4e-12, 9e-12)
    assert (params.memory_levels, params.memory) == ([-0.2, 0.0, 0.2], [4e-11, 2e-11, 1e-11])

    # at 2 Gb/s the blocks run at 500 ps, and the eye centre moves with the channel's pulse
    fast = model.characterise(setting, ui=500e-12)
    assert asked[-1] == 500e-12 and fast.ui == 500e-12
    assert fast.eye_centre == pytest.approx(
        channel.edge_crossing() + channel.best_sample_offset(500e-12) - channel.strobe_crossing(500e-12))
