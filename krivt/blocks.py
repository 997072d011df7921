"""Block figures at one corner from short transistor runs: strobe line, slicer, trim and pads."""

import concurrent.futures
import math
from dataclasses import dataclass

import numpy as np

from . import channel, measure, spice, waves

UI = 625e-12
STROBE = 2 * UI
EDGE = 100e-12
DRIVER_OHM = 40.0
CODE_LIMIT = 63
CODE_EDGE = 40e-12

CHANNEL_DECK = spice.ROOT / "benches" / "channel.sp"

# phase generator loads standing for the converters, muxes and deserializer of the lane
PHASE_LOADS = {"top_rst_b": "30f", "in_en": "30f", "ramp_en": "30f", "cmp_en": "20f",
               "retime": "10f", "decide": "40f"}

# a code edge reaches every switch of the line well within this
CODE_SETTLE = 100e-12

# the strobe pair's idle offset from its mean level, in VDDQ
IDLE_SPLIT = 0.05


class BlockError(RuntimeError):
    pass


class HoldTooShort(BlockError):
    def __init__(self, message, longest):
        super().__init__(message)
        self.longest = longest


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width - 1, -1, -1)]


def sign_magnitude(code):
    """Sign bit then magnitude, msb first; positive codes raise the threshold."""
    code = max(-CODE_LIMIT, min(CODE_LIMIT, int(code)))
    return [1 if code < 0 else 0] + bits_of(abs(code), 6)


def rail(bit):
    return "vdd" if bit else "0"


# deck pieces

def deck_head(setting, title):
    return f"* {title} at {setting.corner.name}\n{setting.includes()}"


def supplies():
    return ("Vdd vdd 0 {vdd}\n"
            "Vddq vddq 0 {vddq}\n")


def control(stop, step, table, vectors, options=""):
    # Floating sampling plates need the node shunts and gmin stepping for the operating point,
    # as in the lane.
    return (f".option rshunt=1e10 itl1=300 gminsteps=100 {options}\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"tran {step * 1e12:g}p {stop * 1e12:.1f}p\n"
            f"wrdata {table} {' '.join(vectors)}\n"
            "rusage all\n"
            ".endc\n.end\n")


def pwl_text(points, scale):
    return " ".join(f"{t * 1e12:.3f}p {value * scale:.5f}" for t, value in points)


def stepped_bits(prefix, width, changes, codes, vdd, edge=CODE_EDGE):
    """Code inputs that take codes[i] from changes[i] on, each bit through 1 kohm as a register
    output would drive it."""
    if len(changes) != len(codes) or not codes:
        raise BlockError("one change time per code is needed")
    text = ""
    for bit in range(width):
        level = (codes[0] >> bit) & 1
        points = [(0.0, level)]
        for t, code in zip(changes[1:], codes[1:]):
            value = (code >> bit) & 1
            if value != level:
                points += [(t, level), (t + edge, value)]
                level = value
        text += (f"V{prefix}{bit} {prefix}{bit}_src 0 PWL({pwl_text(points, vdd)})\n"
                 f"R{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k\n")
    return text


def strobe_sources(start, count, vddq, ui=UI):
    """The DRAM's strobe pair through 40 ohm and its own channel copy, toggling every UI from
    start, falling first. Before start the pair idles a little apart about its mean level, so
    that the amplifier and the line have a defined state at the operating point and the channel
    needs no long settling."""
    text = "* strobe drivers, 40 ohm, linear edges\n"
    for name, first in (("dqs_t", 0), ("dqs_c", 1)):
        level = 0.5 + (IDLE_SPLIT if first == 0 else -IDLE_SPLIT)
        points = [(0.0, level), (start, level)]
        for index in range(count):
            bit = (index + first) % 2
            t = start + index * ui
            points += [(t, points[-1][1]), (t + EDGE, bit)]
        text += f"V{name} {name}_src 0 PWL({pwl_text(points, vddq)})\n"
        text += f"Rdrv_{name} {name}_src {name}_near {DRIVER_OHM}\n"
        text += f"Xch_{name} {name}_near {name} 0 channel\n"
    text += "Xstrobe_term dqs_t dqs_c vddq vdd 0 strobe_pads\n"
    return text


