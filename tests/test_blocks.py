import pathlib
import re

import numpy as np
import pytest

from krivt import blocks, measure, spice
from pwl import level_at, pwl_points

T = blocks.STROBE
VDD = 1.2


def square(times, edges, rising_first=True, high=VDD, width=40e-12):
    """A wave that toggles at each edge time, starting low if rising_first."""
    level = 0.0 if rising_first else high
    values = []
    for t in times:
        passed = sum(1 for edge in edges if edge <= t)
        value = level if passed % 2 == 0 else high - level
        partial = [edge for edge in edges if edge <= t < edge + width]
        if partial:
            before = level if (passed - 1) % 2 == 0 else high - level
            fraction = (t - partial[-1]) / width
            value = before + (value - before) * fraction
        values.append(value)
    return values


def grid(stop, step=5e-12):
    return [index * step for index in range(int(stop / step) + 1)]


# codes

def test_sign_magnitude():
    assert blocks.sign_magnitude(5) == [0, 0, 0, 0, 1, 0, 1]
    assert blocks.sign_magnitude(-33) == [1, 1, 0, 0, 0, 0, 1]
    assert blocks.sign_magnitude(99) == [0, 1, 1, 1, 1, 1, 1]


def test_stepped_bits_hold_each_code():
    changes = [0.0, 1e-9, 2e-9, 3e-9]
    codes = [0, 5, 2, 31]
    text = blocks.stepped_bits("code", 5, changes, codes, VDD)
    lines = [line for line in text.splitlines() if line.startswith("V")]
    assert len(lines) == 5
    for code, t in zip(codes, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9]):
        value = sum((1 << bit) for bit, line in enumerate(lines) if level_at(pwl_points(line), t) > VDD / 2)
        assert value == code
    with pytest.raises(blocks.BlockError):
        blocks.stepped_bits("code", 5, changes[:2], codes, VDD)


def test_strobe_sources_idle_apart_then_toggle():
    text = blocks.strobe_sources(1e-9, 8, 1.2)
    true, complement = (pwl_points(line) for line in text.splitlines() if line.startswith("Vdqs"))
    assert level_at(true, 0.5e-9) == pytest.approx(0.66)
    assert level_at(complement, 0.5e-9) == pytest.approx(0.54)
    # the true side falls first, then rises one UI later
    assert level_at(true, 1e-9 + 0.3e-9) == pytest.approx(0.0)
    assert level_at(true, 1e-9 + blocks.UI + 0.3e-9) == pytest.approx(1.2)
    assert level_at(complement, 1e-9 + 0.3e-9) == pytest.approx(1.2)


def test_strobe_sources_at_2gbps_toggle_every_500ps():
    text = blocks.strobe_sources(1e-9, 8, 1.2, ui=500e-12)
    true, _ = (pwl_points(line) for line in text.splitlines() if line.startswith("Vdqs"))
    assert level_at(true, 1e-9 + 0.45e-9) == pytest.approx(0.0)
    assert level_at(true, 1e-9 + 0.62e-9) == pytest.approx(1.2)
    assert level_at(true, 1e-9 + 1.12e-9) == pytest.approx(0.0)


def setting_at(corner_name="typical"):
    corner = spice.Corner(name=corner_name, process="tt", vdd=1.2, temp=27.0, params={"vddq": 1.2})
    return spice.Setting(corner, pathlib.Path("h"), pathlib.Path("n"), pathlib.Path("r"))


def test_converter_clocks_follow_the_unit_interval():
    for ui, expected in ((625e-12, "585p 1250p)"), (500e-12, "460p 1000p)")):
        text, _, _ = blocks.slicer_deck(setting_at(), 0.84, {"e": 150e-12, "o": 150e-12}, ui)
        clocks = [line for line in text.splitlines() if line.startswith("Vclk")]
        assert len(clocks) == 2 and all(clock.endswith(expected) for clock in clocks)
        # the odd phase's clock rises one UI after the even one's
        delays = [float(clock.split("PULSE(")[1].split()[2].rstrip("p")) for clock in clocks]
        assert delays[1] - delays[0] == pytest.approx(ui * 1e12)


