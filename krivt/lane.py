"""Lane bench: PRBS7 through drivers, channels and the transistor receiver at one corner.

The bench has no training logic yet, so it sets the codes from its own block runs at the same
corner: the strobe-line curve, the slicer threshold and trim step, and h1 from the channel.
"""

import argparse
import pathlib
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
COMPARED_WORDS = 9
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

def pwl_source(name, node, bits, start, high, ui=UI, edge=EDGE, idle=1):
    """A driver that holds `idle` and then sends `bits` from `start`, with linear edges."""
    points = [(0.0, idle)]
    level = idle
    for index, bit in enumerate(bits):
        t = start + index * ui
        if bit != level:
            points += [(t, level), (t + edge, bit)]
            level = bit
    body = " ".join(f"{t * 1e12:.3f}p {bit * high:.4f}" for t, bit in points)
    return f"V{name} {node} 0 PWL({body})\n"


def drivers(data_bits, start, high, ui=UI):
    """40 ohm POD drivers for DQ and the strobe pair, each through its own channel copy.

    The strobe starts four UI ahead of the data, edge-aligned with it, rising on even bits.
    """
    strobe = [1 - (index % 2) for index in range(len(data_bits) + 8)]
    lead = start - 4 * ui
    text = "* far-end drivers, 40 ohm, linear edges\n"
    text += pwl_source("dq", "dq_src", data_bits, start, high, ui)
    text += pwl_source("dqs_t", "dqs_t_src", strobe, lead, high, ui, idle=0)
    text += pwl_source("dqs_c", "dqs_c_src", [1 - bit for bit in strobe], lead, high, ui, idle=1)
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


def control(stop, step, table, vectors, extra=""):
    return (".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"tran {step * 1e12:g}p {stop * 1e12:.1f}p\n"
            f"wrdata {table} {' '.join(vectors)}\n"
            f"{extra}"
            ".endc\n.end\n")


# block runs at this corner

def strobe_line(setting):
    """Delay of the strobe line for every code, relative to code 0, loaded by two phase_gens."""
    text = deck_head(setting, "strobe line curve")
    text += supplies()
    text += "Xbias nbias pbias vdd 0 bias\n"
    text += "Vclk clk_src 0 PULSE(0 {vdd} 200p 40p 40p 585p 1250p)\n"
    text += "Rclk clk_src clk_in 50\nXdrv strobe_b clk_in vdd 0 sg13g2_inv_4\nXdrv2 strobe strobe_b vdd 0 sg13g2_inv_4\n"
    vectors = ["v(strobe)"]
    for code in range(32):
        pins = " ".join(rail(bit) for bit in bits_of(code, 5))
        text += f"Xline{code} strobe {pins} nbias pbias dl{code} dlb{code} vdd 0 dqs_delay\n"
        for net in (f"dl{code}", f"dlb{code}"):
            text += (f"Xpg_{net} {net} tr_{net} ie_{net} re_{net} ce_{net} rt_{net} dc_{net} "
                     "vdd 0 phase_gen\n")
        vectors.append(f"v(dl{code})")
    run_dir = setting.run_dir / "strobe_line"
    text += control(4.2e-9, 2e-12, "strobe_line.txt", vectors)
    spice.run(text, run_dir, "strobe_line")
    table = waves.read_table(run_dir / "strobe_line.txt")
    vdd = setting.corner.vdd
    start = measure.first_crossing(table["time"], table["strobe"], vdd / 2, after=1.3e-9)
    delays = []
    for code in range(32):
        delays.append(measure.first_crossing(table["time"], table[f"dl{code}"], vdd / 2,
                                             after=start) - start)
    return [delay - delays[0] for delay in delays]


def front_end(setting):
    """Sampling instants of both phases after the strobe crossing at the pad, at dqs code 0."""
    codes = Codes(dqs=0, plus={"e": 0, "o": 0}, minus={"e": 0, "o": 0})
    start = START
    text = deck_head(setting, "front end timing")
    text += supplies() + drivers([1] * 8, start, setting.corner.vddq) + reset_source(0.5e-9)
    text += rx_instance(codes)
    text += "".join(f"Cw_word{index} word{index} 0 {WORD_LOAD}\n" for index in range(16))
    text += f"Cw_word_clk word_clk 0 {WORD_LOAD}\n"
    run_dir = setting.run_dir / "front_end"
    text += control(start + 6 * UI, 2e-12, "front_end.txt",
                    ["v(dqs_t)", "v(dqs_c)", "v(xrx.top_rst_b_e)", "v(xrx.top_rst_b_o)"])
    spice.run(text, run_dir, "front_end")
    table = waves.read_table(run_dir / "front_end.txt")
    times = table["time"]
    differential = [t - c for t, c in zip(table["dqs_t"], table["dqs_c"])]
    vdd = setting.corner.vdd
    rise = measure.first_crossing(times, differential, 0.0, rising=True, after=start + 2 * UI)
    fall = measure.first_crossing(times, differential, 0.0, rising=False, after=start + 2 * UI)
    even = measure.first_crossing(times, table["xrx.top_rst_b_e"], vdd / 2, after=rise) - rise
    odd = measure.first_crossing(times, table["xrx.top_rst_b_o"], vdd / 2, after=fall) - fall
    return even, odd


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
    text += control(200e-12 + 3 * STROBE, 1e-12, "slicer.txt", vectors)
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
    text += control(stop, 5e-12, f"{name}.txt", vectors)
    spice.run(text, run_dir, name)
    return waves.read_table(run_dir / f"{name}.txt"), data, start, stop


def evaluate(table, setting, slicer, bit_count, stop):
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
    p_vddq = -vddq * measure.window_mean(times, table["i(vddq_rx)"], begin, end)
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
    curve = strobe_line(setting)
    log("strobe line: " + " ".join(f"{delay * 1e12:.0f}" for delay in curve) + " ps above code 0")
    even, odd = front_end(setting)
    log(f"front end at code 0: even samples {even * 1e12:.1f} ps, odd {odd * 1e12:.1f} ps after the strobe crossing")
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
        table, data, start, stop = lane_run(setting, codes, bit_count, skew=skew)
        result, energy, powers = evaluate(table, setting, slicer, bit_count, stop)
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
