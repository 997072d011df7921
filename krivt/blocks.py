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
    # as in the lane. Only the written vectors are kept, because ngspice otherwise holds every
    # node of the run.
    return (f".option rshunt=1e10 itl1=300 gminsteps=100 {options}\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"save {' '.join(vectors)}\n"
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


# strobe path

@dataclass
class StrobeLine:
    even: list          # s, strobe's rising pad crossing to clk_e rising at the phase generator, per code
    odd: list           # s, falling pad crossing to clk_o rising, per code
    hold: int           # strobe periods of the longest code window in the line run
    misfit: float       # s, curves against the delays measured at a check code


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
# UI of the code-0 run after the strobe starts
PHASE_RUN_UI = 14
# Strobe periods at code 0 ahead of the first code window. The line's delay creeps up by about
# 10 ps over its first 10 ns from the operating point (typical, code 18).
LEAD_PERIODS = 6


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


def strobe_line(setting, code0, log=lambda text: None, ui=UI):
    """The line's curves for both phases from the line stepped through LINE_CODES, with the phase
    generators on its outputs. code0 holds the delays of the code-0 run (phase_figures), from
    which each code's hold is sized."""
    reach = 0.7
    for _ in range(3):
        try:
            even, odd = line_run(setting, reach, code0, ui)
            break
        except HoldTooShort:
            reach += 0.4
    else:
        raise BlockError(f"the strobe line reaches further than {reach:.1f} times its code-0 delay")
    hold = max(hold_for(max(even[code], odd[code]) + ui, strobe=2 * ui) for code in LINE_CODES)
    curves = [piecewise_curve(delays, 32, LINE_SPAN) for delays in (even, odd)]
    misfit = max(largest_misfit(curve, delays, LINE_CHECKS) for curve, delays in zip(curves, (even, odd)))
    log(f"strobe line: {hold} periods per code, steps " + " ".join(
        f"{(later - earlier) * 1e12:.0f}" for earlier, later in zip(curves[0], curves[0][1:]))
        + f" ps, misfit at code 15 {misfit * 1e12:.1f} ps")
    return StrobeLine(even=curves[0], odd=curves[1], hold=hold, misfit=misfit)


def strobe_deck(setting, start, count, title, ui=UI):
    text = deck_head(setting, title)
    text += f".include {CHANNEL_DECK}\n" + supplies()
    text += strobe_sources(start, count, setting.corner.vddq, ui)
    text += "Xbias nbias pbias vdd 0 bias\n"
    text += "Xamp dqs_t dqs_c nbias strobe vdd 0 dqs_amp\n"
    return text


STROBE_VECTORS = ["v(dqs_t)", "v(dqs_c)", "v(clk_e)", "v(clk_o)", "v(in_en_e)", "v(in_en_o)"]


def lane_numerics():
    """The lane run's simulator options and largest step. The starved line's delay depends on
    them, so the strobe-path runs take the lane's own."""
    from . import lane

    return lane.LANE_OPTIONS, lane.LANE_STEP


def phase_run(setting, name, start, stop, changes, codes, ui=UI):
    """Strobe pads, channel, amplifier and line with both phase generators on its outputs, the
    generators' outputs loaded as PHASE_LOADS, the line's code taking codes[i] from changes[i]."""
    if not CHANNEL_DECK.is_file():
        raise BlockError(f"missing channel netlist {CHANNEL_DECK}")
    text = strobe_deck(setting, start, int((stop - start) / ui) + 2, name.replace("_", " "), ui)
    text += stepped_bits("code", 5, changes, list(codes), setting.corner.vdd)
    text += "Xline strobe code4 code3 code2 code1 code0 nbias pbias clk_e clk_o vdd 0 dqs_delay\n"
    for phase in "eo":
        nets = " ".join(f"{name}_{phase}" for name in PHASE_LOADS)
        other = "in_en_o" if phase == "e" else "in_en_e"
        text += f"Xphase_{phase} clk_{phase} {other} {nets} vdd 0 phase_gen\n"
        text += "".join(f"Cload_{name}_{phase} {name}_{phase} 0 {load}\n"
                        for name, load in PHASE_LOADS.items())
    run_dir = setting.run_dir / name
    options, step = lane_numerics()
    text += control(stop, step, f"{name}.txt", STROBE_VECTORS, options)
    spice.run(text, run_dir, name)
    return waves.read_table(run_dir / f"{name}.txt")


def code0_run(setting, ui=UI):
    """The strobe path at code 0, a few periods after its first edge."""
    start = 0.3e-9
    stop = start + PHASE_RUN_UI * ui
    table = phase_run(setting, "strobe_phases", start, stop, [0.0], [0], ui)
    return phase_figures(table, setting.corner.vdd, start)


def pad_crossings(table, start):
    times = table["time"]
    pad = [true - complement for true, complement in zip(table["dqs_t"], table["dqs_c"])]
    rises = measure.crossings(times, pad, 0.0, rising=True, after=start)
    falls = measure.crossings(times, pad, 0.0, rising=False, after=start)
    if len(rises) < 2 or len(falls) < 2:
        raise BlockError("the strobe does not toggle at the pad")
    return rises, falls


def phase_figures(table, vdd, start):
    """Delays of the last edges in the run: pad rise to clk_e rise and to in_en_e fall, pad fall
    to clk_o rise and to in_en_o fall."""
    times = table["time"]
    rises, falls = pad_crossings(table, start)
    figures = {}
    for name, inputs, wave, rising in (("line_even", rises, "clk_e", True), ("even", rises, "in_en_e", False),
                                       ("line_odd", falls, "clk_o", True), ("odd", falls, "in_en_o", False)):
        outputs = measure.crossings(times, table[wave], vdd / 2, rising=rising, after=start)
        pairs = pair_edges(inputs, outputs, inputs[0])
        if len(pairs) < 2:
            raise BlockError(f"{wave}: fewer than two edges through the line")
        figures[name] = pairs[-1][1] - pairs[-1][0]
    return figures


def line_run(setting, reach, code0, ui=UI):
    """The strobe path stepped through LINE_CODES after a lead-in at code 0. Each code is held for
    the periods that its delay needs, taken as the code-0 delay grown by `reach` at code 31. Each
    change comes 150 ps ahead of a rising pad crossing from the channel model, so that the first
    edge of the window is clean."""
    start = 0.3e-9
    strobe = 2 * ui
    longest0 = max(code0["line_even"], code0["line_odd"])
    first_rise = start + ui + channel.strobe_crossing(ui)
    # The first falling crossing after a change comes a UI after the rising one, so the odd
    # phase's edge needs that UI more.
    holds = [hold_for(longest0 * (1 + reach * code / 31) + ui, strobe=strobe) for code in LINE_CODES]
    changes = [0.0] + [first_rise - 150e-12 + (holds[0] + LEAD_PERIODS + sum(holds[1:index])) * strobe
                       for index in range(1, len(LINE_CODES))]
    stop = changes[-1] + holds[-1] * strobe
    table = phase_run(setting, "strobe_line", start, stop, changes, LINE_CODES, ui)
    return line_figures(table, setting.corner.vdd, start, changes, stop, code0, strobe)


def line_figures(table, vdd, start, changes, stop, code0, strobe=STROBE):
    """Each code window's delays, pad rise to clk_e rise and pad fall to clk_o rise."""
    times = table["time"]
    rises, falls = pad_crossings(table, start)
    found = []
    for inputs, wave, first in ((rises, "clk_e", code0["line_even"]), (falls, "clk_o", code0["line_odd"])):
        outputs = measure.crossings(times, table[wave], vdd / 2, rising=True, after=start)
        if len(outputs) < 2:
            raise BlockError(f"the strobe does not pass the line to {wave}")
        delays = {}
        ends = list(changes[1:]) + [stop]
        for code, begin, end in zip(LINE_CODES, changes, ends):
            guess = first if code == 0 else expected_delay(delays, code)
            delays[code] = window_delay(inputs, outputs, begin, end, guess, strobe=strobe)
        found.append(delays)
    return found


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


# converters

@dataclass
class Converter:
    levels: list            # V from VREF, rising, gain 1
    skew: list              # s, signal edge less reference edge at trim code 0, per level
    levels_gain2: list      # V from VREF, gain 2
    skew_gain2: list
    lag_rise: float         # s, see model.Params
    lag_fall: float
    memory_levels: list     # V from VREF
    memory: list            # s/V, see model.Params
    vref: float             # V, at the sampling instants
    term_ohm: float
    clock_to_sample: dict   # s, clk_e rise to in_en_e fall ("e") and clk_o rise to in_en_o fall ("o")


# Each slicer converts once per strobe period through its phase's generator, two slicers on each
# as in the lane, all at trim code 0. A number is the pad level from VREF in volts at that
# conversion; "rise" and "fall" ramp the pad through VREF at SLEW about the expected instant. The
# first conversion settles the plates from the operating point and is not used.
CONVERTER_RUNS = (
    ("e1", "e", 0, (-0.3, -0.3, 0.0, -0.25, -0.2, -0.3, 0.2, -0.15, -0.1, -0.05, "rise")),
    ("o1", "o", 0, (0.3, 0.3, -0.2, 0.3, 0.0, 0.25, 0.2, 0.15, 0.1, 0.05, "fall")),
    ("e2", "e", 1, (-0.3, -0.3, -0.25, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.075, 0.1)),
    ("o2", "o", 1, (0.3, 0.3, 0.25, 0.2, 0.175, 0.15, 0.125, 0.1, 0.075, 0.3, 0.3)),
)
# Each memory pair holds one level after a last sample above it and after one below it, as
# (slicer, conversion) twice.
MEMORY_PAIRS = {-0.2: (("e1", 4), ("o1", 2)), 0.0: (("e1", 2), ("o1", 4)), 0.2: (("e1", 6), ("o1", 6))}
SLEW = 1e9
RAMP = 0.25
# The pad takes each level this long after the last sampling instant.
LEVEL_CHANGE = 150e-12
LEVEL_EDGE = 40e-12
# the DQ pad as the slicers see it in the lane: termination and channel, and the pad capacitance
PAD_OHM = 30.0
PAD_CAP = "200f"
# V from VREF; a level this far out may lie beyond the converter's range
OUTER_LEVEL = 0.25
# a measured level this far from its schedule means the pad was not where the run meant it
LEVEL_TOLERANCE = 0.03
# VREF's place as a fraction of VDDQ, about which the converter run sets its pads
VREF_RATIO = 0.70
FIRST_CLOCK = 200e-12
# V from VREF, the levels gain 2 serves
GAIN2_SPAN = (0.1, 0.3)
# the clock source's edge and its two kit inverters, ahead of the phase generator
CLOCK_DRIVER = 100e-12
EDGE_NETS = ("late_sig", "late_ref")


def schedule_times(phase, count, clock_to_sample, ui=UI):
    """Expected sampling instants of a phase's conversions."""
    first = FIRST_CLOCK + CLOCK_DRIVER + (ui if phase == "o" else 0.0) + clock_to_sample
    return [first + index * 2 * ui for index in range(count)]


def pad_points(conversions, instants):
    """PWL points (s, V from VREF) of one slicer's pad: each level from LEVEL_CHANGE after the
    instant before, each ramp from 250 ps before its instant to LEVEL_CHANGE after it."""
    points = []
    for index, (level, instant) in enumerate(zip(conversions, instants)):
        change = instants[index - 1] + LEVEL_CHANGE if index else 0.0
        if isinstance(level, str):
            sign = {"rise": 1, "fall": -1}[level]
            ramp_start = instant - RAMP / SLEW
            if ramp_start < change + LEVEL_EDGE:
                raise BlockError("a ramp starts before the conversion ahead of it ends")
            start_level = -sign * RAMP
            end_level = sign * LEVEL_CHANGE * SLEW
            if points and change > points[-1][0]:
                points.append((change, points[-1][1]))
            points += [(change + LEVEL_EDGE, start_level), (ramp_start, start_level),
                       (instant + LEVEL_CHANGE, end_level)]
        elif points:
            if change > points[-1][0]:
                points.append((change, points[-1][1]))
            points.append((change + LEVEL_EDGE, level))
        else:
            points.append((0.0, level))
    return points


def slicer_deck(setting, vref, clock_to_sample, ui=UI):
    """Four slicers at code 0, two on each phase generator as in the lane, clocked by the strobe
    line's two outputs as kit inverters drive them, with the VREF divider and the termination on
    their own. Each pad follows its schedule behind the pad's own source impedance."""
    text = deck_head(setting, "converter curves")
    text += supplies()
    text += "Xbias nbias pbias vdd 0 bias\nXvref vddq vref vdd 0 vref_gen\n"
    for phase, delay in (("e", FIRST_CLOCK), ("o", FIRST_CLOCK + ui)):
        text += (f"Vclk_{phase} clk_{phase}_src 0 PULSE(0 {{vdd}} {delay * 1e12:g}p 40p 40p "
                 f"{(ui - 40e-12) * 1e12:g}p {2 * ui * 1e12:g}p)\n"
                 f"Rclk_{phase} clk_{phase}_src clk_{phase}_in 50\n"
                 f"Xclk_{phase}_b clk_{phase}_b clk_{phase}_in vdd 0 sg13g2_inv_1\n"
                 f"Xclk_{phase} clk_{phase} clk_{phase}_b vdd 0 sg13g2_inv_2\n")
    for phase in "eo":
        nets = " ".join(f"{name}_{phase}" for name in PHASE_LOADS)
        other = "in_en_o" if phase == "e" else "in_en_e"
        text += f"Xphase_{phase} clk_{phase} {other} {nets} vdd 0 phase_gen\n"
        text += f"Cw_retime_{phase} retime_{phase} 0 10f\nCw_decide_{phase} decide_{phase} 0 40f\n"
    vectors = []
    zero = " ".join(rail(bit) for bit in sign_magnitude(0))
    count = max(len(conversions) for _, _, _, conversions in CONVERTER_RUNS)
    for name, phase, gain2, conversions in CONVERTER_RUNS:
        instants = schedule_times(phase, len(conversions), clock_to_sample[phase], ui)
        points = [(t, vref + level) for t, level in pad_points(conversions, instants)]
        text += (f"Vpad_{name} pad_src_{name} 0 PWL({pwl_text(points, 1.0)})\n"
                 f"Rpad_{name} pad_src_{name} pad_{name} {PAD_OHM:g}\nCpad_{name} pad_{name} 0 {PAD_CAP}\n")
        text += (f"Xs_{name} pad_{name} vref 0 {rail(gain2)} top_rst_b_{phase} in_en_{phase} ramp_en_{phase} "
                 f"cmp_en_{phase} nbias pbias\n+ {zero} q_{name} qb_{name} vdd 0 slicer\n")
        vectors += [f"v(pad_{name})"] + [f"v(xs_{name}.{net})" for net in EDGE_NETS]
    text += "* termination at VREF's nominal level\n"
    text += f"Vterm_pad term_pad 0 {{{VREF_RATIO:g}*vddq}}\nXterm term_pad vddq vdd 0 rx_term\n"
    vectors += ["v(vref)", "i(vterm_pad)", "v(clk_e)", "v(clk_o)", "v(in_en_e)", "v(in_en_o)"]
    last = schedule_times("o", count, clock_to_sample["o"], ui)[-1]
    return text, vectors, last + 0.9e-9



def converter(setting, clock_to_sample, ui=UI):
    """Converter curves at both gains, sampling lags, memory, VREF and the termination, from one
    run of four slicers. clock_to_sample gives each phase's expected clock-to-sample delay, from
    which the pads are timed."""
    vddq, vdd = setting.corner.vddq, setting.corner.vdd
    # The pads are set about the divider's nominal output; the figures are taken against the
    # VREF the divider really gives, read in the same run.
    vref = VREF_RATIO * vddq
    text, vectors, stop = slicer_deck(setting, vref, clock_to_sample, ui)
    run_dir = setting.run_dir / "slicer"
    text += control(stop, 10e-12, "slicer.txt", vectors)
    spice.run(text, run_dir, "slicer")
    table = waves.read_table(run_dir / "slicer.txt")
    return converter_figures(table, vdd, vddq, ui)


def sampling_instants(table, vdd, phase, count, ui=UI):
    """Each in_en fall of a phase that follows one of the phase's clock rises, the first `count`,
    and the mean clock-to-sample delay from the second on."""
    times = table["time"]
    clocks = measure.crossings(times, table[f"clk_{phase}"], vdd / 2, rising=True)
    samples = measure.crossings(times, table[f"in_en_{phase}"], vdd / 2, rising=False)
    instants = []
    for clock in clocks[:count]:
        later = [t for t in samples if clock < t < clock + ui]
        if not later:
            raise BlockError(f"in_en_{phase} does not fall within a UI of the clock edge at {clock * 1e9:.3f} ns")
        instants.append(later[0])
    if len(instants) < count:
        raise BlockError(f"{len(instants)} conversions of phase {phase} in the converter run, {count} needed")
    delays = [sample - clock for sample, clock in zip(instants[1:], clocks[1:])]
    return instants, sum(delays) / len(delays)


def converter_figures(table, vdd, vddq, ui=UI):
    times = table["time"]
    samples = {}
    delays = {}
    for phase in "eo":
        count = max(len(conversions) for _, p, _, conversions in CONVERTER_RUNS if p == phase)
        samples[phase], delays[phase] = sampling_instants(table, vdd, phase, count, ui)

    # every conversion: scheduled level, pad and previous pad from VREF, slope, skew
    nominal = VREF_RATIO * vddq
    found = {}
    every_instant = []
    for name, phase, gain2, conversions in CONVERTER_RUNS:
        instants = samples[phase][:len(conversions)]
        every_instant += instants
        rows = []
        for index, (level, instant) in enumerate(zip(conversions, instants)):
            try:
                skew = measure.edge_skews(times, table[f"xs_{name}.late_sig"], table[f"xs_{name}.late_ref"],
                                          [instant], vdd / 2, 1.6 * ui)[0]
            except measure.MeasureError:
                # Beyond its range the converter's edge does not come at all, which ends its curve
                # there; anywhere else a missing edge is a broken run.
                if isinstance(level, str) or abs(level) < OUTER_LEVEL:
                    raise
                skew = None
            reference = float(np.interp(instant, times, table["vref"]))
            absolute = float(np.interp(instant, times, table[f"pad_{name}"]))
            pad = absolute - reference
            slope = float(np.interp(instant + 20e-12, times, table[f"pad_{name}"])
                          - np.interp(instant - 20e-12, times, table[f"pad_{name}"])) / 40e-12
            # The schedule is about the divider's nominal output, so a pad that missed it is told
            # apart from a VREF that sits off its place.
            if not isinstance(level, str) and abs(absolute - nominal - level) > LEVEL_TOLERANCE:
                raise BlockError(f"slicer {name}: pad {(absolute - nominal) * 1e3:.1f} mV from "
                                 f"VREF's nominal level at conversion {index}, scheduled {level * 1e3:.0f} mV")
            previous = rows[-1]["pad"] if rows else pad
            rows.append({"index": index, "level": level, "pad": pad, "previous": previous, "slope": slope,
                         "skew": skew, "gain2": gain2})
        # the first conversion follows the operating point
        found[name] = rows[1:]
    vref = float(np.mean([np.interp(t, times, table["vref"]) for t in every_instant]))

    rough = static_curve([row for rows in found.values() for row in rows if not row["gain2"]], None)
    levels = sorted(MEMORY_PAIRS)
    memory = [memory_from(found, level, rough) for level in levels]
    # The memory is taken at gain 1; at gain 2 its skew is scaled by the curves' ratio over the
    # span gain 2 serves.
    rough2 = static_curve([row for rows in found.values() for row in rows if row["gain2"]], None)
    span = [np.interp(GAIN2_SPAN, *curve) for curve in (rough, rough2)]
    scale = (span[1][1] - span[1][0]) / (span[0][1] - span[0][0])
    curves = {}
    for gain2, factor in ((0, 1.0), (1, scale)):
        curves[gain2] = static_curve([row for rows in found.values() for row in rows if row["gain2"] == gain2],
                                     (levels, [value * factor for value in memory]))
    lags = {}
    for rows in found.values():
        for row in rows:
            if isinstance(row["level"], str):
                lags[row["level"]] = lag_from(row, curves[0], (levels, memory))
    if set(lags) != {"rise", "fall"}:
        raise BlockError("the converter run needs one rising and one falling ramp")

    current = abs(table["i(vterm_pad)"][-1])
    if current <= 0:
        raise BlockError("the termination drew no current")
    return Converter(levels=curves[0][0], skew=curves[0][1], levels_gain2=curves[1][0], skew_gain2=curves[1][1],
                     lag_rise=lags["rise"], lag_fall=lags["fall"], memory_levels=levels, memory=memory, vref=vref,
                     term_ohm=(vddq - VREF_RATIO * vddq) / current, clock_to_sample=delays)


def local_level(points, skew):
    """Level of a skew on a curve given as (level, skew) points, by the run of points about VREF
    whose skew rises with the level. Below and above the run the converter is taken as linear."""
    points = sorted(points)
    levels = [point[0] for point in points]
    skews = [point[1] for point in points]
    low = high = min(range(len(points)), key=lambda index: abs(levels[index]))
    while low > 0 and skews[low - 1] < skews[low]:
        low -= 1
    while high < len(points) - 1 and skews[high + 1] > skews[high]:
        high += 1
    if high - low < 1:
        raise BlockError("the converter's skew does not rise with the level about VREF")
    levels, skews = levels[low:high + 1], skews[low:high + 1]
    if skew < skews[0]:
        return levels[0] + (skew - skews[0]) * (levels[1] - levels[0]) / (skews[1] - skews[0])
    if skew > skews[-1]:
        return levels[-1] + (skew - skews[-1]) * (levels[-1] - levels[-2]) / (skews[-1] - skews[-2])
    return float(np.interp(skew, skews, levels))


def memory_from(found, level, rough):
    """Skew per volt of the last sample above the level, at one memory pair's level. The two
    conversions of the pair sit a few millivolts apart, which the rough curve takes out."""
    pair = [row for name, index in MEMORY_PAIRS[level] for row in found.get(name, []) if row["index"] == index]
    if len(pair) != 2 or any(row["skew"] is None for row in pair):
        raise BlockError(f"the memory pair at {level * 1e3:.0f} mV is missing from the converter run")
    levels, skews = rough
    lead = [row["previous"] - row["pad"] for row in pair]
    if abs(lead[0] - lead[1]) < 0.2:
        raise BlockError(f"the memory pair at {level * 1e3:.0f} mV follows samples too close together")
    slope = float(np.interp(pair[0]["pad"], levels, np.gradient(skews, levels)))
    return ((pair[0]["skew"] - pair[1]["skew"]) - slope * (pair[0]["pad"] - pair[1]["pad"])) / (lead[0] - lead[1])


def memory_taken_out(row, memory):
    """A conversion's skew without the memory of its last sample; memory is (levels, s/V) or None."""
    if memory is None:
        return row["skew"]
    return row["skew"] - float(np.interp(row["pad"], *memory)) * (row["previous"] - row["pad"])


def static_curve(rows, memory):
    """Pad level and skew, memory taken out, at each scheduled level, repeated levels averaged,
    ramps left out."""
    grouped = {}
    for row in rows:
        if isinstance(row["level"], str) or row["skew"] is None:
            continue
        grouped.setdefault(row["level"], []).append((row["pad"], memory_taken_out(row, memory)))
    if len(grouped) < 3:
        raise BlockError("fewer than three converter levels")
    levels = [float(np.mean([pad for pad, _ in grouped[level]])) for level in sorted(grouped)]
    skews = [float(np.mean([skew for _, skew in grouped[level]])) for level in sorted(grouped)]
    return levels, skews


def lag_from(row, curve, memory):
    """Sampling lag of a ramp conversion: how much earlier the pad was at the level the converter
    holds, memory taken out."""
    if abs(row["slope"]) < 0.5 * SLEW or (row["slope"] > 0) != (row["level"] == "rise"):
        raise BlockError(f"the {row['level']} ramp moves at {row['slope'] * 1e-9:.2f} mV/ps at its instant")
    held = local_level(list(zip(*curve)), memory_taken_out(row, memory))
    return -(held - row["pad"]) / row["slope"]


# trim delays

# The delay is measured at every multiple of 8 and at the low bits alone; 15, 31 and 47 check the
# curve.
TRIM_CODES = (0, 1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 63, 15, 31, 47)
TRIM_CHECKS = (15, 31, 47)
# The cell steered away is measured at these codes only, since its delay moves little with them.
TRIM_OFF_CODES = (0, 63)
# Side of the switched MIM unit of each of a slicer's two cells, as the slicer instantiates them:
# the signal side, which a negative code delays, has the shorter step.
TRIM_UNITS = {"ref": "1.5u", "sig": "1.35u"}


def trim_cells():
    """(name, side, sign, code, unit) of every cell run: the reference cell applied at positive
    codes (on) and steered away at negative ones (roff), the signal cell applied at negative codes
    (son) and steered away at positive ones (off)."""
    cells = [(f"on{code}", "vdd", 0, code, TRIM_UNITS["ref"]) for code in TRIM_CODES]
    cells += [(f"off{code}", "0", 0, code, TRIM_UNITS["sig"]) for code in TRIM_OFF_CODES]
    cells += [(f"son{code}", "0", 1, code, TRIM_UNITS["sig"]) for code in TRIM_CODES]
    cells += [(f"roff{code}", "vdd", 1, code, TRIM_UNITS["ref"]) for code in TRIM_OFF_CODES]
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
    for name, side, sign, code, unit in trim_cells():
        magnitude = " ".join(rail(bit) for bit in bits_of(code, 6))
        text += f"Xdrive_{name} in_{name} stim vdd 0 sg13g2_inv_1\n"
        text += (f"Xt_{name} in_{name} {side} {rail(sign)} {magnitude} nbias pbias out_{name} vdd 0 "
                 f"trim_delay unit={unit}\n")
        text += f"Xload_{name} out_{name} 0 en lq_{name} lqb_{name} vdd 0 time_comparator\n"
        vectors += [f"v(in_{name})", f"v(out_{name})"]
    run_dir = setting.run_dir / "trim"
    # The run ends 900 ps after the second edge. At slow and 0 C the cell at code 56 took more
    # than the 400 ps it once had.
    text += control(STROBE + 1000e-12, 10e-12, "trim.txt", vectors)
    spice.run(text, run_dir, "trim")
    return trim_figures(waves.read_table(run_dir / "trim.txt"), vdd)


def trim_figures(table, vdd):
    """Delay of each cell's second rising edge, by cell name."""
    times = table["time"]
    delays = {}
    for name, *_ in trim_cells():
        inputs = measure.crossings(times, table[f"in_{name}"], vdd / 2)
        outputs = measure.crossings(times, table[f"out_{name}"], vdd / 2)
        if len(inputs) < 2 or len(outputs) < 2:
            raise BlockError(f"trim cell {name}: {len(inputs)} input and {len(outputs)} output edges, 2 needed")
        delay = outputs[1] - inputs[1]
        if not 0 < delay < inputs[1] - inputs[0]:
            raise BlockError(f"trim cell {name}: delay {delay * 1e12:.1f} ps is no trim delay")
        delays[name] = delay
    return delays


def trim_curve(delays, prefix="on"):
    """Delays of an applied cell for magnitudes 0..63 (the reference cell's with prefix on, the
    signal cell's with son), and the largest misfit at a check code."""
    missing = [name for name, *_ in trim_cells() if name not in delays]
    if missing:
        raise BlockError(f"trim delays missing for {missing}")
    on = {code: delays[f"{prefix}{code}"] for code in TRIM_CODES}
    curve = piecewise_curve(on, 64, 8)
    return curve, largest_misfit(curve, on, TRIM_CHECKS)


def trim_skews(delays):
    """Added reference-minus-signal skew for signed codes -63..63, zero at code 0, and the larger
    misfit of the two cells' fits. A positive code delays the reference edge, a negative one the
    signal edge; the cell steered away sits at its shortest delay, taken as linear in the code
    between its two runs."""
    ref_on, ref_misfit = trim_curve(delays, "on")
    sig_on, sig_misfit = trim_curve(delays, "son")

    def steered(prefix):
        low, high = (delays[f"{prefix}{code}"] for code in TRIM_OFF_CODES)
        return [low + (high - low) * code / 63 for code in range(64)]

    sig_off, ref_off = steered("off"), steered("roff")
    base = ref_on[0] - sig_off[0]
    negative = [ref_off[m] - sig_on[m] - base for m in range(63, 0, -1)]
    positive = [ref_on[m] - sig_off[m] - base for m in range(64)]
    return negative + positive, max(ref_misfit, sig_misfit)


# one corner

@dataclass
class Figures:
    strobe: StrobeLine
    converter: Converter
    trim_skew: list     # s, codes -63..63
    even: list          # s, even phase's sampling instant after the rising pad crossing, per code
    odd: list           # s, odd phase's sampling instant after the falling pad crossing, per code


def characterise(setting, log=lambda text: None, ui=UI):
    """Every block figure at the setting's corner, two ngspice runs at a time: the strobe path at
    code 0 and then through its codes on one side, the trim cells and then the converters on the
    other. The converter run is timed from the code-0 run's clock-to-sample delays.

    A sampling instant is the line's delay to the phase generator at its code plus the
    generator's own delay to the input switch with the four slicers on it."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        code0_job = pool.submit(code0_run, setting, ui)
        trim_job = pool.submit(trim, setting)
        code0 = code0_job.result()
        strobe_job = pool.submit(strobe_line, setting, code0, log, ui)
        estimate = {"e": code0["even"] - code0["line_even"], "o": code0["odd"] - code0["line_odd"]}
        converter_job = pool.submit(converter, setting, estimate, ui)
        skews, trim_misfit = trim_skews(trim_job.result())
        figures = converter_job.result()
        strobe = strobe_job.result()
    even = [delay + figures.clock_to_sample["e"] for delay in strobe.even]
    odd = [delay + figures.clock_to_sample["o"] for delay in strobe.odd]
    log(f"strobe path: even phase samples {even[0] * 1e12:.1f} ps after the rising crossing at code 0, "
        f"{(even[-1] - even[0]) * 1e12:.1f} ps reach, odd phase {odd[0] * 1e12:.1f} ps after the falling "
        f"crossing; clock to sample {figures.clock_to_sample['e'] * 1e12:.1f} and "
        f"{figures.clock_to_sample['o'] * 1e12:.1f} ps with the slicers, "
        f"{estimate['e'] * 1e12:.1f} and {estimate['o'] * 1e12:.1f} ps with the capacitive loads")
    log("converter at gain 1: " + " ".join(f"{level * 1e3:.0f}:{skew * 1e12:.1f}"
                                             for level, skew in zip(figures.levels, figures.skew))
        + " (mV:ps); at gain 2: " + " ".join(f"{level * 1e3:.0f}:{skew * 1e12:.1f}"
                                              for level, skew in zip(figures.levels_gain2, figures.skew_gain2)))
    log(f"converter: sampling lag {figures.lag_rise * 1e12:.1f} ps rising, {figures.lag_fall * 1e12:.1f} ps "
        "falling, memory " + ", ".join(f"{memory * 1e9:.4f} ps/mV at {level * 1e3:.0f} mV"
                                        for level, memory in zip(figures.memory_levels, figures.memory))
        + f" of the last sample, vref {figures.vref:.4f} V, termination {figures.term_ohm:.2f} ohm")
    log(f"trim: {skews[0] * 1e12:.1f} ps at -63, {skews[-1] * 1e12:.1f} ps at +63, check codes within "
        f"{trim_misfit * 1e12:.2f} ps")
    return Figures(strobe=strobe, converter=figures, trim_skew=skews, even=even, odd=odd)
