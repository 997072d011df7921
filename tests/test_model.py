import dataclasses
import json
import math
import pathlib
import time

import numpy as np
import pytest

from krivt import channel, model, prbs

UI = 625e-12
CASE = pathlib.Path(__file__).parent / "cases" / "model_typical.json"


def make_params(**changes):
    fields = dict(corner="typical", vddq=1.2, vref=0.84, term_ohm=60.0,
                  strobe_curve=[700e-12 + 40e-12 * code for code in range(32)], odd_offset=0.0,
                  eye_centre=405e-12, offset=-4e-3, offset_gain2=-7e-3, gain=1.6e9, gain2_ratio=2.0,
                  trim=[2.8e-3 * code for code in range(-63, 64)])
    fields.update(changes)
    return model.Params(**fields)


def codes(dqs=0, trim=0, h1=0, **changes):
    ref = {"ep": trim + h1, "em": trim - h1, "op": trim + h1, "om": trim - h1}
    return model.Codes(dqs=dqs, ref=ref, **changes)


@pytest.fixture
def params():
    base = make_params()
    eye_code = model.nearest_code(base)
    return base, eye_code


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
    original = make_params(noise=3e-3)
    path = tmp_path / "params.json"
    original.save(path, note="test")
    assert json.loads(path.read_text())["generated"] == "test"
    assert model.Params.load(path) == original


def test_params_reject_garbled_input(tmp_path):
    with pytest.raises(model.ModelError):
        make_params(strobe_curve=[0.0] * 31)
    with pytest.raises(model.ModelError):
        make_params(trim=[0.0] * 126)
    with pytest.raises(model.ModelError):
        make_params(gain=-1.0)
    path = tmp_path / "params.json"
    data = dataclasses.asdict(make_params())
    data["unknown"] = 1
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Params.load(path)
    del data["unknown"], data["gain"]
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        model.Params.load(path)


def test_replace_makes_a_case():
    shifted = dataclasses.replace(make_params(), strobe_curve=[code * 40e-12 for code in range(32)])
    assert shifted.strobe_curve[1] == pytest.approx(40e-12)


def test_threshold_sign_and_gain2():
    params = make_params()
    assert params.threshold(10) - params.threshold(0) == pytest.approx(28e-3)
    assert params.threshold(-10) < params.threshold(0)
    assert params.shift(10, gain2=True) == pytest.approx(56e-3)
    assert params.threshold(0, gain2=True) == pytest.approx(0.84 - 7e-3)
    with pytest.raises(model.ModelError):
        params.shift(64)


def test_committed_case_loads():
    params = model.Params.load(CASE)
    assert params.corner == "typical"
    assert "Generated" in json.loads(CASE.read_text())["generated"]
    assert 0 < params.strobe_curve[0] < params.strobe_curve[31]
    assert params.trim[0] < 0 < params.trim[-1]


# placing the sampling instant

def test_place_known_answer(monkeypatch):
    monkeypatch.setattr(model, "eye_timing", lambda ui: 1.7e-9)
    params = make_params(eye_centre=400e-12)
    shift, instant, where = model.place(params, 400e-12 + 2 * UI + 50e-12)
    assert shift == 2 and where == pytest.approx(0.08) and instant == pytest.approx(1.75e-9)
    shift, instant, where = model.place(params, 400e-12 - 100e-12)
    assert shift == 0 and instant == pytest.approx(1.6e-9)


def test_nearest_code_picks_the_smallest_error_in_either_order():
    curve = [100e-12 * code for code in range(32)]
    params = make_params(strobe_curve=curve, eye_centre=410e-12)
    assert model.nearest_code(params) == 4
    params = make_params(strobe_curve=curve[::-1], eye_centre=410e-12)
    assert model.nearest_code(params) == 27
    assert abs(model.place(params, params.strobe_curve[model.nearest_code(params)])[2]) == pytest.approx(
        10e-12 / UI)