def test_converter_deck_puts_two_slicers_on_each_phase():
    text, vectors, stop = blocks.slicer_deck(setting_at(), 0.84, {"e": 150e-12, "o": 160e-12})
    generators = [line for line in text.splitlines() if line.startswith("Xphase_")]
    assert [line.split()[1] for line in generators] == ["clk_e", "clk_o"]
    slicers = [line for line in text.splitlines() if line.startswith("Xs_")]
    assert sorted(line.split()[6] for line in slicers) == ["in_en_e", "in_en_e", "in_en_o", "in_en_o"]
    assert "v(xs_o2.late_ref)" in vectors and "i(vterm_pad)" in vectors
    count = max(len(conversions) for *_, conversions in blocks.CONVERTER_RUNS)
    last = blocks.schedule_times("o", count, 160e-12)[-1]
    assert stop == pytest.approx(last + 0.9e-9)


def test_pad_points_hold_each_level_and_ramp_through_vref():
    instants = [0.5e-9 + index * T for index in range(4)]
    points = blocks.pad_points((0.1, -0.2, "rise", 0.05), instants)
    assert level_at(points, instants[0]) == pytest.approx(0.1)
    assert level_at(points, instants[1]) == pytest.approx(-0.2)
    # the level changes after the sample before it, not ahead of it
    assert level_at(points, instants[0] + 100e-12) == pytest.approx(0.1)
    assert level_at(points, instants[0] + 250e-12) == pytest.approx(-0.2)
    assert level_at(points, instants[2]) == pytest.approx(0.0, abs=1e-9)
    assert (level_at(points, instants[2] + 50e-12) - level_at(points, instants[2] - 50e-12)) / 100e-12 \
        == pytest.approx(blocks.SLEW)
    assert level_at(points, instants[3]) == pytest.approx(0.05)
    falling = blocks.pad_points((0.0, "fall"), instants[:2])
    assert level_at(falling, instants[1] - 100e-12) == pytest.approx(0.1)
    assert all(t1 >= t0 for (t0, _), (t1, _) in zip(points, points[1:]))
    with pytest.raises(blocks.BlockError):
        blocks.pad_points((0.0, "rise"), [0.5e-9, 0.7e-9])


# strobe line

def test_pair_edges_by_order():
    inputs = [1e-9 + k * T for k in range(6)]
    outputs = [t + 2.9e-9 for t in inputs[:4]]
    pairs = blocks.pair_edges(inputs, outputs, inputs[0])
    assert [round((out - inp) * 1e12, 3) for inp, out in pairs] == [2900.0] * 4


def test_pair_edges_rejects_lost_and_early_edges():
    inputs = [1e-9 + k * T for k in range(6)]
    outputs = [t + 0.5e-9 for t in inputs]
    with pytest.raises(blocks.BlockError):
        blocks.pair_edges(inputs, outputs[:2] + outputs[3:], inputs[0])
    with pytest.raises(blocks.BlockError):
        blocks.pair_edges(inputs, [0.5e-9] + outputs, inputs[0])
    with pytest.raises(blocks.BlockError):
        blocks.pair_edges(inputs[:1], outputs, inputs[0])


def test_window_delay_takes_the_last_clean_edge():
    inputs = [0.2e-9 + k * T for k in range(20)]
    # delay 2.0 ns before 5 ns, 2.04 ns after the change at 5 ns
    outputs = [t + (2.04e-9 if t >= 5e-9 else 2.0e-9) for t in inputs]
    change = 5e-9
    delay = blocks.window_delay(inputs, outputs, change, change + 4 * T, 2.0e-9)
    assert delay == pytest.approx(2.04e-9)
    # a window too short for an edge to pass under the new code
    with pytest.raises(blocks.HoldTooShort):
        blocks.window_delay(inputs, outputs, change, change + T, 2.0e-9)


