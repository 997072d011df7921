import json

import pytest

from krivt import lane, model, prbs, spice
from pwl import level_at, pwl_points

UI = lane.UI


def test_instance_pins_follow_the_port_order():
    codes = model.Codes(dqs=3, ref={"ep": 2, "em": -2, "op": -1, "om": 1}, force=1)
    text = lane.rx_instance(codes).replace("\n+", " ")
    pins = text.split()[1:-1]
    assert len(pins) == 6 + 5 + 28 + 5 + 17
    assert pins[6:11] == ["0", "0", "0", "vdd", "vdd"]
    assert pins[11:18] == ["0", "0", "0", "0", "0", "vdd", "0"]
    assert pins[18:25] == ["vdd", "0", "0", "0", "0", "vdd", "0"]
    assert pins[25:32] == ["vdd", "0", "0", "0", "0", "0", "vdd"]
    # cal, gain2, force1, force0, rst_b
    assert pins[39:44] == ["0", "0", "0", "vdd", "rst_b"]
    assert text.split()[-1] == "krivt_rx"


def test_driver_sends_each_bit_in_its_ui():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    points = pwl_points(lane.pwl_source("dq", "dq_src", bits, 1e-9, 1.2))
    for index, bit in enumerate(bits):
        assert level_at(points, 1e-9 + (index + 0.5) * UI) == pytest.approx(bit * 1.2)
    assert all(t1 >= t0 for (t0, _), (t1, _) in zip(points, points[1:]))


def test_driver_starts_at_the_mean_level():
    points = pwl_points(lane.pwl_source("dqs", "dqs_src", [1, 0] * 4, 1e-9, 1.2))
    assert points[0] == (0.0, pytest.approx(0.6))
    points = pwl_points(lane.pwl_source("dq", "dq_src", [1, 1, 1, 0], 1e-9, 1.2))
    assert points[0][1] == pytest.approx(0.9)


def conversions_of(data, first, launch, lead, margin=20e-12):
    """Conversions of data[first:] as the lane would give them: plus and minus skews that decide
    the bit right whichever is selected."""
    found = []
    for offset, bit in enumerate(data[first:]):
        skew = margin if bit else -margin
        found.append((launch + (first + offset) * UI + lead, "eo"[offset % 2], skew, skew))
    return found


def test_sent_index_known_answer():
    data = prbs.prbs7(400)
    found = conversions_of(data, 150, 3e-9, 1.3e-9)[:140]
    assert lane.sent_index(found, data, 3e-9, 1.3e-9) == list(range(150, 290))
    # a lead off by a third of a UI still finds the same bits
    assert lane.sent_index(found, data, 3e-9, 1.3e-9 + UI / 3)[0] == 150


def test_sent_index_rejects_a_misplaced_stream():
    data = prbs.prbs7(400)
    found = conversions_of(data, 150, 3e-9, 1.3e-9)[:140]
    with pytest.raises(lane.LaneError):
        lane.sent_index(found, data[:200], 3e-9, 1.3e-9)
    flipped = [(t, phase, -plus, -minus) for t, phase, plus, minus in found]
    with pytest.raises((lane.LaneError, prbs.CheckError)):
        lane.sent_index(flipped, data, 3e-9, 1.3e-9)


def test_run_ends_after_the_last_word_read():
    text = lane.control(118e-9, 1.2, 10, "lane.txt", ["v(word_clk)", "i(vdd)"])
    lines = text.splitlines()
    assert "save v(word_clk) i(vdd)" in lines
    end = next(line for line in lines if line.startswith("let end_at"))
    assert float(end.split("+")[1]) == pytest.approx(10 * 16 * UI + lane.TAIL_UI * UI)
    assert "meas tran first_word_clk when v(word_clk)=0.6 rise=1" in lines
    # the first rise is looked for before the second word period ends
    check = next(line for line in lines if line.startswith("stop when time >") and "$&" not in line)
    assert float(check.split(">")[1]) == pytest.approx(lane.START + 32 * UI)
    assert lines.index(next(line for line in lines if line.startswith("tran"))) > lines.index(check)


def test_run_end_follows_the_bit_rate():
    ui = 500e-12
    text = lane.control(95e-9, 1.2, 10, "lane.txt", ["v(word_clk)"], ui)
    end = next(line for line in text.splitlines() if line.startswith("let end_at"))
    assert float(end.split("+")[1]) == pytest.approx(10 * 16 * ui + lane.TAIL_UI * ui)


def test_lane_runs_at_a_corner_of_another_corner_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    seen = {}

    def characterise(setting, log, ui):
        seen["corner"] = setting.corner
        raise model.ModelError("stopped here")

    monkeypatch.setattr(model, "characterise", characterise)
    path = tmp_path / "summary.json"
    status = lane.main(["--corner", "vdd_low_vddq_high", "--corner-file",
                        str(spice.ROOT / "benches" / "crossed_corners.toml"),
                        "--run-dir", str(tmp_path / "run"), "--summary", str(path)])
    assert status == 1
    assert (seen["corner"].vdd, seen["corner"].vddq) == (1.14, 1.26)
    assert json.loads(path.read_text()) == {"corner": "vdd_low_vddq_high", "error": "stopped here"}


def test_lane_at_an_unknown_corner_fails_with_its_summary(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    path = tmp_path / "summary.json"
    assert lane.main(["--corner", "vdd_low_vddq_high", "--run-dir", str(tmp_path / "run"),
                      "--summary", str(path)]) == 1
    assert "unknown corner 'vdd_low_vddq_high'" in json.loads(path.read_text())["error"]
