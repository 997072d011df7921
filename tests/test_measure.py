import pytest

from krivt import measure


def ramp(start, stop, t_start, t_stop, count=101, span=(0.0, 1e-9)):
    times = [span[0] + (span[1] - span[0]) * index / (count - 1) for index in range(count)]
    wave = []
    for t in times:
        if t <= t_start:
            wave.append(start)
        elif t >= t_stop:
            wave.append(stop)
        else:
            wave.append(start + (stop - start) * (t - t_start) / (t_stop - t_start))
    return times, wave


def test_crossing_of_a_known_ramp():
    times, wave = ramp(0.0, 1.2, 200e-12, 400e-12)
    assert measure.first_crossing(times, wave, 0.6) == pytest.approx(300e-12, abs=0.5e-12)
    assert measure.crossings(times, wave, 0.6, rising=False) == []


def test_falling_edge_is_not_taken_for_a_rising_one():
    times, wave = ramp(1.2, 0.0, 200e-12, 400e-12)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(times, wave, 0.6, rising=True)
    assert measure.first_crossing(times, wave, 0.3, rising=False) == pytest.approx(350e-12, abs=0.5e-12)


def test_missing_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)


def test_threshold_known_answer():
    # gain 1.7 mV/ps, threshold at 0.85 V
    gain = 1.7e-3 / 1e-12
    skew = lambda level: -(level - 0.85) / gain
    threshold, got_gain = measure.slicer_threshold(0.80, 0.90, skew(0.80), skew(0.90))
    assert threshold == pytest.approx(0.85, abs=1e-6)
    assert got_gain == pytest.approx(gain, rel=1e-6)


def test_threshold_catches_swapped_edges_and_levels():
    with pytest.raises(measure.MeasureError):
        measure.slicer_threshold(0.80, 0.90, -30e-12, 30e-12)
    with pytest.raises(measure.MeasureError):
        measure.slicer_threshold(0.90, 0.80, 30e-12, -30e-12)


def test_energy_known_answer_and_exclusion():
    assert measure.energy_pj_per_bit([6.6e-3, 0.1e-3], 0.1e-3, 1.6e9) == pytest.approx(4.125)
    assert measure.energy_pj_per_bit([6.6e-3, 7.3e-3], 7.3e-3, 1.6e9) == pytest.approx(4.125)
    with pytest.raises(measure.MeasureError):
        measure.energy_pj_per_bit([-6.6e-3], 0.0, 1.6e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_pj_per_bit([6.6e-3], 0.0, 0.0)


def test_termination_power():
    assert measure.termination_power(1.2, 0.84, 60.0) == pytest.approx(1.2 * 0.36 / 60)
    with pytest.raises(measure.MeasureError):
        measure.termination_power(1.2, 0.84, 0.0)


def test_window_mean_of_a_ramp_and_a_step():
    times, wave = ramp(0.0, 1.0, 0.0, 1e-9)
    assert measure.window_mean(times, wave, 0.0, 1e-9) == pytest.approx(0.5, rel=1e-9)
    assert measure.window_mean(times, wave, 0.5e-9, 1e-9) == pytest.approx(0.75, rel=1e-9)
    times, wave = [0.0, 1e-9, 1e-9, 2e-9], [0.0, 0.0, 2.0, 2.0]
    assert measure.window_mean(times, wave, 0.5e-9, 2e-9) == pytest.approx(4.0 / 3.0, rel=1e-9)


def test_window_mean_outside_the_waveform_fails():
    times, wave = ramp(0.0, 1.0, 0.0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(times, wave, 0.5e-9, 2e-9)


def pulse_train(rises, span=2e-9, count=2001, edge=20e-12):
    times = [span * index / (count - 1) for index in range(count)]
    wave = []
    for t in times:
        level = 0.0
        for rise in rises:
            if rise <= t < rise + edge:
                level = 1.2 * (t - rise) / edge
            elif rise + edge <= t < rise + 300e-12:
                level = 1.2
        wave.append(level)
    return times, wave


def test_edge_skews_known_answer_and_sign():
    times, sig = pulse_train([400e-12, 1400e-12])
    _, ref = pulse_train([430e-12, 1370e-12])
    skews = measure.edge_skews(times, sig, ref, [100e-12, 1100e-12], 0.6, 600e-12)
    assert skews == [pytest.approx(-30e-12, abs=1e-12), pytest.approx(30e-12, abs=1e-12)]


def test_edge_skews_missing_edge_fails():
    times, sig = pulse_train([400e-12])
    _, ref = pulse_train([1400e-12])
    with pytest.raises(measure.MeasureError):
        measure.edge_skews(times, sig, ref, [100e-12], 0.6, 600e-12)


def test_dfe_opening_follows_the_bit_before():
    gain = 2e-3 / 1e-12
    bits = [1, 1, 0, 0, 1]
    # plus is right after a one, minus after a zero; the other slicer carries a wild value
    plus = [0, 40e-12, -25e-12, 99e-12, -99e-12]
    minus = [0, -99e-12, 99e-12, -30e-12, 35e-12]
    opening = measure.dfe_opening(plus, minus, bits, gain)
    assert opening == pytest.approx(gain * (35e-12 - (-25e-12)))
    swapped = measure.dfe_opening(minus, plus, bits, gain)
    assert swapped < 0


def test_dfe_opening_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.dfe_opening([0, 1], [0, 1, 2], [0, 1, 0], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.dfe_opening([0, 0, 0], [0, 0, 0], [1, 1, 1], 1.0)


def test_memory_is_a_magnitude_of_either_sign():
    # after a 1 above after a 0, and below it
    assert measure.slicer_memory({0: (2.5, 0.5)}) == pytest.approx(2.0)
    assert measure.slicer_memory({0: (-21.875, 13.125)}) == pytest.approx(35.0)


def test_memory_takes_the_largest_code_in_either_order():
    first = {0: (1.0, 0.0), 63: (180.0, 176.0), -63: (-170.0, -172.0)}
    assert measure.slicer_memory(first) == pytest.approx(4.0)
    second = {0: (1.0, 0.0), 63: (180.0, 178.0), -63: (-170.0, -174.0)}
    assert measure.slicer_memory(second) == pytest.approx(4.0)
    third = {0: (-6.0, 0.0), 63: (180.0, 178.0), -63: (-170.0, -174.0)}
    assert measure.slicer_memory(third) == pytest.approx(6.0)


def test_memory_without_a_bracketed_threshold_has_no_figure():
    assert measure.slicer_memory({0: (1.0, 0.0), 63: None, -63: (-170.0, -171.0)}) is None


def test_memory_of_nothing_or_garbage_fails():
    with pytest.raises(measure.MeasureError):
        measure.slicer_memory({})
    with pytest.raises(measure.MeasureError):
        measure.slicer_memory({0: (float("nan"), 0.0)})
    with pytest.raises(measure.MeasureError):
        measure.slicer_memory({0: ("1.0", 0.0)})