def test_window_delay_rejects_an_output_with_no_input():
    inputs = [0.2e-9 + k * T for k in range(4)]
    with pytest.raises(blocks.BlockError):
        blocks.window_delay(inputs, [3.5e-9], 0.0, 10e-9, 0.2e-9)


def test_hold_for():
    assert blocks.hold_for(2.0e-9) == 2
    assert blocks.hold_for(2.9e-9) == 3
    assert blocks.hold_for(0.1e-9) == 1
    assert blocks.hold_for(2.0e-9, strobe=1e-9) == 3


def test_piecewise_curve_known_answer():
    # 40 ps steps with bit 0 short by 4 ps, and a delay that steepens by 0.3% per code
    def delay(code):
        return 2.0e-9 + (40e-12 * code - (4e-12 if code & 1 else 0.0)) * (1 + 0.003 * code)

    measured = {code: delay(code) for code in blocks.LINE_CODES}
    curve = blocks.piecewise_curve(measured, 32, blocks.LINE_SPAN)
    for code in (0, 12, 28, 31):
        assert curve[code] == pytest.approx(delay(code), abs=1e-16)
    assert curve[1] - curve[0] == pytest.approx(36e-12 * 1.003, rel=1e-9)
    assert curve[14] - curve[13] == pytest.approx(delay(14) - delay(13), abs=1e-12)
    assert blocks.largest_misfit(curve, measured, blocks.LINE_CHECKS) < 1e-12


def test_piecewise_curve_rejects_missing_and_flat_delays():
    measured = {code: 2e-9 + 40e-12 * code for code in blocks.LINE_CODES}
    del measured[20]
    with pytest.raises(blocks.BlockError):
        blocks.piecewise_curve(measured, 32, blocks.LINE_SPAN)
    flat = {code: 2e-9 for code in blocks.LINE_CODES}
    with pytest.raises(blocks.BlockError):
        blocks.piecewise_curve(flat, 32, blocks.LINE_SPAN)


def test_expected_delay():
    known = {0: 2e-9, 1: 2.04e-9, 12: 2.5e-9, 16: 2.66e-9}
    assert blocks.expected_delay(known, 15) == pytest.approx(2.62e-9)
    assert blocks.expected_delay(known, 20) == pytest.approx(2.66e-9 + 4 * 0.66e-9 / 16)
    assert blocks.expected_delay({0: 2e-9}, 1) == pytest.approx(2.04e-9)


def strobe_table(delay_even, delay_clk, delay_odd, delay_clk_odd=None, stop=12e-9):
    times = grid(stop)
    pad_rises = [1.0e-9 + k * T for k in range(9)]
    pad_falls = [t - blocks.UI for t in pad_rises] + [pad_rises[-1] + blocks.UI]
    edges = sorted(pad_falls + pad_rises)
    true = square(times, edges, rising_first=False)
    table = {"time": times, "dqs_t": true, "dqs_c": [VDD - v for v in true]}
    delay_clk_odd = delay_clk if delay_clk_odd is None else delay_clk_odd
    rises_e = [t + delay_clk for t in pad_rises]
    rises_o = [t + delay_clk_odd for t in pad_falls]
    table["clk_e"] = square(times, sorted([t for t in rises_e] + [t + blocks.UI for t in rises_e]))
    table["clk_o"] = square(times, sorted([t for t in rises_o if t > 0.3e-9] + [t + blocks.UI for t in rises_o
                                                                              if t > 0.3e-9]))
    # in_en falls at each sampling instant and rises 400 ps later
    for name, inputs, delay in (("in_en_e", pad_rises, delay_even), ("in_en_o", pad_falls, delay_odd)):
        falls = [t + delay for t in inputs if t + delay + 0.5e-9 < stop]
        table[name] = square(times, sorted(falls + [t + 400e-12 for t in falls]), rising_first=False)
    return table


