import dataclasses

import numpy as np
import pytest

from krivt import logic_bench, model, reset_bench, training

STEP = 2.9e-3


LEVELS = [0.05 * step for step in range(-6, 7)]


def params(offset=0.0, offset_gain2=0.0, trim_step=STEP, **changes):
    """A linear converter of 1.8 mV/ps at gain 1 and 3.6 mV/ps at gain 2 whose trim codes move the
    threshold by trim_step each at gain 1."""
    base = model.Params(corner="typical", vddq=1.2, vref=0.84, term_ohm=60.0,
                        strobe_curve=[100e-12 + 40e-12 * code for code in range(32)],
                        odd_curve=[100e-12 + 40e-12 * code for code in range(32)], eye_centre=400e-12,
                        levels=LEVELS, skew=[(level - offset) / 1.8e9 for level in LEVELS], levels_gain2=LEVELS,
                        skew_gain2=[(level - offset_gain2) / 3.6e9 for level in LEVELS],
                        trim_skew=[trim_step / 1.8e9 * code for code in range(-63, 64)])
    return dataclasses.replace(base, **changes)


def test_ideal_trim_cancels_the_offset_with_its_sign():
    assert logic_bench.ideal_trim(params(), 0.0) == 0
    # +29 mV of own offset is cancelled by -10 codes at gain 1 and -5 at gain 2
    assert logic_bench.ideal_trim(params(), 29.0) == -10
    assert logic_bench.ideal_trim(params(), 29.0, gain2=True) == -5
    assert logic_bench.ideal_trim(params(), -29.0) == 10
    # the common offset adds to the slicer's own one, at its own gain
    assert logic_bench.ideal_trim(params(offset=-5.8e-3), 0.0) == 2
    assert logic_bench.ideal_trim(params(offset_gain2=11.6e-3), 0.0, gain2=True) == -2


def test_ideal_trim_stops_at_the_rail():
    assert logic_bench.ideal_trim(params(), 400.0) == -63
    assert logic_bench.ideal_trim(params(), -400.0) == 63


def test_channel_h1_code_is_the_first_postcursor_in_gain1_codes(monkeypatch):
    k = np.array([-1, 0, 1, 2])
    monkeypatch.setattr(model, "taps", lambda p, instant: (k, np.array([0.001, 0.2, 0.029, 0.01]), None))
    assert logic_bench.channel_h1_code(params(), 5) == pytest.approx(10.0)
    # a trim step twice as large halves the code
    assert logic_bench.channel_h1_code(params(trim_step=2 * STEP), 5) == pytest.approx(5.0)


def test_curve_step_moves_both_phases():
    moved = logic_bench.curve_step(params(odd_curve=[110e-12 + 40e-12 * code for code in range(32)]), 40e-12, 14)
    assert moved.strobe_curve[14] == pytest.approx(400e-12)
    assert moved.odd_curve[14] == pytest.approx(410e-12)
    assert moved.strobe_curve[15] - moved.strobe_curve[14] == pytest.approx(40e-12)


def test_with_gain2_ratio_sets_the_ratio_and_keeps_the_span_middle():
    base = params()
    assert base.gain2_ratio == pytest.approx(2.0)
    for ratio in (1.74, 2.3):
        changed = logic_bench.with_gain2_ratio(base, ratio)
        assert changed.gain2_ratio == pytest.approx(ratio)
        assert changed.skew_at(0.2, gain2=True) == pytest.approx(base.skew_at(0.2, gain2=True))


def test_eye_position_counts_from_the_nearest_centre():
    p = params(strobe_curve=[400e-12 + 62.5e-12 * code for code in range(32)])
    assert logic_bench.eye_position(p, 0) == pytest.approx(0.0)
    assert logic_bench.eye_position(p, 2) == pytest.approx(0.2)
    assert logic_bench.eye_position(p, 8) == pytest.approx(-0.2)


