"""Lane bench: PRBS7 through drivers, channels and the transistor receiver at one corner.

The bench has no training logic yet, so it sets the codes from its own block runs at the same
corner: the strobe-line curve, the slicer threshold and trim step, and h1 from the channel.
"""

import argparse
import sys
from dataclasses import dataclass, field

from . import channel, measure, prbs, spice, waves

UI = 625e-12
STROBE = 2 * UI
EDGE = 100e-12
DRIVER_OHM = 40.0
CODE_LIMIT = 63
LEAD_BITS = 8
SKIP_WORDS = 2
COMPARED_WORDS = 8
WORD_LOAD = "10f"
START = 3.0e-9

CHANNEL_DECK = spice.ROOT / "benches" / "channel.sp"


class LaneError(RuntimeError):
    pass


@dataclass
class Codes:
    dqs: int
    plus: dict = field(default_factory=dict)
    minus: dict = field(default_factory=dict)


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width - 1, -1, -1)]


def sign_magnitude(code):
    code = max(-CODE_LIMIT, min(CODE_LIMIT, int(code)))
    return [1 if code < 0 else 0] + bits_of(abs(code), 6)


def rail(bit):
    return "vdd" if bit else "0"


# sources

def pwl_source(name, node, bits, start, high, ui=UI, edge=EDGE):
    """A driver that sends `bits` from `start`, with linear edges.

    Before `start` it sits at the mean level of the bits, so that the operating point puts the
    channel where a long-running pattern leaves it. The channel's skin-loss tail takes tens of
    nanoseconds to settle after a change of mean level, far longer than a lane run can afford.
    """
    if not bits:
        raise LaneError(f"no bits for driver {name}")
    mean = sum(bits) / len(bits)
    points = [(0.0, mean), (start - edge / 2, mean)]
    level = None
    for index, bit in enumerate(bits):
        t = start + index * ui
        if level is None:
            points.append((t + edge / 2, bit))
        elif bit != level:
            points += [(t, level), (t + edge, bit)]
        level = bit
    body = " ".join(f"{t * 1e12:.3f}p {value * high:.4f}" for t, value in points)
    return f"V{name} {node} 0 PWL({body})\n"


def drivers(data_bits, start, high, ui=UI):
    """40 ohm POD drivers for DQ and the strobe pair, each through its own channel copy.

    The strobe starts four UI ahead of the data, edge-aligned with it, rising on even bits. The
    strobe is taken as running during reads, as in training.
    """
    strobe = [1 - (index % 2) for index in range(len(data_bits) + 8)]
    lead = start - 4 * ui
    text = "* far-end drivers, 40 ohm, linear edges\n"
    text += pwl_source("dq", "dq_src", data_bits, start, high, ui)
    text += pwl_source("dqs_t", "dqs_t_src", strobe, lead, high, ui)
    text += pwl_source("dqs_c", "dqs_c_src", [1 - bit for bit in strobe], lead, high, ui)
    for name in ("dq", "dqs_t", "dqs_c"):
        text += f"Rdrv_{name} {name}_src {name}_near {DRIVER_OHM}\n"
        text += f"Xch_{name} {name}_near {name} 0 channel\n"
    text += "Xstrobe_term dqs_t dqs_c vddq vdd 0 strobe_pads\n"
    return text


def rx_instance(codes, cal=0, gain2=0, force=(0, 0), rst="rst_b", supply="vddq_rx"):
    pins = ["dq", "dqs_t", "dqs_c", "vdd", supply, "0"]
    pins += [rail(bit) for bit in bits_of(codes.dqs, 5)]
    for phase in "eo":
        pins += [rail(bit) for bit in sign_magnitude(codes.plus[phase])]
        pins += [rail(bit) for bit in sign_magnitude(codes.minus[phase])]
    pins += [rail(cal), rail(gain2), rail(force[0]), rail(force[1]), rst]
    pins += [f"word{index}" for index in range(15, -1, -1)] + ["word_clk"]
    lines, row = [], ["Xrx"]
    for pin in pins + ["krivt_rx"]:
        row.append(pin)
        if len(" ".join(row)) > 90:
            lines.append(" ".join(row))
            row = ["+"]
    if len(row) > 1:
        lines.append(" ".join(row))
    return "\n".join(lines) + "\n"


def supplies():
    return ("Vdd vdd 0 {vdd}\n"
            "Vddq vddq 0 {vddq}\n"
            "* ammeter for the receiver's own VDDQ pin\n"
            "Vddq_rx vddq vddq_rx 0\n")


def reset_source(release):
    return (f"Vrst rst_src 0 PWL(0 0 {release * 1e12:.1f}p 0 {release * 1e12 + 50:.1f}p {{vdd}})\n"
            "Rrst rst_src rst_b 1k\n")