# strobe line

@dataclass
class StrobeLine:
    even: list          # s, even phase's sampling instant after the strobe's rising pad crossing, per code
    odd_offset: float   # s, odd phase's instant after the falling crossing less the even one's, code 0
    hold: int           # strobe periods of the longest code window in the line run
    misfit: float       # s, curve against the delay measured at a check code


def pair_edges(inputs, outputs, first_input):
    """Pairs the k-th output edge with the k-th input edge from first_input on.

    With a fixed code the line passes every edge and makes none, so the order alone pairs them.
    An output edge ahead of the first input edge, or an output interval far from the input's,
    means a lost or extra edge."""
    inputs = [t for t in inputs if t >= first_input]
    if len(inputs) < 2:
        raise BlockError("fewer than two input edges")
    if any(t < inputs[0] for t in outputs):
        raise BlockError("an output edge comes before the first input edge")
    period = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    for earlier, later in zip(outputs, outputs[1:]):
        if abs(later - earlier - period) > 0.3 * period:
            raise BlockError(f"output edges {earlier * 1e9:.3f} and {later * 1e9:.3f} ns are not one "
                             "period apart; the line lost or added an edge")
    count = min(len(inputs), len(outputs))
    if count < 2:
        raise BlockError("fewer than two output edges")
    return list(zip(inputs[:count], outputs[:count]))


def window_delay(inputs, outputs, begin, end, expected, settle=CODE_SETTLE, strobe=STROBE):
    """Delay of the last output edge in [begin, end) whose input edge, the one nearest its output
    less the expected delay, came after the code settled. An output far from every input at that
    delay was launched under an earlier code and is passed over. Raises HoldTooShort when no edge
    is left."""
    inside = [t for t in outputs if begin <= t <= end]
    matched = False
    for t_out in reversed(inside):
        t_in = min(inputs, key=lambda t: abs(t_out - expected - t))
        if abs(t_out - t_in - expected) > 0.45 * strobe:
            continue
        matched = True
        if t_in >= begin + settle:
            return t_out - t_in
    if not matched and end - begin > expected + settle:
        raise BlockError(f"no edge leaves the line near {expected * 1e12:.0f} ps in the code window from "
                         f"{begin * 1e9:.3f} ns; the line lost its edges")
    raise HoldTooShort(f"no edge passes the line within the code window from {begin * 1e9:.3f} ns",
                       expected)


def hold_for(longest, settle=CODE_SETTLE, strobe=STROBE):
    """Strobe periods per code that let one edge through the longest delay after a code change."""
    return max(1, math.ceil((longest + settle + 250e-12) / strobe))


# The line is measured at every even code and at 1 and 31; 15 checks the odd codes between.
LINE_CODES = (0, 1) + tuple(range(2, 32, 2)) + (31, 15)
LINE_SPAN = 2
LINE_CHECKS = (15,)


def piecewise_curve(measured, size, span):
    """Delay for codes 0..size-1 from delays measured at every multiple of span, at size-1 and at
    each low bit alone. A code between multiples takes its low bits' share of the first span,
    scaled to its own span, which follows a delay that flattens or steepens with the load."""
    bits = span.bit_length() - 1
    needed = set(range(0, size, span)) | {size - 1} | {1 << bit for bit in range(bits)}
    missing = sorted(needed - set(measured))
    if span != 1 << bits or missing:
        raise BlockError(f"delays missing at codes {missing}" if missing else f"span {span} is no power of 2")
    weights = [measured[1 << bit] - measured[0] for bit in range(bits)]

    def low(code):
        return sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)

    if not measured[span] > measured[0] or not low(span - 1) > 0:
        raise BlockError("the delay does not grow with its code")
    curve = []
    for code in range(size):
        group, rest = divmod(code, span)
        start = measured[span * group]
        if span * (group + 1) < size:
            scale = (measured[span * (group + 1)] - start) / (measured[span] - measured[0])
        else:
            scale = (measured[size - 1] - start) / low(size - 1 - span * group)
        curve.append(start + low(rest) * scale)
    return curve


