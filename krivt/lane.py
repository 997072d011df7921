"""Lane bench: PRBS7 through drivers, channels and the transistor receiver with trained codes."""

import argparse
import dataclasses
import json
import pathlib
import sys

from . import blocks, measure, model, prbs, spice, training, waves
from .blocks import UI, bits_of, rail, sign_magnitude

EDGE = 100e-12
DRIVER_OHM = 40.0
LEAD_BITS = 8
SKIP_WORDS = 2
COMPARED_WORDS = 8
WORD_LOAD = "10f"
START = 3.0e-9
TRAINING_SEED = 1

# Looser than ngspice's defaults. On 64 bits at typical with the same codes they gave the same
# words after the pipeline fill and supply power within 0.3%, for about a quarter less CPU time.
LANE_OPTIONS = "reltol=3e-3 abstol=1e-10 vntol=1e-5"

# Longest time step. The comparator skews still move with it: at typical with the same codes
# the transistor eye read 220.0, 229.3 and 234.2 mV at 50, 25 and 15 ps, with the same words.
# A 25 ps step costs about what 50 ps did, since far fewer steps are rejected.
LANE_STEP = 25e-12

# The operating point goes straight to source stepping. Plain Newton and gmin stepping both fail
# on the floating sampling plates first, and cost about half of its iterations.
OPERATING_POINT = "rshunt=1e10 itl1=300 gminsteps=0 noopiter"

# The run ends this many UI after the last word_clk rise that is read, which leaves room for the
# delayed edges of the last conversion before it (they come within 1.6 UI of its sample).
TAIL_UI = 2

CHANNEL_DECK = spice.ROOT / "benches" / "channel.sp"


class LaneError(RuntimeError):
    pass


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


def rx_instance(codes, rst="rst_b", supply="vddq_rx"):
    """krivt_rx in data mode with the codes of one model.Codes."""
    pins = ["dq", "dqs_t", "dqs_c", "vdd", supply, "0"]
    pins += [rail(bit) for bit in bits_of(codes.dqs, 5)]
    for name in model.SLICERS:
        pins += [rail(bit) for bit in sign_magnitude(codes.ref[name])]
    force = (codes.force >> 1) & 1, codes.force & 1
    pins += [rail(codes.cal), rail(codes.gain2), rail(force[0]), rail(force[1]), rst]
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


# the lane

def probes():
    """Sampling instants of both phases and the delayed edges at every comparator."""
    vectors = ["v(xrx.in_en_e)", "v(xrx.in_en_o)"]
    for name in model.SLICERS:
        vectors += [f"v(xrx.xslicer_{name}.late_sig)", f"v(xrx.xslicer_{name}.late_ref)"]
    return vectors


def lane_run(setting, codes, bit_count, name="lane", skew=0.0, ui=UI):
    start = START + skew
    data = prbs.prbs7(bit_count)
    stop = start + bit_count * ui
    if not CHANNEL_DECK.is_file():
        raise LaneError(f"missing channel netlist {CHANNEL_DECK}")
    text = blocks.deck_head(setting, "PRBS7 lane") + f".include {CHANNEL_DECK}\n"
    text += supplies() + drivers(data, start, setting.corner.vddq, ui) + reset_source(0.5e-9)
    text += rx_instance(codes)
    text += "".join(f"Cw_word{index} word{index} 0 {WORD_LOAD}\n" for index in range(16))
    text += f"Cw_word_clk word_clk 0 {WORD_LOAD}\n"
    vectors = ["v(word_clk)"] + [f"v(word{index})" for index in range(16)]
    vectors += ["v(dq)", "v(dqs_t)", "v(dqs_c)", "i(vdd)", "i(vddq_rx)"] + probes()
    run_dir = setting.run_dir / name
    text += control(stop, setting.corner.vdd, SKIP_WORDS + COMPARED_WORDS, f"{name}.txt", vectors, ui)
    spice.run(text, run_dir, name)
    return waves.read_table(run_dir / f"{name}.txt"), start, data


def control(stop, vdd, words, table, vectors, ui=UI):
    """Transient up to `stop` at the latest, ended `TAIL_UI` after the word_clk rise that follows
    the first by `words` word periods, with only `vectors` kept.

    The first rise is read two word periods after START, well after the reset and the strobe
    path's delay at any corner. A word_clk that never rises fails the measure, and so the run.
    """
    period = prbs.WORD_BITS * ui
    check = START + 2 * period
    return (f".option {OPERATING_POINT} {LANE_OPTIONS}\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"save {' '.join(vectors)}\n"
            f"stop when time > {check:.6e}\n"
            f"tran {LANE_STEP * 1e12:g}p {stop * 1e12:.1f}p\n"
            f"meas tran first_word_clk when v(word_clk)={vdd / 2:g} rise=1\n"
            f"let end_at = first_word_clk + {words * period + TAIL_UI * ui:.6e}\n"
            "delete all\n"
            "stop when time > $&end_at\n"
            "resume\n"
            f"wrdata {table} {' '.join(vectors)}\n"
            "rusage all\n"
            ".endc\n.end\n")