def deck_head(setting, title):
    if not CHANNEL_DECK.is_file():
        raise LaneError(f"missing channel netlist {CHANNEL_DECK}")
    return (f"* {title} at {setting.corner.name}\n{setting.includes()}"
            f".include {CHANNEL_DECK}\n")


def control(stop, step, table, vectors):
    """Transient and table output. The step is only the largest internal step: ngspice takes
    smaller ones at every edge by its own error control."""
    # The converters' sampled plates float behind open switches at the operating point. A 10 Gohm
    # shunt on every node (0.1 nA at 1 V, far below the switch leakage) lets source stepping
    # settle them, and spice3 gmin stepping gets there in the fewest iterations.
    return (".option rshunt=1e10 itl1=300 gminsteps=100\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"tran {step * 1e12:g}p {stop * 1e12:.1f}p\n"
            f"wrdata {table} {' '.join(vectors)}\n"
            "rusage all\n"
            ".endc\n.end\n")


# block runs at this corner

def code_sources(prefix, width, hold, vdd, start=0.0, edge=40e-12):
    """Static code inputs stepped through every code, one code per `hold` seconds, as a register
    written once per step would drive them."""
    text = ""
    for bit in range(width):
        level, points = 0, [(0.0, 0)]
        for code in range(1 << width):
            value = (code >> bit) & 1
            t = start + code * hold
            if value != level:
                points += [(t, level), (t + edge, value)]
                level = value
        body = " ".join(f"{t * 1e12:.1f}p {value * vdd:.4f}" for t, value in points)
        text += f"V{prefix}{bit} {prefix}{bit}_src 0 PWL({body})\nR{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k\n"
    return text


PHASE_LOADS = {"top_rst_b": "30f", "in_en": "30f", "ramp_en": "30f", "cmp_en": "20f",
               "retime": "10f", "decide": "40f"}
SETTLE = 5e-9


def strobe_line(setting):
    """Sampling instant of the even phase after the strobe's crossing at the pad, for every code.

    The strobe comes from the POD drivers through the channels and the strobe pads, and runs for
    SETTLE before the first code so that the channel's slow tail has died down. The line then
    steps through the codes, three strobe periods per code, and the instant is taken on the third
    rising crossing of each step, so that no edge launched under the previous code is still in the
    line. The line may hold more than one period, so each code's edge is the one nearest to the
    previous code's. The phase generators carry capacitors standing for the converters, muxes and
    deserializer that they drive in the lane.
    """
    vdd = setting.corner.vdd
    hold = 3 * STROBE
    first = SETTLE
    stop = first + 32 * hold + 2 * STROBE
    text = deck_head(setting, "strobe line curve")
    text += supplies()
    text += drivers([1] * int(stop / UI), 4 * UI + 200e-12, setting.corner.vddq)
    text += "Xbias nbias pbias vdd 0 bias\n"
    text += "Xamp dqs_t dqs_c nbias strobe vdd 0 dqs_amp\n"
    text += code_sources("code", 5, hold, vdd, start=first + 200e-12)
    text += "Xline strobe code4 code3 code2 code1 code0 nbias pbias clk_e clk_o vdd 0 dqs_delay\n"
    for phase in "eo":
        nets = " ".join(f"{name}_{phase}" for name in PHASE_LOADS)
        text += f"Xphase_{phase} clk_{phase} {nets} vdd 0 phase_gen\n"
        text += "".join(f"Cload_{name}_{phase} {name}_{phase} 0 {load}\n"
                        for name, load in PHASE_LOADS.items())
    run_dir = setting.run_dir / "strobe_line"
    text += control(stop, 20e-12, "strobe_line.txt",
                    ["v(dqs_t)", "v(dqs_c)", "v(top_rst_b_e)", "v(top_rst_b_o)"])
    spice.run(text, run_dir, "strobe_line")
    table = waves.read_table(run_dir / "strobe_line.txt")
    times = table["time"]
    pad = [true - complement for true, complement in zip(table["dqs_t"], table["dqs_c"])]
    samples = measure.crossings(times, table["top_rst_b_e"], vdd / 2)
    instants = []
    for code in range(32):
        step = first + code * hold + 2 * STROBE
        crossing = measure.first_crossing(times, pad, 0.0, after=step - 200e-12)
        if not instants:
            instants.append(measure.first_crossing(times, table["top_rst_b_e"], vdd / 2,
                                                   after=crossing) - crossing)
            continue
        nearest = min(samples, key=lambda sample: abs(sample - crossing - instants[-1]))
        instants.append(nearest - crossing)
    fall = measure.first_crossing(times, pad, 0.0, rising=False, after=first - STROBE)
    odd = measure.first_crossing(times, table["top_rst_b_o"], vdd / 2, after=fall) - fall
    return instants, odd


SLICER_CASES = (("low", -0.05, 0), ("high", +0.05, 0), ("up", -0.05, 32), ("down", -0.05, -32))