def largest_misfit(curve, measured, codes):
    """Largest difference between a curve and the delays measured at the given codes."""
    if not codes or any(code not in measured for code in codes):
        raise BlockError(f"measured delays missing at some of the codes {codes}")
    return max(abs(curve[code] - measured[code]) for code in codes)


def strobe_line(setting, log=lambda text: None, ui=UI):
    """The strobe-line curve from two runs: the line at code 0 with both phase generators, for the
    clock-to-sampling delay of each phase and the odd offset, and the line alone at LINE_CODES."""
    phases = phase_run(setting, ui)
    reach = 0.7
    for _ in range(3):
        try:
            delays = line_run(setting, reach, phases["line"], ui)
            break
        except HoldTooShort:
            reach += 0.4
    else:
        raise BlockError(f"the strobe line reaches further than {reach:.1f} times its code-0 delay")
    hold = max(hold_for(delays[code], strobe=2 * ui) for code in LINE_CODES)
    line = piecewise_curve(delays, 32, LINE_SPAN)
    misfit = largest_misfit(line, delays, LINE_CHECKS)
    log(f"strobe line: {hold} periods per code, steps " + " ".join(
        f"{(later - earlier) * 1e12:.0f}" for earlier, later in zip(line, line[1:]))
        + f" ps, misfit at code 15 {misfit * 1e12:.1f} ps")
    shift = phases["even"] - phases["line"]
    return StrobeLine(even=[delay + shift for delay in line], odd_offset=phases["odd_offset"],
                      hold=hold, misfit=misfit)


def strobe_deck(setting, start, count, title, ui=UI):
    text = deck_head(setting, title)
    text += f".include {CHANNEL_DECK}\n" + supplies()
    text += strobe_sources(start, count, setting.corner.vddq, ui)
    text += "Xbias nbias pbias vdd 0 bias\n"
    text += "Xamp dqs_t dqs_c nbias strobe vdd 0 dqs_amp\n"
    return text


def phase_run(setting, ui=UI):
    """Line at code 0 with both phase generators, a few periods after its first edge."""
    if not CHANNEL_DECK.is_file():
        raise BlockError(f"missing channel netlist {CHANNEL_DECK}")
    vdd = setting.corner.vdd
    start = 0.3e-9
    stop = start + 14 * ui
    text = strobe_deck(setting, start, int((stop - start) / ui) + 2, "strobe phases", ui)
    text += "Xline strobe 0 0 0 0 0 nbias pbias clk_e clk_o vdd 0 dqs_delay\n"
    for phase in "eo":
        nets = " ".join(f"{name}_{phase}" for name in PHASE_LOADS)
        other = "in_en_o" if phase == "e" else "in_en_e"
        text += f"Xphase_{phase} clk_{phase} {other} {nets} vdd 0 phase_gen\n"
        text += "".join(f"Cload_{name}_{phase} {name}_{phase} 0 {load}\n"
                        for name, load in PHASE_LOADS.items())
    run_dir = setting.run_dir / "strobe_phases"
    text += control(stop, 20e-12, "phases.txt",
                    ["v(dqs_t)", "v(dqs_c)", "v(clk_e)", "v(in_en_e)", "v(in_en_o)"])
    spice.run(text, run_dir, "phases")
    return phase_figures(waves.read_table(run_dir / "phases.txt"), vdd, start)


