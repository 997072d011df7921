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