def evaluate(table, setting, params):
    vdd, vddq = setting.corner.vdd, setting.corner.vddq
    times = table["time"]
    words, edges = prbs.sample_words(times, table["word_clk"],
                                     [table[f"word{index}"] for index in range(16)], vdd)
    received = prbs.serialize(words)
    result = prbs.compare(received, skip=SKIP_WORDS * prbs.WORD_BITS)
    begin, end = edges[SKIP_WORDS], edges[-1]
    if end - begin < 2 * prbs.WORD_BITS * params.ui:
        raise LaneError("too few words for the energy window")
    p_vdd = -vdd * measure.window_mean(times, table["i(vdd)"], begin, end)
    # the ammeter runs from the supply into the receiver, so its current is positive
    p_vddq = vddq * measure.window_mean(times, table["i(vddq_rx)"], begin, end)
    pad_mean = measure.window_mean(times, table["dq"], begin, end)
    p_term = measure.termination_power(vddq, pad_mean, params.term_ohm)
    energy = measure.energy_pj_per_bit([p_vdd, p_vddq], p_term, 1 / params.ui)
    return result, energy, (begin, end), {"p_vdd_mw": p_vdd * 1e3, "p_vddq_mw": p_vddq * 1e3,
                                          "p_term_mw": p_term * 1e3, "words": len(words)}


def conversions(table, vdd, begin, end, ui=UI):
    """Every conversion sampled in [begin, end), in time order: (instant, phase, plus skew,
    minus skew), skews as t(signal edge) - t(reference edge)."""
    times = table["time"]
    found = []
    for phase in "eo":
        instants = [t for t in measure.crossings(times, table[f"xrx.in_en_{phase}"], vdd / 2,
                                                 rising=False, after=begin) if t < end]
        skews = {}
        for sign in "pm":
            net = f"xrx.xslicer_{phase}{sign}"
            skews[sign] = measure.edge_skews(times, table[f"{net}.late_sig"], table[f"{net}.late_ref"],
                                             instants, vdd / 2, ui * 1.6)
        found += [(t, phase, plus, minus) for t, plus, minus in zip(instants, skews["p"], skews["m"])]
    found.sort()
    if len(found) < prbs.PERIOD:
        raise LaneError(f"only {len(found)} conversions between the compared words")
    return found


def sent_index(found, data, start, lead, ui=UI):
    """The index in `data` of the bit each conversion decided.

    The decisions of the selected slicers are aligned with PRBS7, which fixes the index modulo
    the pattern's period, and the conversion's time less `lead` (launch to sampling instant)
    picks the period.
    """
    decisions, before = [], 0
    for _, _, plus, minus in found:
        before = int((plus if before else minus) > 0)
        decisions.append(before)
    shift = prbs.compare(decisions).shift
    rough = (found[0][0] - start - lead) / ui
    first = shift + prbs.PERIOD * round((rough - shift) / prbs.PERIOD)
    indices = list(range(first, first + len(found)))
    if indices[0] < 1 or indices[-1] >= len(data):
        raise LaneError("the conversions do not fall inside the bits sent")
    wrong = sum(decision != data[index] for decision, index in zip(decisions, indices))
    if wrong > len(found) // 10:
        raise LaneError(f"{wrong} of {len(found)} conversions disagree with the bits sent")
    return indices


def eye_comparison(table, setting, params, codes, data, start, window, log=lambda text: None):
    """Transistor and model eye heights in mV on the same bits and sampling phase, both
    input-referred through the corner's converter curve, and the conversions counted."""
    instants = {phase: model.place(params, model.phase_instant(params, codes.dqs, odd=phase == "o"))[1]
                for phase in "eo"}
    found = conversions(table, setting.corner.vdd, *window, params.ui)
    indices = sent_index(found, data, start, instants["e"], params.ui)
    entries = [(phase, plus, minus, index) for (_, phase, plus, minus), index in zip(found, indices)]
    transistor, modelled = model.lane_openings(params, codes, data, entries, instants)

    # what each term of the model moves, for the record
    terms = {"without memory": dataclasses.replace(params, memory=[0.0] * len(params.memory)),
             "without sampling lags": dataclasses.replace(params, lag_rise=0.0, lag_fall=0.0)}
    moved = {name: model.lane_openings(changed, codes, data, entries, instants)[1] for name, changed in terms.items()}
    log("model eye " + ", ".join(f"{name} {value:.1f} mV" for name, value in moved.items()))
    before = [data[index - 1] for index in indices]
    bits = [data[index] for index in indices]
    small_signal = 1e3 * measure.dfe_opening([0.0] + [entry[1] for entry in entries],
                                             [0.0] + [entry[2] for entry in entries], [before[0]] + bits, params.gain)
    log(f"transistor eye by the gain about the threshold, {params.gain * 1e-9:.3f} mV/ps: {small_signal:.1f} mV")
    log(instant_check(table, setting.corner.vdd, params, codes, found, start))
    return transistor, modelled, len(found)