def phase_figures(table, vdd, start):
    """Delays of the last edges in the run: pad rise to clk_e rise and to in_en_e fall, pad fall to
    in_en_o fall."""
    times = table["time"]
    pad = [true - complement for true, complement in zip(table["dqs_t"], table["dqs_c"])]
    rises = measure.crossings(times, pad, 0.0, rising=True, after=start)
    falls = measure.crossings(times, pad, 0.0, rising=False, after=start)
    if not rises or not falls:
        raise BlockError("the strobe does not toggle at the pad")
    figures = {}
    for name, inputs, wave, rising in (("line", rises, "clk_e", True), ("even", rises, "in_en_e", False),
                                       ("odd", falls, "in_en_o", False)):
        outputs = measure.crossings(times, table[wave], vdd / 2, rising=rising, after=start)
        pairs = pair_edges(inputs, outputs, inputs[0])
        if len(pairs) < 2:
            raise BlockError(f"{wave}: fewer than two edges through the line")
        figures[name] = pairs[-1][1] - pairs[-1][0]
    figures["odd_offset"] = figures.pop("odd") - figures["even"]
    return figures


def line_run(setting, reach, code0_delay, ui=UI):
    """The line alone, loaded by the phase generators' input inverters, stepped through LINE_CODES
    after a lead-in at code 0. Each code is held for the periods that its delay needs, taken as
    the code-0 delay grown by `reach` at code 31. Each change comes 150 ps ahead of a rising pad
    crossing from the channel model, so that the first edge of the window is clean."""
    vdd = setting.corner.vdd
    start = 0.3e-9
    strobe = 2 * ui
    first_rise = start + ui + channel.strobe_crossing(ui)
    holds = [hold_for(code0_delay * (1 + reach * code / 31), strobe=strobe) for code in LINE_CODES]
    changes = [0.0] + [first_rise - 150e-12 + (holds[0] + 2 + sum(holds[1:index])) * strobe
                       for index in range(1, len(LINE_CODES))]
    stop = changes[-1] + holds[-1] * strobe
    text = strobe_deck(setting, start, int((stop - start) / ui) + 2, "strobe line curve", ui)
    text += stepped_bits("code", 5, changes, list(LINE_CODES), vdd)
    text += "Xline strobe code4 code3 code2 code1 code0 nbias pbias clk_e clk_o vdd 0 dqs_delay\n"
    text += "Xload_e clk_e_in clk_e vdd 0 sg13g2_inv_2\nXload_o clk_o_in clk_o vdd 0 sg13g2_inv_2\n"
    run_dir = setting.run_dir / "strobe_line"
    text += control(stop, 50e-12, "strobe_line.txt", ["v(dqs_t)", "v(dqs_c)", "v(clk_e)"])
    spice.run(text, run_dir, "strobe_line")
    table = waves.read_table(run_dir / "strobe_line.txt")
    return line_figures(table, vdd, start, changes, stop, code0_delay, strobe)


def line_figures(table, vdd, start, changes, stop, code0_delay, strobe=STROBE):
    times = table["time"]
    pad = [true - complement for true, complement in zip(table["dqs_t"], table["dqs_c"])]
    rises = measure.crossings(times, pad, 0.0, rising=True, after=start)
    outputs = measure.crossings(times, table["clk_e"], vdd / 2, rising=True, after=start)
    if len(rises) < 2 or len(outputs) < 2:
        raise BlockError("the strobe does not pass the line")
    delays = {}
    ends = list(changes[1:]) + [stop]
    for code, begin, end in zip(LINE_CODES, changes, ends):
        guess = code0_delay if code == 0 else expected_delay(delays, code)
        delays[code] = window_delay(rises, outputs, begin, end, guess, strobe=strobe)
    return delays


def expected_delay(known, code):
    """A code's delay from the codes measured so far: between two of them by interpolation, past
    them along the mean step."""
    lower = max(other for other in known if other < code)
    higher = [other for other in known if other > code]
    if higher:
        upper = min(higher)
        return known[lower] + (known[upper] - known[lower]) * (code - lower) / (upper - lower)
    step = (known[lower] - known[0]) / lower if lower else 40e-12
    return known[lower] + step * (code - lower)


# slicer at static inputs