def slicer_runs(setting):
    """Threshold, gain and trim step of a slicer, two per phase_gen as in the lane."""
    vref = 0.70 * setting.corner.vddq
    text = deck_head(setting, "slicer threshold")
    text += supplies()
    text += "Xbias nbias pbias vdd 0 bias\nXvref vddq_rx vref vdd 0 vref_gen\n"
    text += "Vclk clk_src 0 PULSE(0 {vdd} 200p 40p 40p 585p 1250p)\n"
    text += "Rclk clk_src clk_in 50\nXdrv clk_b clk_in vdd 0 sg13g2_inv_4\nXdrv2 clk clk_b vdd 0 sg13g2_inv_4\n"
    for group in range(2):
        text += (f"Xpg{group} clk tr{group} ie{group} re{group} ce{group} rt{group} dc{group} "
                 "vdd 0 phase_gen\n")
    vectors = []
    for index, (name, offset, code) in enumerate(SLICER_CASES):
        group = index // 2
        text += f"Vpad_{name} pad_src_{name} 0 {{0.7*vddq{offset:+g}}}\nRpad_{name} pad_src_{name} pad_{name} 50\n"
        pins = " ".join(rail(bit) for bit in sign_magnitude(code))
        text += (f"Xs_{name} pad_{name} vref 0 0 tr{group} ie{group} re{group} ce{group} nbias pbias\n"
                 f"+ {pins} q_{name} qb_{name} vdd 0 slicer\n")
        vectors += [f"v(xs_{name}.late_sig)", f"v(xs_{name}.late_ref)"]
    text += "* termination check\nVterm_pad term_pad 0 {0.7*vddq}\nXterm term_pad vddq vdd 0 rx_term\n"
    vectors += ["v(vref)", "i(vterm_pad)", "v(tr0)"]
    run_dir = setting.run_dir / "slicer"
    text += control(200e-12 + 3 * STROBE, 5e-12, "slicer.txt", vectors)
    spice.run(text, run_dir, "slicer")
    table = waves.read_table(run_dir / "slicer.txt")
    times = table["time"]
    vdd = setting.corner.vdd
    sample = measure.first_crossing(times, table["tr0"], vdd / 2, after=200e-12 + 2 * STROBE - 100e-12)
    skews = {}
    for name, _, _ in SLICER_CASES:
        sig = measure.first_crossing(times, table[f"xs_{name}.late_sig"], vdd / 2, after=sample)
        ref = measure.first_crossing(times, table[f"xs_{name}.late_ref"], vdd / 2, after=sample)
        skews[name] = ref - sig
    vref_measured = table["vref"][-1]
    threshold, gain = measure.slicer_threshold(vref - 0.05, vref + 0.05, skews["low"], skews["high"])
    step_up = gain * (skews["up"] - skews["low"]) / 32
    step_down = gain * (skews["low"] - skews["down"]) / 32
    current = abs(table["i(vterm_pad)"][-1])
    if current <= 0:
        raise LaneError("termination check drew no current")
    return {
        "offset": threshold - vref,
        "gain": gain,
        "step": (step_up + step_down) / 2,
        "step_up": step_up,
        "step_down": step_down,
        "vref": vref_measured,
        "term_ohm": (setting.corner.vddq - 0.7 * setting.corner.vddq) / current,
    }


def choose_dqs_code(sample_even, curve, target, ui=UI):
    """The code whose sampling instant lies nearest the eye centre, in any whole UI after it."""
    best = None
    for code, extra in enumerate(curve):
        instant = sample_even + extra
        cycles = round((instant - target) / ui)
        error = abs(instant - target - cycles * ui)
        if cycles >= 0 and (best is None or error < best[1] - 1e-15):
            best = (code, error)
    if best is None:
        raise LaneError("no strobe code reaches the eye centre")
    return best


# the lane

def lane_run(setting, codes, bit_count, name="lane", skew=0.0):
    start = START + skew
    data = prbs.prbs7(bit_count)
    stop = start + bit_count * UI
    text = deck_head(setting, "PRBS7 lane")
    text += supplies() + drivers(data, start, setting.corner.vddq) + reset_source(0.5e-9)
    text += rx_instance(codes)
    text += "".join(f"Cw_word{index} word{index} 0 {WORD_LOAD}\n" for index in range(16))
    text += f"Cw_word_clk word_clk 0 {WORD_LOAD}\n"
    vectors = ["v(word_clk)"] + [f"v(word{index})" for index in range(16)]
    vectors += ["v(dq)", "v(dqs_t)", "v(dqs_c)", "i(vdd)", "i(vddq_rx)"]
    run_dir = setting.run_dir / name
    text += control(stop, 20e-12, f"{name}.txt", vectors)
    spice.run(text, run_dir, name)
    return waves.read_table(run_dir / f"{name}.txt"), start