def instant_check(table, vdd, params, codes, found, start):
    """The lane's own sampling instants after their strobe crossings at the pad, against the
    model's at the same code."""
    times = table["time"]
    pad = [true - complement for true, complement in zip(table["dqs_t"], table["dqs_c"])]
    text = []
    for phase, rising in (("e", True), ("o", False)):
        crossings = measure.crossings(times, pad, 0.0, rising=rising, after=start)
        expected = model.phase_instant(params, codes.dqs, odd=phase == "o")
        delays = []
        for instant, found_phase, _, _ in found:
            if found_phase == phase:
                delays.append(min((instant - t for t in crossings if t < instant),
                                  key=lambda delay: abs(delay - expected)))
        lane_delay = sum(delays) / len(delays)
        text.append(f"{'even' if phase == 'e' else 'odd'} {lane_delay * 1e12:.1f} ps in the lane against "
                    f"{expected * 1e12:.1f} ps in the model")
    return "sampling instants after the strobe crossing: " + ", ".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", help="outside signoff only")
    parser.add_argument("--corner-file", default=str(spice.LIMITS),
                        help="TOML file whose [[corner]] tables hold the corner, outside signoff only")
    parser.add_argument("--netlist", help="leaf cells from this netlist instead of the schematics, outside signoff only")
    parser.add_argument("--summary", help="write what came out of the run here as JSON")
    parser.add_argument("--run-dir")
    parser.add_argument("--eye", help="write a PNG of the pad eye here")
    parser.add_argument("--dqs-code", type=int, choices=range(32), metavar="0..31",
                        help="force the strobe code and move the DQ launch to centre it")
    parser.add_argument("--rate-gbps", type=float,
                        help="bit rate other than 1.6 Gb/s; the blocks are characterised and the codes trained at it")
    args = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    summary = {"corner": args.corner}

    def stop(error):
        log(f"lane: {error}")
        summary["error"] = str(error)
        write_summary(args.summary, summary)
        return 1

    bit_count = (SKIP_WORDS + COMPARED_WORDS + 1) * prbs.WORD_BITS + LEAD_BITS
    try:
        setting = spice.setting(args.run_dir, args.corner, corner_file=args.corner_file,
                                netlist=args.netlist)
        ui = UI
        if args.rate_gbps is not None:
            if not 1.0 <= args.rate_gbps <= 2.2:
                raise LaneError(f"bit rate {args.rate_gbps} Gb/s lies outside 1.0 to 2.2 Gb/s")
            ui = 1e-9 / args.rate_gbps
        params = model.characterise(setting, log, ui)
        lane_codes, status = training.train(params, setting.run_dir / "training", seed=TRAINING_SEED)
        codes = lane_codes[0]
        log(f"training: {status}")
        log(f"trained codes: {codes}")
        summary["training"] = status
        summary["codes"] = dataclasses.asdict(codes)
        skew = 0.0
        if args.dqs_code is not None:
            late = params.strobe_curve[args.dqs_code] - params.eye_centre
            skew = late - ui * round(late / ui)
            codes.dqs = args.dqs_code
            log(f"dqs code {args.dqs_code} forced, DQ launched {skew * 1e12:.1f} ps late to centre it")
        table, start, data = lane_run(setting, codes, bit_count, skew=skew, ui=ui)
        result, energy, window, powers = evaluate(table, setting, params)
        transistor, modelled, count = eye_comparison(table, setting, params, codes, data, start, window, log)
    except (spice.SpiceError, measure.MeasureError, prbs.CheckError, waves.WaveError, LaneError,
            blocks.BlockError, model.ModelError, training.TrainingError) as error:
        return stop(error)
    log(f"lane: {powers}, shift {result.shift}, ones {result.ones}")
    log(f"eye over {count} conversions: transistors {transistor:.1f} mV, model {modelled:.1f} mV")
    if args.eye:
        from . import plots
        plots.pad_eye(table, start, params.ui, args.eye, setting.corner.name, params.eye_centre)
    figures = {"bits_simulated": int((table['time'][-1] - start) / ui),
               "bits_compared": result.bits_compared,
               "bit_errors": result.bit_errors,
               "energy_pj_per_bit": round(energy, 4),
               "eye_transistor_mv": round(transistor, 2),
               "eye_model_mv": round(modelled, 2),
               "model_error_pct": round(abs(modelled - transistor) / abs(transistor) * 100, 2)}
    for name, value in figures.items():
        print(f"{name} = {value}")
    summary["figures"] = figures
    write_summary(args.summary, summary)
    return 0


def write_summary(path, summary):
    if path:
        pathlib.Path(path).write_text(json.dumps(summary, indent=1, default=str) + "\n")


if __name__ == "__main__":
    sys.exit(main())
