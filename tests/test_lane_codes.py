import pytest

from krivt import lane

UI = lane.UI


def test_sign_magnitude_bits():
    assert lane.sign_magnitude(5) == [0, 0, 0, 0, 1, 0, 1]
    assert lane.sign_magnitude(-5) == [1, 0, 0, 0, 1, 0, 1]
    assert lane.sign_magnitude(100) == [0, 1, 1, 1, 1, 1, 1]
    assert lane.sign_magnitude(-100) == [1, 1, 1, 1, 1, 1, 1]


def test_dqs_code_known_answer():
    curve = [code * 40e-12 for code in range(32)]
    # even phase samples 150 ps after the crossing at code 0, eye centre 330 ps after it:
    # code 4 is 20 ps early, code 20 is 5 ps late in the next eye
    code, error = lane.choose_dqs_code(150e-12, curve, 330e-12)
    assert (code, error) == (20, pytest.approx(5e-12))
    code, error = lane.choose_dqs_code(150e-12, curve[:10], 330e-12)
    assert (code, error) == (4, pytest.approx(20e-12))
    # a target behind the code 0 instant is reached one UI later
    code, error = lane.choose_dqs_code(400e-12, curve, 330e-12)
    assert code == 14 and error == pytest.approx(5e-12)


def test_dqs_code_prefers_the_lowest_of_equal_errors():
    curve = [code * UI / 2 for code in range(4)]
    code, _ = lane.choose_dqs_code(0.0, curve, 0.0)
    assert code == 0


def test_instance_pins_follow_the_port_order():
    codes = lane.Codes(dqs=3, plus={"e": 2, "o": -1}, minus={"e": -2, "o": 1})
    text = lane.rx_instance(codes).replace("\n+", " ")
    pins = text.split()[1:-1]
    assert len(pins) == 6 + 5 + 28 + 5 + 17
    assert pins[6:11] == ["0", "0", "0", "vdd", "vdd"]
    assert pins[11:18] == ["0", "0", "0", "0", "0", "vdd", "0"]
    assert pins[18:25] == ["vdd", "0", "0", "0", "0", "vdd", "0"]
    assert pins[25:32] == ["vdd", "0", "0", "0", "0", "0", "vdd"]
    assert text.split()[-1] == "krivt_rx"


def pwl_points(line):
    body = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [(float(t.rstrip("p")) * 1e-12, float(v)) for t, v in zip(body[0::2], body[1::2])]


def level_at(points, instant):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= instant <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (instant - t0) / (t1 - t0)
    return points[-1][1]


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