def evaluate(table, setting, slicer):
    vdd, vddq = setting.corner.vdd, setting.corner.vddq
    times = table["time"]
    words, edges = prbs.sample_words(times, table["word_clk"],
                                     [table[f"word{index}"] for index in range(16)], vdd)
    received = prbs.serialize(words)
    result = prbs.compare(received, skip=SKIP_WORDS * prbs.WORD_BITS)
    begin, end = edges[SKIP_WORDS], edges[-1]
    if end - begin < 2 * prbs.WORD_BITS * UI:
        raise LaneError("too few words for the energy window")
    p_vdd = -vdd * measure.window_mean(times, table["i(vdd)"], begin, end)
    # the ammeter runs from the supply into the receiver, so its current is positive
    p_vddq = vddq * measure.window_mean(times, table["i(vddq_rx)"], begin, end)
    pad_mean = measure.window_mean(times, table["dq"], begin, end)
    p_term = measure.termination_power(vddq, pad_mean, slicer["term_ohm"])
    energy = measure.energy_pj_per_bit([p_vdd, p_vddq], p_term, 1 / UI)
    return result, energy, {"p_vdd_mw": p_vdd * 1e3, "p_vddq_mw": p_vddq * 1e3,
                            "p_term_mw": p_term * 1e3, "words": len(words)}


def plan(setting, log, forced_code=None):
    """Codes for the lane, and the DQ launch skew that centres a forced strobe code."""
    ui_offset = channel.best_sample_offset(UI)
    main_cursor, h1 = channel.cursors(UI, ui_offset)[:2]
    # the toggling strobe crosses at the pad earlier than a lone data edge
    target = channel.edge_crossing() + ui_offset - channel.strobe_crossing(UI)
    log(f"channel: eye centre {target * 1e12:.1f} ps after the strobe crossing, "
        f"main {main_cursor * 1e3:.1f} mV, h1 {h1 * 1e3:.1f} mV")
    instants, odd = strobe_line(setting)
    even = instants[0]
    curve = [instant - even for instant in instants]
    log(f"strobe line: even phase samples {even * 1e12:.1f} ps (odd {odd * 1e12:.1f} ps) after the "
        "strobe crossing at code 0, and " + " ".join(f"{delay * 1e12:.0f}" for delay in curve)
        + " ps later by code")
    if forced_code is None:
        code, error = choose_dqs_code(even, curve, target)
        skew = 0.0
        log(f"dqs code {code}, {error * 1e12:.1f} ps from the eye centre")
    else:
        code = forced_code
        late = even + curve[code] - target
        skew = late - UI * round(late / UI)
        log(f"dqs code {code} forced, DQ launched {skew * 1e12:.1f} ps late to centre it")
    slicer = slicer_runs(setting)
    log("slicer: offset {:.2f} mV, gain {:.3f} mV/ps, step {:.3f} mV (up {:.3f}, down {:.3f}), "
        "vref {:.4f} V, termination {:.2f} ohm".format(
            slicer["offset"] * 1e3, slicer["gain"] * 1e-9, slicer["step"] * 1e3,
            slicer["step_up"] * 1e3, slicer["step_down"] * 1e3, slicer["vref"], slicer["term_ohm"]))
    trim = round(-slicer["offset"] / slicer["step"])
    h1_code = round(h1 / slicer["step"])
    codes = Codes(dqs=code, plus={p: trim + h1_code for p in "eo"}, minus={p: trim - h1_code for p in "eo"})
    log(f"codes: trim {trim}, h1 {h1_code}, plus {codes.plus}, minus {codes.minus}")
    return codes, slicer, skew, target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", help="outside signoff only")
    parser.add_argument("--run-dir")
    parser.add_argument("--eye", help="write a PNG of the pad eye here")
    parser.add_argument("--dqs-code", type=int, choices=range(32), metavar="0..31",
                        help="force the strobe code and move the DQ launch to centre it")
    args = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    bit_count = (SKIP_WORDS + COMPARED_WORDS + 1) * prbs.WORD_BITS + LEAD_BITS
    try:
        setting = spice.setting(args.run_dir, args.corner)
        codes, slicer, skew, target = plan(setting, log, args.dqs_code)
        table, start = lane_run(setting, codes, bit_count, skew=skew)
        result, energy, powers = evaluate(table, setting, slicer)
    except (spice.SpiceError, measure.MeasureError, prbs.CheckError, waves.WaveError, LaneError) as error:
        log(f"lane: {error}")
        return 1
    log(f"lane: {powers}, shift {result.shift}, ones {result.ones}")
    if args.eye:
        from . import plots
        plots.pad_eye(table, start, UI, args.eye, setting.corner.name, target)
    print(f"bits_simulated = {bit_count}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"bit_errors = {result.bit_errors}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