def test_phase_figures_known_answer():
    table = strobe_table(delay_even=2.75e-9, delay_clk=2.69e-9, delay_odd=2.77e-9, delay_clk_odd=2.70e-9)
    figures = blocks.phase_figures(table, VDD, 0.3e-9)
    assert figures["line_even"] == pytest.approx(2.69e-9, abs=1e-12)
    assert figures["even"] == pytest.approx(2.75e-9, abs=1e-12)
    assert figures["line_odd"] == pytest.approx(2.70e-9, abs=1e-12)
    assert figures["odd"] == pytest.approx(2.77e-9, abs=1e-12)
    # odd early gives the smaller figure
    table = strobe_table(delay_even=2.75e-9, delay_clk=2.69e-9, delay_odd=2.73e-9, delay_clk_odd=2.68e-9)
    figures = blocks.phase_figures(table, VDD, 0.3e-9)
    assert (figures["odd"], figures["line_odd"]) == (pytest.approx(2.73e-9, abs=1e-12),
                                                     pytest.approx(2.68e-9, abs=1e-12))


def test_phase_figures_rejects_a_still_strobe():
    table = strobe_table(2.75e-9, 2.69e-9, 2.77e-9)
    table["dqs_t"] = [0.9] * len(table["time"])
    table["dqs_c"] = [0.3] * len(table["time"])
    with pytest.raises(blocks.BlockError):
        blocks.phase_figures(table, VDD, 0.3e-9)


# converters

def converter_curve(level):
    """A converter that tells nothing apart below VREF - 150 mV and steepens above VREF + 100 mV."""
    if level < -0.15:
        return -0.15 / 1.8e9
    if level > 0.1:
        return 0.1 / 1.8e9 + (level - 0.1) / 1.4e9
    return level / 1.8e9


def edge(times, at, width=200e-12):
    return square(times, [at, at + width], width=10e-12)


MEMORY = (-0.2, 0.0, 0.2)


def converter_table(memory=(0.04e-9, 0.02e-9, 0.01e-9), lag_rise=-5e-12, lag_fall=12e-12, delays=None,
                    vref=0.842, swap=False, move=None, silent=(), pad_base=None):
    """The converter run's vectors from a known converter: each conversion's skew is the curve's at
    the pad less the pad's slope times its lag, with `memory` (s/V at MEMORY's levels) times the
    last sample's lead over the level added; the gain-2 converter has half the skew. The pads are
    timed from an estimate 10 to 15 ps early, as the deck times them. The signal edges of the
    (slicer, conversion) pairs in `silent` never come."""
    delays = delays or {"e": 170e-12, "o": 175e-12}
    estimate = {"e": 160e-12, "o": 160e-12}
    count = max(len(conversions) for *_, conversions in blocks.CONVERTER_RUNS)
    stop = blocks.schedule_times("o", count, estimate["o"])[-1] + 0.9e-9
    times = grid(stop, 2e-12)
    table = {"time": times, "vref": [vref] * len(times), "i(vterm_pad)": [-0.3 * 1.2 / 60.0] * len(times)}
    instants = {}
    for phase, first in (("e", 0.0), ("o", blocks.UI)):
        clocks = [blocks.FIRST_CLOCK + blocks.CLOCK_DRIVER + first + index * T for index in range(count)]
        # square() crosses mid-rail half its 40 ps edge after each edge time
        table[f"clk_{phase}"] = square(times, sorted([t - 20e-12 for t in clocks] + [t + blocks.UI for t in clocks]))
        instants[phase] = [t + delays[phase] for t in clocks]
        table[f"in_en_{phase}"] = square(times, sorted([t - 20e-12 for t in instants[phase]]
                                                       + [t + 400e-12 for t in instants[phase]]), rising_first=False)
    for name, phase, gain2, conversions in blocks.CONVERTER_RUNS:
        scheduled = blocks.schedule_times(phase, len(conversions), estimate[phase])
        points = blocks.pad_points(conversions, scheduled)
        if move and move[0] == name:
            points = [(t, level + move[1]) for t, level in points]
        pad = [level_at(points, t) for t in times]
        table[f"pad_{name}"] = [(vref if pad_base is None else pad_base) + level for level in pad]
        sig_edges, ref_edges = [], []
        previous = None
        for instant in instants[phase][:len(conversions)]:
            level = level_at(points, instant)
            slope = (level_at(points, instant + 5e-12) - level_at(points, instant - 5e-12)) / 10e-12
            held = level - (lag_rise if slope > 0 else lag_fall) * slope
            lead = (level if previous is None else previous) - level
            previous = level
            skew = (converter_curve(held) + float(np.interp(level, MEMORY, memory)) * lead) / (2.0 if gain2 else 1.0)
            ref_edges.append(instant + 300e-12)
            if (name, len(ref_edges) - 1) not in silent:
                sig_edges.append(instant + 300e-12 + skew)
        waves = [square(times, sorted(edges + [t + 200e-12 for t in edges]), width=10e-12)
                 for edges in (sig_edges, ref_edges)]
        if swap:
            waves.reverse()
        table[f"xs_{name}.late_sig"], table[f"xs_{name}.late_ref"] = waves
    return table