def test_compare_lists_reports_each_miss_and_refuses_unequal_lengths():
    assert logic_bench.compare_lists("h1", [3, 5, 7], [3, 4, 9], 1) == ["h1[2] 7 against 9"]
    assert logic_bench.compare_lists("h1", [3, 4, 9], [3, 5, 7], 1) == ["h1[2] 9 against 7"]
    with pytest.raises(logic_bench.CaseError):
        logic_bench.compare_lists("h1", [1, 2], [1, 2, 3], 1)


def result(**changes):
    base = {"finished": True, "fail": True, "fail_step": 2, "final_errors": [0] * 8,
            "flags": {"sweep": True, "cal": False, "timeout": False}}
    base.update(changes)
    return base


def test_flagged_needs_the_flag_at_its_step_and_no_time_out():
    assert logic_bench.flagged(result(), 2, "sweep") == []
    assert logic_bench.flagged(result(fail=False), 2, "sweep")
    assert logic_bench.flagged(result(fail_step=1), 2, "sweep")
    assert logic_bench.flagged(result(), 2, "cal")
    assert logic_bench.flagged(result(flags={"sweep": True, "timeout": True}), 2, "sweep")
    assert logic_bench.flagged(result(finished=False), 2, "sweep")


def test_trained_needs_no_flag_and_no_final_error():
    assert logic_bench.trained(result(fail=False)) == []
    assert logic_bench.trained(result(fail=False, final_errors=[0, 0, 3, 0, 0, 0, 0, 0]))
    assert logic_bench.trained(result())


def test_trims_land_within_one_step_of_each_offset():
    offsets = [{"ep": 29.0}] + [{}] * 7
    trims = [0] * 32
    found = {"trim1": list(trims), "trim2": list(trims)}
    found["trim1"][0], found["trim2"][0] = -10, -5
    assert logic_bench.trims_land(params(), found, offsets) == []
    found["trim1"][0] = -8
    assert len(logic_bench.trims_land(params(), found, offsets)) == 1
    # the same code on the wrong slicer misses twice there and once on the slicer it belongs to
    found["trim1"][0], found["trim1"][1] = 0, -10
    assert len(logic_bench.trims_land(params(), found, offsets)) == 2


def test_reset_parse_reads_both_counts():
    assert reset_bench.parse("unknown_bits = 0\nchecked_bits = 4852\n") == {"unknown_bits": 0, "checked_bits": 4852}
    assert reset_bench.parse("checked_bits = 7\nunknown_bits = 3\n") == {"unknown_bits": 3, "checked_bits": 7}


@pytest.mark.parametrize("text", ["", "unknown_bits = 0\n", "unknown_bits = x\nchecked_bits = 10\n",
                                  "unknown_bits = 0\nchecked_bits = 0\n",
                                  "unknown_bits = 0\nunknown_bits = 1\nchecked_bits = 10\n"])
def test_reset_parse_refuses_a_missing_or_garbled_count(text):
    with pytest.raises(reset_bench.ResetError):
        reset_bench.parse(text)


def test_missing_rtl_is_an_error(tmp_path):
    with pytest.raises(training.TrainingError):
        training.sources(tmp_path)


def test_plot_trace_refuses_an_empty_trace(tmp_path):
    with pytest.raises(training.TrainingError):
        training.plot_trace([], tmp_path / "trace.png")


def test_h1_lands_compares_each_lane_with_the_mean_of_both_phases(monkeypatch):
    monkeypatch.setattr(logic_bench, "channel_h1_code", lambda p, dqs, odd=False: 17.0 if odd else 15.0)
    found = {"first_code": 4, "h1_lane": [16, 16, 18, 14, 16, 19, 13, 16]}
    assert logic_bench.h1_lands(params(), found) == ["lane 5 h1 19 against 16.0", "lane 6 h1 13 against 16.0"]
    # half or twice the channel's h1 is far outside
    assert len(logic_bench.h1_lands(params(), {"first_code": 4, "h1_lane": [8] * 4 + [32] * 4})) == 8