# name, pad level above the measured VREF in volts, gain2
# Gain 2 serves levels from VREF + 100 mV up, and about VREF its edges come out together, so its
# gain and its threshold (extrapolated) are taken from the levels it serves.
SLICER_CASES = (("low", -0.05, 0), ("high", 0.05, 0), ("g2_lower", 0.10, 1), ("g2_upper", 0.20, 1))
EDGE_NETS = ("late_sig", "late_ref")
# The first conversion after the operating point settles the floating plates, so the second is used.
SLICER_CONVERSION = 1


def slicer_deck(setting, vref, ui=UI):
    """Four slicers at code 0 on static pads behind 50 ohm, two per phase generator as in the
    lane, with the VREF divider and the termination on their own."""
    text = deck_head(setting, "slicer figures")
    text += supplies()
    text += "Xbias nbias pbias vdd 0 bias\nXvref vddq vref vdd 0 vref_gen\n"
    text += f"Vclk clk_src 0 PULSE(0 {{vdd}} 200p 40p 40p {(ui - 40e-12) * 1e12:g}p {2 * ui * 1e12:g}p)\n"
    text += "Rclk clk_src clk_in 50\nXdrv clk_b clk_in vdd 0 sg13g2_inv_4\nXdrv2 clk clk_b vdd 0 sg13g2_inv_4\n"
    groups = (len(SLICER_CASES) + 1) // 2
    for group in range(groups):
        text += (f"Xpg{group} clk ie_o tr{group} ie{group} re{group} ce{group} rt{group} dc{group} "
                 "vdd 0 phase_gen\n")
        text += f"Cw_rt{group} rt{group} 0 10f\nCw_dc{group} dc{group} 0 40f\n"
    # the other phase, a twin generator on the complementary clock with a phase's slicer loads
    text += f".include {spice.ROOT / 'benches' / 'phase_loads.sp'}\n"
    text += f"Vclk_o clk_o_src 0 PULSE({{vdd}} 0 200p 40p 40p {(ui - 40e-12) * 1e12:g}p {2 * ui * 1e12:g}p)\n"
    text += "Rclk_o clk_o_src clk_o_in 50\nXdrv_o clk_o_b clk_o_in vdd 0 sg13g2_inv_4\n"
    text += "Xdrv2_o clk_o clk_o_b vdd 0 sg13g2_inv_4\n"
    text += "Xpg_o clk_o ie0 tr_o ie_o re_o ce_o rt_o dc_o vdd 0 phase_gen\n"
    text += "Xloads_o tr_o ie_o re_o ce_o vref nbias vdd 0 phase_loads\n"
    vectors = []
    zero = " ".join(rail(bit) for bit in sign_magnitude(0))
    for index, (name, level, gain2) in enumerate(SLICER_CASES):
        group = index // 2
        text += (f"Vpad_{name} pad_src_{name} 0 {vref + level:.5f}\n"
                 f"Rpad_{name} pad_src_{name} pad_{name} 50\n")
        text += (f"Xs_{name} pad_{name} vref 0 {rail(gain2)} tr{group} ie{group} re{group} ce{group} "
                 f"nbias pbias\n+ {zero} q_{name} qb_{name} vdd 0 slicer\n")
        vectors += [f"v(xs_{name}.{net})" for net in EDGE_NETS]
    text += "* termination at VREF's nominal level\n"
    text += "Vterm_pad term_pad 0 {0.7*vddq}\nXterm term_pad vddq vdd 0 rx_term\n"
    vectors += ["v(vref)", "i(vterm_pad)", "v(ie0)"]
    return text, vectors


def slicer(setting, ui=UI):
    """Threshold offset, converter gain and gain-2 ratio of a slicer at code 0, VREF and the
    termination resistance."""
    vddq, vdd = setting.corner.vddq, setting.corner.vdd
    # The pads are set about the divider's nominal output; the figures are taken against the
    # VREF the divider really gives, read in the same run.
    vref = 0.70 * vddq
    text, vectors = slicer_deck(setting, vref, ui)
    stop = 200e-12 + SLICER_CONVERSION * 2 * ui + 1.2e-9
    run_dir = setting.run_dir / "slicer"
    text += control(stop, 10e-12, "slicer.txt", vectors)
    spice.run(text, run_dir, "slicer")
    table = waves.read_table(run_dir / "slicer.txt")
    return slicer_figures(table, vdd, vddq, vref)