@pytest.fixture(scope="module")
def converter_run():
    return converter_table()


def test_converter_figures_known_answer(converter_run):
    found = blocks.converter_figures(converter_run, VDD, 1.2)
    assert found.clock_to_sample["e"] == pytest.approx(170e-12, abs=0.2e-12)
    assert found.clock_to_sample["o"] == pytest.approx(175e-12, abs=0.2e-12)
    assert found.memory_levels == list(MEMORY)
    assert found.memory == pytest.approx([0.04e-9, 0.02e-9, 0.01e-9], abs=0.001e-9)
    assert found.lag_rise == pytest.approx(-5e-12, abs=0.5e-12)
    assert found.lag_fall == pytest.approx(12e-12, abs=0.5e-12)
    assert found.vref == pytest.approx(0.842) and found.term_ohm == pytest.approx(60.0)
    # every level with its own skew, memory taken out; the gain-2 ones at half the skew
    for levels, skews, factor in ((found.levels, found.skew, 1.0), (found.levels_gain2, found.skew_gain2, 2.0)):
        assert levels[0] == pytest.approx(-0.3, abs=0.01) and levels[-1] == pytest.approx(0.3, abs=0.01)
        for level, skew in zip(levels, skews):
            assert skew == pytest.approx(converter_curve(level) / factor, abs=0.05e-12 if factor == 1 else 0.3e-12)
    assert len(found.levels) == 13 and len(found.levels_gain2) == 16


def test_converter_figures_memory_and_lags_in_both_signs():
    memory = (-0.01e-9, 0.03e-9, -0.02e-9)
    found = blocks.converter_figures(converter_table(memory=memory, lag_rise=12e-12, lag_fall=-5e-12), VDD, 1.2)
    assert found.memory == pytest.approx(list(memory), abs=0.001e-9)
    assert found.lag_rise == pytest.approx(12e-12, abs=0.5e-12)
    assert found.lag_fall == pytest.approx(-5e-12, abs=0.5e-12)


def test_converter_curve_ends_where_its_edges_stop():
    # gain 2 converts no level 300 mV above VREF, so its curve ends at 250 mV
    found = blocks.converter_figures(converter_table(silent=(("o2", 0), ("o2", 1), ("o2", 9), ("o2", 10))), VDD, 1.2)
    assert found.levels_gain2[-1] == pytest.approx(0.25, abs=0.01)
    assert found.levels[-1] == pytest.approx(0.3, abs=0.01)
    # a missing edge inside the span is a broken run
    with pytest.raises(measure.MeasureError):
        blocks.converter_figures(converter_table(silent=(("e1", 7),)), VDD, 1.2)


