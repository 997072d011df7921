import pathlib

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


def test_slicer_clock_follows_the_unit_interval():
    for ui, expected in ((625e-12, "585p 1250p)"), (500e-12, "460p 1000p)")):
        corner = spice.Corner(name="typical", process="tt", vdd=1.2, temp=27.0, params={"vddq": 1.2})
        setting = spice.Setting(corner, pathlib.Path("h"), pathlib.Path("n"), pathlib.Path("r"))
        text, _ = blocks.slicer_deck(setting, 0.84, ui)
        clock = next(line for line in text.splitlines() if line.startswith("Vclk"))
        assert clock.endswith(expected)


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


def strobe_table(delay_even, delay_clk, delay_odd, stop=12e-9):
    times = grid(stop)
    pad_rises = [1.0e-9 + k * T for k in range(9)]
    pad_falls = [t - blocks.UI for t in pad_rises] + [pad_rises[-1] + blocks.UI]
    edges = sorted(pad_falls + pad_rises)
    true = square(times, edges, rising_first=False)
    table = {"time": times, "dqs_t": true, "dqs_c": [VDD - v for v in true]}
    clk_edges = sorted([t + delay_clk for t in pad_rises] + [t + delay_clk + blocks.UI for t in pad_rises])
    table["clk_e"] = square(times, [t for t in clk_edges if t < stop])
    # in_en falls at each sampling instant and rises 400 ps later
    for name, inputs, delay in (("in_en_e", pad_rises, delay_even), ("in_en_o", pad_falls, delay_odd)):
        falls = [t + delay for t in inputs if t + delay + 0.5e-9 < stop]
        table[name] = square(times, sorted(falls + [t + 400e-12 for t in falls]), rising_first=False)
    return table


def test_phase_figures_known_answer():
    table = strobe_table(delay_even=2.75e-9, delay_clk=2.69e-9, delay_odd=2.77e-9)
    figures = blocks.phase_figures(table, VDD, 0.3e-9)
    assert figures["line"] == pytest.approx(2.69e-9, abs=1e-12)
    assert figures["even"] == pytest.approx(2.75e-9, abs=1e-12)
    assert figures["odd_offset"] == pytest.approx(20e-12, abs=1e-12)
    # odd early by the same amount gives the opposite sign
    table = strobe_table(delay_even=2.75e-9, delay_clk=2.69e-9, delay_odd=2.73e-9)
    assert blocks.phase_figures(table, VDD, 0.3e-9)["odd_offset"] == pytest.approx(-20e-12, abs=1e-12)


def test_phase_figures_rejects_a_still_strobe():
    table = strobe_table(2.75e-9, 2.69e-9, 2.77e-9)
    table["dqs_t"] = [0.9] * len(table["time"])
    table["dqs_c"] = [0.3] * len(table["time"])
    with pytest.raises(blocks.BlockError):
        blocks.phase_figures(table, VDD, 0.3e-9)


# slicer

def slicer_table(gain, threshold, gain2, threshold2, vref=0.842, gain2_near=None):
    """Edges of each case after the second in_en fall, from a linear converter whose gain at gain 2
    may differ about VREF (gain2_near)."""
    times = grid(4e-9)
    samples = [0.3e-9, 1.55e-9, 2.8e-9]
    table = {"time": times, "ie0": square(times, sorted(samples + [t + 0.7e-9 for t in samples]),
                                          rising_first=False),
             "vref": [vref] * len(times), "i(vterm_pad)": [-0.3 * 1.2 / 60.0] * len(times)}
    for name, level, g2 in blocks.SLICER_CASES:
        slope, centre = (gain2, threshold2) if g2 else (gain, threshold)
        if g2 and abs(level) < 0.08 and gain2_near:
            slope = gain2_near
        pad = 0.7 * 1.2 + level
        sig = 0.4e-9 + (pad - 0.5) / slope
        ref = 0.4e-9 + (centre - 0.5) / slope
        for net, delay in (("late_sig", sig), ("late_ref", ref)):
            edges = [sample + delay for sample in samples]
            table[f"xs_{name}.{net}"] = square(times, sorted(edges + [t + 0.3e-9 for t in edges]), width=10e-12)
    return table


def test_slicer_figures_known_answer():
    table = slicer_table(gain=1.6e9, threshold=0.846, gain2=3.2e9, threshold2=0.838)
    figures = blocks.slicer_figures(table, VDD, 1.2, 0.84)
    assert figures["gain"] == pytest.approx(1.6e9, rel=0.01)
    assert figures["gain2_ratio"] == pytest.approx(2.0, rel=0.01)
    assert figures["offset"] == pytest.approx(0.846 - 0.842, abs=0.1e-3)
    assert figures["offset_gain2"] == pytest.approx(0.838 - 0.842, abs=0.1e-3)
    assert figures["term_ohm"] == pytest.approx(60.0)
    assert figures["vref"] == pytest.approx(0.842)


def test_slicer_offset_against_vref_at_the_sampling_instant():
    table = slicer_table(gain=1.6e9, threshold=0.846, gain2=3.2e9, threshold2=0.838)
    # VREF sags by 3 mV after the second sample
    table["vref"] = [0.842 if t < 1.6e-9 else 0.839 for t in table["time"]]
    assert blocks.slicer_figures(table, VDD, 1.2, 0.84)["offset"] == pytest.approx(0.004, abs=0.1e-3)