def conversion_skews(table, vdd, names, conversion=SLICER_CONVERSION):
    """t(reference edge) - t(signal edge) of each slicer in one conversion, which begins at that
    falling crossing of in_en, and that instant as "sample"."""
    times = table["time"]
    samples = measure.crossings(times, table["ie0"], vdd / 2, rising=False)
    if len(samples) <= conversion:
        raise BlockError(f"{len(samples)} conversions in the slicer run, {conversion + 1} needed")
    sample = samples[conversion]
    skews = {"sample": sample}
    for name in names:
        sig = measure.first_crossing(times, table[f"xs_{name}.late_sig"], vdd / 2, after=sample)
        ref = measure.first_crossing(times, table[f"xs_{name}.late_ref"], vdd / 2, after=sample)
        skews[name] = ref - sig
    return skews


def slicer_figures(table, vdd, vddq, vref_nominal):
    levels = {name: vref_nominal + level for name, level, _ in SLICER_CASES}
    skews = conversion_skews(table, vdd, levels)
    # the reference converter holds VREF as it was at the sampling instant
    vref = float(np.interp(skews.pop("sample"), table["time"], table["vref"]))
    threshold, gain = measure.slicer_threshold(levels["low"], levels["high"], skews["low"], skews["high"])
    threshold2, gain2 = measure.slicer_threshold(levels["g2_lower"], levels["g2_upper"],
                                                 skews["g2_lower"], skews["g2_upper"])
    current = abs(table["i(vterm_pad)"][-1])
    if current <= 0:
        raise BlockError("the termination drew no current")
    return {
        "offset": threshold - vref,
        "offset_gain2": threshold2 - vref,
        "gain": gain,
        "gain2_ratio": gain2 / gain,
        "vref": vref,
        "term_ohm": (vddq - 0.7 * vddq) / current,
    }


# trim delays

# The delay is measured at every multiple of 8 and at the low bits alone; 15, 31 and 47 check the
# curve.
TRIM_CODES = (0, 1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 63, 15, 31, 47)
TRIM_CHECKS = (15, 31, 47)
# The two cells of a slicer are the same circuit, so cells with the code steered away give the
# other sign.
TRIM_OFF_CODES = (0, 63)


def trim_cells():
    cells = [(f"on{code}", "vdd", 0, code) for code in TRIM_CODES]
    cells += [(f"off{code}", "0", 0, code) for code in TRIM_OFF_CODES]
    return cells


def trim(setting):
    """Rising-edge delays of trim cells at fixed codes, each driven by a kit inverter and loaded by
    a time comparator, on the second edge after the floating bottom plates have settled."""
    vdd = setting.corner.vdd
    text = deck_head(setting, "trim curve")
    text += "Vdd vdd 0 {vdd}\nXbias nbias pbias vdd 0 bias\n"
    text += "Vstim stim_s 0 PULSE({vdd} 0 50p 40p 40p 450p 1.25n)\nRstim stim_s stim 50\n"
    text += "Ven en_s 0 PULSE(0 {vdd} 0 40p 40p 900p 1.25n)\nRen en_s en 50\n"
    vectors = []
    for name, side, sign, code in trim_cells():
        magnitude = " ".join(rail(bit) for bit in bits_of(code, 6))
        text += f"Xdrive_{name} in_{name} stim vdd 0 sg13g2_inv_1\n"
        text += (f"Xt_{name} in_{name} {side} {rail(sign)} {magnitude} nbias pbias out_{name} vdd 0 "
                 "trim_delay\n")
        text += f"Xload_{name} out_{name} 0 en lq_{name} lqb_{name} vdd 0 time_comparator\n"
        vectors += [f"v(in_{name})", f"v(out_{name})"]
    run_dir = setting.run_dir / "trim"
    text += control(STROBE + 500e-12, 10e-12, "trim.txt", vectors)
    spice.run(text, run_dir, "trim")
    return trim_figures(waves.read_table(run_dir / "trim.txt"), vdd)


