import math
import types

import numpy as np
import pytest

from krivt import model, model_bench
from test_model import centred_params, codes, synthetic  # noqa: F401 (synthetic is a fixture)


def made_eye(height, width_ui, odd=False, code=16):
    offsets = np.linspace(-0.5, 0.5, 3)
    return model.Eye(offsets_ui=offsets, upper=np.full(3, height / 2), lower=np.full(3, -height / 2),
                     threshold=0.0, heights=np.full(3, height), height=height, width_ui=width_ui,
                     where_ui=0.0, code=code, odd=odd, h1=0.03, h1_applied=0.03)


def entry(lane, height, width_ui, odd=False):
    return model_bench.LaneEye(lane, codes(dqs=16), made_eye(height, width_ui, odd))


# worst of the byte

def test_worst_eyes_in_either_order():
    low = entry(2, 0.061, 0.52, odd=True)
    narrow = entry(5, 0.094, 0.37)
    for entries in ([low, narrow], [narrow, low]):
        lowest, narrowest = model_bench.worst_eyes(entries)
        assert lowest is low and narrowest is narrow
    one = entry(0, 0.070, 0.40)
    for entries in ([entry(1, 0.080, 0.45), one], [one, entry(1, 0.080, 0.45)]):
        lowest, narrowest = model_bench.worst_eyes(entries)
        assert lowest is one and narrowest is one


def test_worst_eyes_closed_eye_wins():
    closed = entry(7, -0.012, 0.0, odd=True)
    lowest, narrowest = model_bench.worst_eyes([entry(0, 0.08, 0.45), closed, entry(1, 0.001, 0.02)])
    assert lowest is closed and narrowest is closed


def test_worst_eyes_tie_goes_to_the_first_listed():
    first, second = entry(3, 0.075, 0.41), entry(4, 0.075, 0.41, odd=True)
    for entries in ([first, second], [second, first]):
        lowest, narrowest = model_bench.worst_eyes(entries)
        assert lowest is entries[0] and narrowest is entries[0]


@pytest.mark.parametrize("garbled", [
    entry(1, math.nan, 0.4), entry(1, 0.07, math.nan), entry(1, math.inf, 0.4), entry(1, 0.07, None),
    entry(1, True, 0.4), model_bench.LaneEye(1, codes(), None),
    model_bench.LaneEye(1, codes(), types.SimpleNamespace(height=0.07, odd=False)),
    types.SimpleNamespace(lane=1, codes=codes())])
def test_worst_eyes_refuse_a_garbled_entry(garbled):
    with pytest.raises(model.ModelError, match="entry 1"):
        model_bench.worst_eyes([entry(0, 0.08, 0.45), garbled])


def test_worst_eyes_refuse_no_eyes():
    with pytest.raises(model.ModelError, match="no eyes"):
        model_bench.worst_eyes([])
    with pytest.raises(model.ModelError, match="no eyes"):
        model_bench.worst_eyes(iter(()))


# eyes of every lane

def test_byte_eyes_every_lane_and_phase_in_order(monkeypatch):
    made = []

    def phase_eye(params, lane_codes, odd):
        made.append((lane_codes, odd))
        plus, minus = (lane_codes.ref[name] for name in (("op", "om") if odd else ("ep", "em")))
        return made_eye(1e-3 * (plus - minus), 0.4, odd, lane_codes.dqs)

    monkeypatch.setattr(model, "phase_eye", phase_eye)
    base = codes(dqs=16, trim=1, h1=17)
    even_only = codes(dqs=16, trim=1, h1=17)
    even_only.ref.update(ep=20, em=-16)
    modes = codes(dqs=16, trim=1, h1=17, cal=True, force=2)
    lanes = [base, codes(dqs=16, trim=1, h1=17), even_only, modes, codes(dqs=16, trim=1, h1=17, gain2=True),
             codes(dqs=17, trim=1, h1=17)]
    entries = model_bench.byte_eyes(None, lanes)

    assert [(item.lane, item.eye.odd) for item in entries] == [(lane, odd) for lane in range(6)
                                                              for odd in (False, True)]
    assert all(item.codes is lanes[item.lane] for item in entries)
    assert [item.eye.height for item in entries] == pytest.approx([0.034, 0.034] * 2 + [0.036, 0.034]
                                                                  + [0.034, 0.034] * 3)
    # lane 1 repeats lane 0, lane 2 differs in the even phase alone, lane 3 in codes no eye reads
    assert [(item.dqs, item.gain2, odd) for item, odd in made] == [
        (16, False, False), (16, False, True), (16, False, False), (16, True, False), (16, True, True),
        (17, False, False), (17, False, True)]
    assert made[2][0].ref["ep"] == 20


def test_byte_eyes_refuse_garbled_codes(monkeypatch):
    monkeypatch.setattr(model, "phase_eye", lambda *args: pytest.fail("eye of garbled codes"))
    short = codes()
    del short.ref["om"]
    for garbled in (codes(dqs=32), short):
        with pytest.raises(model.ModelError):
            model_bench.byte_eyes(None, [codes(), garbled])


def test_phase_eye_reads_no_other_codes(synthetic):
    # the sharing in byte_eyes holds only while this does
    synthetic(main=0.1, h1=0.03)
    params = centred_params()
    trained = codes(trim=2, h1=11)
    other = codes(trim=2, h1=11, cal=True, force=1)
    other.ref.update(op=-30, om=25)
    first, second = (model.phase_eye(params, item, odd=False) for item in (trained, other))
    assert np.array_equal(first.heights, second.heights)
    assert (first.height, first.width_ui, first.h1_applied) == (second.height, second.width_ui, second.h1_applied)