def test_slicer_gain2_from_the_levels_gain_2_serves():
    # gain 2 flattens below VREF + 80 mV; its threshold is the extrapolation of the upper levels
    table = slicer_table(gain=1.6e9, threshold=0.846, gain2=3.2e9, threshold2=0.838, gain2_near=0.5e9)
    figures = blocks.slicer_figures(table, VDD, 1.2, 0.84)
    assert figures["gain2_ratio"] == pytest.approx(2.0, rel=0.01)
    assert figures["offset_gain2"] == pytest.approx(0.838 - 0.842, abs=0.1e-3)


def test_slicer_figures_reject_swapped_edges():
    table = slicer_table(gain=1.6e9, threshold=0.846, gain2=3.2e9, threshold2=0.838)
    for name, _, _ in blocks.SLICER_CASES:
        table[f"xs_{name}.late_sig"], table[f"xs_{name}.late_ref"] = (
            table[f"xs_{name}.late_ref"], table[f"xs_{name}.late_sig"])
    with pytest.raises(measure.MeasureError):
        blocks.slicer_figures(table, VDD, 1.2, 0.84)


def test_slicer_figures_need_conversions_and_current():
    table = slicer_table(gain=1.6e9, threshold=0.846, gain2=3.2e9, threshold2=0.838)
    table["i(vterm_pad)"] = [0.0] * len(table["time"])
    with pytest.raises(blocks.BlockError):
        blocks.slicer_figures(table, VDD, 1.2, 0.84)
    table = slicer_table(gain=1.6e9, threshold=0.846, gain2=3.2e9, threshold2=0.838)
    table["ie0"] = [VDD] * len(table["time"])
    with pytest.raises(blocks.BlockError):
        blocks.slicer_figures(table, VDD, 1.2, 0.84)
    table = slicer_table(gain=1.6e9, threshold=0.846, gain2=3.2e9, threshold2=0.838)
    del table["xs_low.late_sig"]
    with pytest.raises(KeyError):
        blocks.slicer_figures(table, VDD, 1.2, 0.84)


# trim

def trim_delays(step=1.7e-12, bit0=0.0, off_slope=0.0):
    delays = {f"on{code}": 114e-12 + step * code + (bit0 if code & 1 else 0.0) for code in blocks.TRIM_CODES}
    delays.update({f"off{code}": 114e-12 + off_slope * code for code in blocks.TRIM_OFF_CODES})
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
    delays = {f"on{code}": 160e-12 + 2.6e-12 * code - 0.005e-12 * code ** 2 for code in blocks.TRIM_CODES}
    delays.update({f"off{code}": 160e-12 for code in blocks.TRIM_OFF_CODES})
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


def test_trim_skews_need_every_cell():
    delays = trim_delays()
    del delays["on47"]
    with pytest.raises(blocks.BlockError):
        blocks.trim_skews(delays)


def test_trim_figures_second_edge():
    times = grid(1.8e-9, 2e-12)
    table = {"time": times}
    for name, _, _, code in blocks.trim_cells():
        delay = 114e-12 + (1.7e-12 * code if name.startswith("on") else 0.0)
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
    changes = [0.0] + [rises[0] - 150e-12 + (hold + 2 + index * hold) * T for index in range(len(blocks.LINE_CODES) - 1)]
    stop = changes[-1] + hold * T

    def delay(code):
        return 2.7e-9 + 41e-12 * code + (3e-12 if code >= 16 else 0.0)

    outputs = []
    for t_in in rises:
        active = max(index for index, change in enumerate(changes) if change <= t_in)
        outputs.append(t_in + delay(blocks.LINE_CODES[active]))
    times = grid(stop)
    pad_falls = [t - blocks.UI for t in rises]
    true = square(times, sorted(pad_falls + rises), rising_first=False)
    clk = square(times, sorted([t for t in outputs if t < stop] + [t + blocks.UI for t in outputs if t + blocks.UI < stop]))
    table = {"time": times, "dqs_t": true, "dqs_c": [VDD - v for v in true], "clk_e": clk}
    delays = blocks.line_figures(table, VDD, start, changes, stop, 2.7e-9)
    for code in blocks.LINE_CODES:
        assert delays[code] == pytest.approx(delay(code), abs=0.5e-12)
    # a last window shorter than the line's delay
    with pytest.raises(blocks.HoldTooShort):
        blocks.line_figures(table, VDD, start, changes, changes[-1] + T, 2.7e-9)
    # a line that stops passing edges at code 31
    table["clk_e"] = [value if time < changes[-1] + 1e-9 else 0.0 for time, value in zip(times, clk)]
    with pytest.raises(blocks.BlockError, match="lost"):
        blocks.line_figures(table, VDD, start, changes, stop, 2.7e-9)


def test_largest_misfit_in_either_order():
    curve = [0.0] * 64
    assert blocks.largest_misfit(curve, {15: 1e-12, 47: -2e-12}, (15, 47)) == pytest.approx(2e-12)
    assert blocks.largest_misfit(curve, {15: -2e-12, 47: 1e-12}, (15, 47)) == pytest.approx(2e-12)
    with pytest.raises(blocks.BlockError):
        blocks.largest_misfit(curve, {15: 0.0}, (15, 47))