def test_converter_figures_take_levels_from_the_real_vref():
    # pads about the nominal 0.84 V while the divider gives 120 mV less, as a mistapped divider
    found = blocks.converter_figures(converter_table(vref=0.72, pad_base=0.84), VDD, 1.2)
    assert found.vref == pytest.approx(0.72)
    assert found.levels[0] == pytest.approx(-0.18, abs=0.01)
    assert found.levels[-1] == pytest.approx(0.42, abs=0.01)


def test_converter_figures_reject_garbled_runs(converter_run):
    with pytest.raises((blocks.BlockError, measure.MeasureError)):
        blocks.converter_figures(converter_table(swap=True), VDD, 1.2)
    # a pad 50 mV away from its schedule
    with pytest.raises(blocks.BlockError, match="scheduled"):
        blocks.converter_figures(converter_table(move=("e2", 0.05)), VDD, 1.2)
    table = dict(converter_run)
    table["i(vterm_pad)"] = [0.0] * len(table["time"])
    with pytest.raises(blocks.BlockError):
        blocks.converter_figures(table, VDD, 1.2)
    table = dict(converter_run)
    table["in_en_o"] = [VDD] * len(table["time"])
    with pytest.raises(blocks.BlockError):
        blocks.converter_figures(table, VDD, 1.2)
    table = dict(converter_run)
    del table["xs_e1.late_sig"]
    with pytest.raises(KeyError):
        blocks.converter_figures(table, VDD, 1.2)


def test_local_level_inside_and_beyond_the_rising_run():
    points = [(-0.3, -50e-12), (-0.2, -40e-12), (-0.1, -45e-12), (0.0, 0.0), (0.1, 50e-12), (0.2, 90e-12)]
    assert blocks.local_level(points, 25e-12) == pytest.approx(0.05)
    assert blocks.local_level(points, 70e-12) == pytest.approx(0.15)
    # the run about VREF starts at -100 mV, where the skew stops falling with the level
    assert blocks.local_level(points, -90e-12) == pytest.approx(-0.1 - 0.1 * 45 / 45)
    assert blocks.local_level(points[::-1], 25e-12) == pytest.approx(0.05)
    with pytest.raises(blocks.BlockError):
        blocks.local_level([(0.0, 1e-12), (0.1, 0.0), (-0.1, 2e-12)], 0.0)


def test_static_curve_takes_the_memory_out_and_averages():
    rows = [{"level": 0.1, "pad": 0.1, "previous": 0.2, "skew": 12e-12},
            {"level": 0.1, "pad": 0.1, "previous": 0.0, "skew": 8e-12},
            {"level": -0.1, "pad": -0.1, "previous": -0.1, "skew": -10e-12},
            {"level": 0.0, "pad": 0.0, "previous": 0.1, "skew": 3e-12},
            {"level": "rise", "pad": 0.0, "previous": 0.0, "skew": 5e-12}]
    # 0.02 ps/mV at 100 mV and 0.03 ps/mV at VREF
    memory = ([0.0, 0.1], [30e-12, 20e-12])
    levels, skews = blocks.static_curve(rows, memory)
    assert levels == pytest.approx([-0.1, 0.0, 0.1])
    assert skews == pytest.approx([-10e-12, 0.0, 10e-12])
    assert blocks.static_curve(rows, None)[1] == pytest.approx([-10e-12, 3e-12, 10e-12])
    with pytest.raises(blocks.BlockError):
        blocks.static_curve(rows[:2], memory)


# trim

def trim_delays(step=1.7e-12, bit0=0.0, off_slope=0.0, sig_step=None):
    sig_step = step if sig_step is None else sig_step
    delays = {f"on{code}": 114e-12 + step * code + (bit0 if code & 1 else 0.0) for code in blocks.TRIM_CODES}
    delays.update({f"son{code}": 114e-12 + sig_step * code + (bit0 if code & 1 else 0.0)
                   for code in blocks.TRIM_CODES})
    delays.update({f"off{code}": 114e-12 + off_slope * code for code in blocks.TRIM_OFF_CODES})
    delays.update({f"roff{code}": 114e-12 + off_slope * code for code in blocks.TRIM_OFF_CODES})
    return delays