def test_trained_codes():
    params = make_params(offset=-8.4e-3)
    assert model.trained_codes(params, 28e-3) == (3, 13, -7)
    assert model.trained_codes(make_params(offset=8.4e-3), 28e-3) == (-3, 7, -13)


# opening on a sequence

def test_sequence_opening_known_answer(synthetic):
    synthetic(main=0.2, h1=0.04)
    params = make_params()
    bits = prbs.prbs7(200)
    assert model.sequence_opening(params, bits, 2e-9, 0.04, first=20) == pytest.approx(400.0, abs=0.01)
    assert model.sequence_opening(params, bits, 2e-9, 0.0, first=20) == pytest.approx(320.0, abs=0.01)
    # h1 applied with the wrong sign doubles its harm
    assert model.sequence_opening(params, bits, 2e-9, -0.04, first=20) == pytest.approx(240.0, abs=0.01)


def test_sequence_opening_rejects_garbled_input(synthetic):
    synthetic()
    params = make_params()
    with pytest.raises(model.ModelError):
        model.sequence_opening(params, [], 2e-9, 0.0)
    with pytest.raises(model.ModelError):
        model.sequence_opening(params, [0, 1, 2, 1], 2e-9, 0.0, first=1)
    with pytest.raises(model.ModelError):
        model.sequence_opening(params, [1] * 10, 2e-9, 0.0, first=1)
    with pytest.raises(model.ModelError):
        model.sequence_opening(params, [0, 1, 0], 2e-9, 0.0, first=0)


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


MID = 1.2 * (1 - 30 / 101)


def test_statistical_eye_known_answer(synthetic):
    synthetic(main=0.1, h1=0.0)
    params = make_params(jitter=0.0, eye_centre=700e-12 - 2 * UI, vref=MID, offset=0.0)
    eye = model.statistical_eye(params)
    # 2 (main - Q(1e-12) sigma) at the centre, and the triangle's ISI closes it at 0.43 UI each side
    assert eye.height == pytest.approx(2 * (0.1 - 7.034 * 2e-3), abs=0.5e-3)
    assert eye.width_ui == pytest.approx(2 * (1 - 7.034 * 0.02) / 2, abs=0.01)
    assert eye.code == 0


def test_statistical_eye_height_about_the_threshold(synthetic):
    synthetic(main=0.1, h1=0.0)
    centred = model.statistical_eye(make_params(jitter=0.0, eye_centre=700e-12 - 2 * UI, vref=MID, offset=0.0))
    for shift in (10e-3, -10e-3):
        moved = model.statistical_eye(make_params(jitter=0.0, eye_centre=700e-12 - 2 * UI, vref=MID + shift,
                                                  offset=0.0))
        assert moved.threshold == pytest.approx(shift)
        assert moved.height == pytest.approx(centred.height - 20e-3, abs=0.3e-3)
    # an offset the trim cancels costs nothing but the half step left over
    trimmed = model.statistical_eye(make_params(jitter=0.0, eye_centre=700e-12 - 2 * UI, vref=MID,
                                                offset=-8.4e-3))
    assert trimmed.threshold == pytest.approx(0.0, abs=1e-9)
    assert trimmed.height == pytest.approx(centred.height, abs=0.3e-3)


def test_statistical_eye_jitter_and_noise_close_it(synthetic):
    synthetic(main=0.1, h1=0.0)
    quiet = model.statistical_eye(make_params(jitter=0.0, noise=1e-3, eye_centre=700e-12 - 2 * UI, vref=MID,
                                              offset=0.0))
    noisy = model.statistical_eye(make_params(jitter=20e-12, noise=4e-3, eye_centre=700e-12 - 2 * UI, vref=MID,
                                              offset=0.0))
    assert noisy.height < quiet.height - 25e-3
    assert noisy.width_ui < quiet.width_ui - 0.1