def trim_figures(table, vdd):
    """Delay of each cell's second rising edge, by cell name."""
    times = table["time"]
    delays = {}
    for name, _, _, _ in trim_cells():
        inputs = measure.crossings(times, table[f"in_{name}"], vdd / 2)
        outputs = measure.crossings(times, table[f"out_{name}"], vdd / 2)
        if len(inputs) < 2 or len(outputs) < 2:
            raise BlockError(f"trim cell {name}: {len(inputs)} input and {len(outputs)} output edges, 2 needed")
        delay = outputs[1] - inputs[1]
        if not 0 < delay < inputs[1] - inputs[0]:
            raise BlockError(f"trim cell {name}: delay {delay * 1e12:.1f} ps is no trim delay")
        delays[name] = delay
    return delays


def trim_curve(delays):
    """Delays of the applied cell for magnitudes 0..63, and the largest misfit at a check code."""
    missing = [name for name, _, _, _ in trim_cells() if name not in delays]
    if missing:
        raise BlockError(f"trim delays missing for {missing}")
    on = {code: delays[f"on{code}"] for code in TRIM_CODES}
    curve = piecewise_curve(on, 64, 8)
    return curve, largest_misfit(curve, on, TRIM_CHECKS)


def trim_skews(delays):
    """Added reference-minus-signal skew for signed codes -63..63, zero at code 0, and the fit's
    misfit. A positive code delays the reference edge, a negative one the signal edge; the cell
    steered away sits at its shortest delay, taken as linear in the code between its two runs."""
    on, misfit = trim_curve(delays)
    low, high = (delays[f"off{code}"] for code in TRIM_OFF_CODES)
    off = [low + (high - low) * code / 63 for code in range(64)]
    base = on[0] - off[0]
    negative = [off[m] - on[m] - base for m in range(63, 0, -1)]
    positive = [on[m] - off[m] - base for m in range(64)]
    return negative + positive, misfit


# one corner

@dataclass
class Figures:
    strobe: StrobeLine
    slicer: dict
    trim_skew: list     # s, codes -63..63


def characterise(setting, log=lambda text: None, ui=UI):
    """Every block figure at the setting's corner. The strobe runs and the slicer and trim runs
    go side by side, two ngspice runs at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        strobe_job = pool.submit(strobe_line, setting, log, ui)
        slicer_job = pool.submit(slicer, setting, ui)
        figures = slicer_job.result()
        trim_job = pool.submit(trim, setting)
        strobe = strobe_job.result()
        skews, trim_misfit = trim_skews(trim_job.result())
    log(f"strobe line: even phase {strobe.even[0] * 1e12:.1f} ps after the rising crossing at code 0, "
        f"{(strobe.even[-1] - strobe.even[0]) * 1e12:.1f} ps reach, odd offset {strobe.odd_offset * 1e12:.1f} ps")
    log("slicer: offset {:.2f} mV ({:.2f} mV at gain 2), gain {:.3f} mV/ps, gain-2 ratio {:.3f}, "
        "vref {:.4f} V, termination {:.2f} ohm".format(
            figures["offset"] * 1e3, figures["offset_gain2"] * 1e3, figures["gain"] * 1e-9,
            figures["gain2_ratio"], figures["vref"], figures["term_ohm"]))
    log(f"trim: {skews[0] * 1e12:.1f} ps at -63, {skews[-1] * 1e12:.1f} ps at +63, "
        f"{figures['gain'] * skews[-1] / 63 * 1e3:.3f} mV mean step at gain 1, check codes within "
        f"{trim_misfit * 1e12:.2f} ps")
    return Figures(strobe=strobe, slicer=figures, trim_skew=skews)