def test_trim_skews_known_answer_and_sign():
    skews, misfit = blocks.trim_skews(trim_delays())
    assert len(skews) == 127
    assert skews[63] == 0.0
    assert skews[63 + 10] == pytest.approx(17e-12)
    assert skews[63 - 10] == pytest.approx(-17e-12)
    assert misfit < 1e-15


def test_trim_curve_keeps_a_short_bit():
    curve, misfit = blocks.trim_curve(trim_delays(bit0=-0.5e-12))
    assert curve[1] - curve[0] == pytest.approx(1.2e-12)
    assert curve[2] - curve[1] == pytest.approx(2.2e-12)
    assert misfit < 1e-15


def test_trim_curve_follows_a_flattening_delay():
    delays = {f"{prefix}{code}": 160e-12 + 2.6e-12 * code - 0.005e-12 * code ** 2
              for code in blocks.TRIM_CODES for prefix in ("on", "son")}
    delays.update({f"{prefix}{code}": 160e-12 for code in blocks.TRIM_OFF_CODES for prefix in ("off", "roff")})
    curve, misfit = blocks.trim_curve(delays)
    assert curve[63] == pytest.approx(delays["on63"]) and curve[40] == pytest.approx(delays["on40"])
    assert curve[61] - 160e-12 == pytest.approx(2.6e-12 * 61 - 0.005e-12 * 61 ** 2, abs=0.1e-12)
    assert misfit < 0.2e-12
    flat = {name: 160e-12 for name in delays}
    with pytest.raises(blocks.BlockError):
        blocks.trim_curve(flat)


def test_trim_skews_subtract_the_steered_cell():
    skews, _ = blocks.trim_skews(trim_delays(off_slope=0.01e-12))
    assert skews[63 + 63] == pytest.approx(63 * 1.69e-12)
    assert skews[0] == pytest.approx(-63 * 1.69e-12)


def test_trim_skews_take_each_sign_from_its_own_cell():
    skews, _ = blocks.trim_skews(trim_delays(step=1.7e-12, sig_step=1.4e-12))
    assert skews[63 + 20] == pytest.approx(20 * 1.7e-12)
    assert skews[63 - 20] == pytest.approx(-20 * 1.4e-12)
    # swapped: the signal cell the longer step
    skews, _ = blocks.trim_skews(trim_delays(step=1.4e-12, sig_step=1.7e-12))
    assert skews[63 + 20] == pytest.approx(20 * 1.4e-12)
    assert skews[63 - 20] == pytest.approx(-20 * 1.7e-12)


def test_trim_skews_subtract_the_reference_cell_steered_away():
    delays = trim_delays()
    delays["roff63"] += 0.63e-12
    skews, _ = blocks.trim_skews(delays)
    assert skews[0] == pytest.approx(-63 * 1.7e-12 + 0.63e-12)
    assert skews[63 + 63] == pytest.approx(63 * 1.7e-12)


def test_trim_units_are_the_slicers():
    text = (pathlib.Path(__file__).resolve().parents[1] / "circuits" / "slicer.sp").read_text()
    sig = re.search(r"^Xtsig .* trim_delay unit=(\S+)$", text, re.M)
    ref = re.search(r"^Xtref .* trim_delay(?: unit=(\S+))?$", text, re.M)
    assert sig and ref
    assert sig.group(1) == blocks.TRIM_UNITS["sig"]
    assert (ref.group(1) or "1.5u") == blocks.TRIM_UNITS["ref"]