def test_open_width():
    offsets = np.linspace(-0.5, 0.5, 11)
    heights = 0.1 - np.abs(offsets) * 0.4
    assert model.open_width(offsets, heights) == pytest.approx(0.5)
    # a second opening away from the centre is not counted
    heights = np.where(offsets > 0.35, 0.05, heights)
    assert model.open_width(offsets, heights) == pytest.approx(0.5)
    assert model.open_width(offsets, -np.ones(11)) == 0.0
    with pytest.raises(model.ModelError):
        model.open_width(offsets, np.ones(11))
    with pytest.raises(model.ModelError):
        model.open_width(offsets, heights[:5])


# bit-level lane

def trained(params):
    eye = model.statistical_eye(params)
    trim, plus, minus = model.trained_codes(params, eye.h1)
    return model.Codes(dqs=eye.code, ref={"ep": plus, "em": minus, "op": plus, "om": minus})


@pytest.fixture(scope="module")
def typical():
    params = make_params()
    return params, trained(params)


def test_prbs_lane_is_error_free_and_deterministic(typical):
    params, chosen = typical
    lane = model.Lane(params, seed=7)
    words = [lane.word(chosen) for _ in range(100)]
    result = prbs.compare(prbs.serialize(words), skip=64)
    assert result.bit_errors == 0 and result.bits_compared > 1500
    again = model.Lane(params, seed=7)
    assert [again.word(chosen) for _ in range(100)] == words


def test_seeds_differ_where_noise_decides(typical):
    params, chosen = typical
    near = dataclasses.replace(chosen, cal=True, ref={name: 0 for name in model.SLICERS})
    balanced = dataclasses.replace(params, offset=0.0)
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


def test_sequence_levels_known_answer(synthetic):
    synthetic(main=0.2, h1=0.04)
    params = make_params()
    levels = model.sequence_levels(params, [1, 0, 0, 0], 2e-9, 0.0)
    assert levels == pytest.approx([-0.16, -0.24, -0.24])
    levels = model.sequence_levels(params, [1, 0, 0, 0], 2e-9, 0.04)
    assert levels == pytest.approx([-0.2, -0.2, -0.2])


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


def test_characterise_scales_the_trim_by_the_gain(monkeypatch):
    from krivt import blocks, spice

    strobe = blocks.StrobeLine(even=[2e-9 + 40e-12 * code for code in range(32)], odd_offset=5e-12, hold=2,
                               misfit=0.0)
    slicer = {"offset": -3e-3, "offset_gain2": -5e-3, "gain": 1.5e9, "gain2_ratio": 1.9, "vref": 0.842,
              "term_ohm": 60.0}
    skews = [1.7e-12 * code for code in range(-63, 64)]
    asked = []

    def figures(setting, log, ui):
        asked.append(ui)
        return blocks.Figures(strobe=strobe, slicer=slicer, trim_skew=skews)

    monkeypatch.setattr(blocks, "characterise", figures)
    corner = spice.Corner(name="typical", process="tt", vdd=1.2, temp=27.0, params={"vddq": 1.2})
    setting = spice.Setting(corner, pathlib.Path("h"), pathlib.Path("n"), pathlib.Path("r"))
    params = model.characterise(setting)
    assert asked == [UI] and params.ui == UI
    assert params.trim[63 + 10] == pytest.approx(1.5e9 * 17e-12)
    assert params.trim[63 - 10] == pytest.approx(-1.5e9 * 17e-12)
    assert params.strobe_curve[31] == pytest.approx(2e-9 + 31 * 40e-12)
    assert params.eye_centre == pytest.approx(
        channel.edge_crossing() + channel.best_sample_offset(UI) - channel.strobe_crossing(UI))
    assert (params.offset, params.gain2_ratio, params.odd_offset) == (-3e-3, 1.9, 5e-12)

    # at 2 Gb/s the blocks run at 500 ps, and the eye centre moves with the channel's pulse
    fast = model.characterise(setting, ui=500e-12)
    assert asked[-1] == 500e-12 and fast.ui == 500e-12
    assert fast.eye_centre == pytest.approx(
        channel.edge_crossing() + channel.best_sample_offset(500e-12) - channel.strobe_crossing(500e-12))