def test_trim_skews_need_every_cell():
    delays = trim_delays()
    del delays["on47"]
    with pytest.raises(blocks.BlockError):
        blocks.trim_skews(delays)
    delays = trim_delays()
    del delays["son31"]
    with pytest.raises(blocks.BlockError):
        blocks.trim_skews(delays)


def test_trim_figures_second_edge():
    times = grid(1.8e-9, 2e-12)
    table = {"time": times}
    for name, _, _, code, _ in blocks.trim_cells():
        delay = 114e-12 + (1.7e-12 * code if name.startswith(("on", "son")) else 0.0)
        first = 130e-12 if code == 63 else 114e-12
        inputs = [0.07e-9, 1.32e-9]
        table[f"in_{name}"] = square(times, [inputs[0], 0.6e-9, inputs[1]])
        table[f"out_{name}"] = square(times, [inputs[0] + first, 0.75e-9, inputs[1] + delay])
    delays = blocks.trim_figures(table, VDD)
    assert delays["on63"] == pytest.approx(114e-12 + 63 * 1.7e-12, abs=0.05e-12)
    assert delays["off0"] == pytest.approx(114e-12, abs=0.05e-12)
    table["out_on8"] = [0.0] * len(times)
    with pytest.raises(blocks.BlockError):
        blocks.trim_figures(table, VDD)


def test_line_figures_follow_each_code():
    hold = 4
    start = 0.3e-9
    rises = [1.0e-9 + k * T for k in range(90)]
    changes = [0.0] + [rises[0] - 150e-12 + (hold + 2 + index * hold) * T
                       for index in range(len(blocks.LINE_CODES) - 1)]
    stop = changes[-1] + hold * T

    def delay(code, odd=False):
        return 2.7e-9 + 41e-12 * code + (3e-12 if code >= 16 else 0.0) + (12e-12 + 1e-12 * code if odd else 0.0)

    times = grid(stop)
    pad_falls = [t - blocks.UI for t in rises]
    true = square(times, sorted(pad_falls + rises), rising_first=False)
    table = {"time": times, "dqs_t": true, "dqs_c": [VDD - v for v in true]}
    for wave, inputs, odd in (("clk_e", rises, False), ("clk_o", pad_falls, True)):
        outputs = []
        for t_in in inputs:
            active = max(index for index, change in enumerate(changes) if change <= t_in)
            outputs.append(t_in + delay(blocks.LINE_CODES[active], odd))
        # high for half a UI, so that the pulses stay apart where the delay drops from code 31 to 15
        table[wave] = square(times, sorted([t for t in outputs if start < t < stop]
                                           + [t + blocks.UI / 2 for t in outputs if start < t + blocks.UI / 2 < stop]))
    code0 = {"line_even": 2.7e-9, "line_odd": 2.712e-9}
    even, odd = blocks.line_figures(table, VDD, start, changes, stop, code0)
    for code in blocks.LINE_CODES:
        assert even[code] == pytest.approx(delay(code), abs=0.5e-12)
        assert odd[code] == pytest.approx(delay(code, odd=True), abs=0.5e-12)
    # a last window shorter than the line's delay
    with pytest.raises(blocks.HoldTooShort):
        blocks.line_figures(table, VDD, start, changes, changes[-1] + T, code0)
    # a line that stops passing edges at code 31
    table["clk_o"] = [value if time < changes[-1] + 1e-9 else 0.0 for time, value in zip(times, table["clk_o"])]
    with pytest.raises(blocks.BlockError, match="lost"):
        blocks.line_figures(table, VDD, start, changes, stop, code0)


def test_largest_misfit_in_either_order():
    curve = [0.0] * 64
    assert blocks.largest_misfit(curve, {15: 1e-12, 47: -2e-12}, (15, 47)) == pytest.approx(2e-12)
    assert blocks.largest_misfit(curve, {15: -2e-12, 47: 1e-12}, (15, 47)) == pytest.approx(2e-12)
    with pytest.raises(blocks.BlockError):
        blocks.largest_misfit(curve, {15: 0.0}, (15, 47))
