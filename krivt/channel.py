"""Read channel from the DRAM's driver pin to the receiver pad: python3 -m krivt.channel write|summary."""

import argparse
import functools
import pathlib
import re
import subprocess
import sys
import tempfile
from typing import NamedTuple

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares
from skrf.media import DefinedGammaZ0

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "channel.sp"
PLOT = ROOT / "doc" / "channel_loss.png"
REGENERATE = ".venv/bin/python -m krivt.channel write"

# Reference and terminations
REFERENCE_OHMS = 50.0
DRIVER_OHMS = 40.0
TERMINATION_OHMS = 60.0
VDDQ = 1.2
EDGE_S = 100e-12

# Pads and packages, the same at both ends
PAD_F = 200e-15
PACKAGE_H = 1.5e-9
PACKAGE_BALL_F = 0.3e-12

# Board trace
TRACE_OHMS = 50.0
TRACE_DELAY_S = 500e-12
TRACE_DC_OHMS = 1.0
SKIN_REFERENCE_HZ = 1e9
LOSS_TANGENT = 0.02
DEBYE_LOW_HZ = 10e6
DEBYE_HIGH_HZ = 100e9

# Loss target
TARGET_LOSS_DB = 9.0
TARGET_HZ = 800e6

# ngspice ladder
SECTIONS = 4
SKIN_BRANCHES = 4
FIT_HZ = np.concatenate([np.logspace(5, np.log10(300e6), 60), np.linspace(300e6, 6e9, 200)[1:]])

# FFT grid
TIME_STEP_S = 1e-12
POINTS = 2**17


class ChannelError(RuntimeError):
    pass


class Ladder(NamedTuple):
    line_ohms: float
    section_delay_s: float
    skin_ohms: np.ndarray
    skin_poles: np.ndarray
    series_h: float
    debye_f: float
    debye_pole: float


def _frequency(f):
    return skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="hz")


# Trace per unit length (the unit is the whole trace)

def trace_series(f, skin_ohms):
    """R_dc + (1 + j) R_s sqrt(f / f_ref) + j w L: the (1 + j) keeps the skin term causal."""
    omega = 2 * np.pi * f
    inductance = TRACE_OHMS * TRACE_DELAY_S
    return TRACE_DC_OHMS + (1 + 1j) * skin_ohms * np.sqrt(f / SKIN_REFERENCE_HZ) + 1j * omega * inductance


def trace_shunt(f):
    """j w C(w) with a Djordjevic-Sarkar dielectric, so the loss tangent is flat between the
    Debye limits and the model stays causal."""
    omega = 2 * np.pi * f
    low, high = 2 * np.pi * DEBYE_LOW_HZ, 2 * np.pi * DEBYE_HIGH_HZ
    capacitance = TRACE_DELAY_S / TRACE_OHMS
    debye = (2 / np.pi) * LOSS_TANGENT * np.log(high / low) * capacitance
    spread = np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)
    return 1j * omega * (capacitance + debye * spread)


def channel_network(f, skin_ohms=None):
    """The channel as a 50 ohm two-port: pad, package, trace, package, pad."""
    if skin_ohms is None:
        skin_ohms = target_skin_ohms()
    frequency = _frequency(f)
    lumped = DefinedGammaZ0(frequency, z0=REFERENCE_OHMS)
    pad = lumped.shunt_capacitor(PAD_F)
    package = lumped.inductor(PACKAGE_H) ** lumped.shunt_capacitor(PACKAGE_BALL_F)
    series, shunt = trace_series(frequency.f, skin_ohms), trace_shunt(frequency.f)
    trace = DefinedGammaZ0(frequency, z0_port=REFERENCE_OHMS, z0=np.sqrt(series / shunt),
                           gamma=np.sqrt(series * shunt)).line(1, "m")
    return pad ** package ** trace ** package.flipped() ** pad


def loss_db(f, skin_ohms=None):
    return -channel_network(np.atleast_1d(f), skin_ohms).s_db[:, 1, 0]


@functools.lru_cache(maxsize=None)
def target_skin_ohms():
    """Only the conductor loss is scaled to the target. FR-4's dielectric carries a small part of
    it, and a loss tangent large enough to carry its share would make C(w) unphysically dispersive."""
    return brentq(lambda skin: loss_db(TARGET_HZ, skin)[0] - TARGET_LOSS_DB, 1.0, 1e4, xtol=1e-9)


# Terminated responses

def loaded_transfer(abcd):
    """V(receiver pad) / V(driver source) with the driver's source resistance and the termination."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return TERMINATION_OHMS / (a * TERMINATION_OHMS + b + DRIVER_OHMS * (c * TERMINATION_OHMS + d))


def dc_transfer():
    return TERMINATION_OHMS / (DRIVER_OHMS + TRACE_DC_OHMS + TERMINATION_OHMS)


def source_spectrum(f, width_s, edge_s):
    """Unit pulse of width_s with linear 0-100% edges of edge_s, starting at t = 0."""
    return (width_s * np.sinc(f * width_s) * np.exp(-1j * np.pi * f * width_s)
            * np.sinc(f * edge_s) * np.exp(-1j * np.pi * f * edge_s))


def response(f, transfer, width_s, edge_s):
    """Time response of a transfer function sampled on the FFT grid to the unit pulse."""
    y = np.fft.irfft(transfer * source_spectrum(f, width_s, edge_s), POINTS) / TIME_STEP_S
    return np.arange(POINTS) * TIME_STEP_S, y


@functools.lru_cache(maxsize=None)
def channel_transfer():
    f = np.fft.rfftfreq(POINTS, TIME_STEP_S)
    transfer = np.empty(f.size, dtype=complex)
    transfer[0] = dc_transfer()
    transfer[1:] = loaded_transfer(channel_network(f[1:]).a)
    return f, transfer


def pulse_response(ui_s, vddq=VDDQ, edge_s=EDGE_S):
    """Single-bit response at the receiver pad, in half-swing terms.

    The line idles high (pad at VDDQ) and the driver sends one UI of low, its source edges
    starting at t = 0. The result is v = (VDDQ - pad) / 2, positive, so any pattern b[k] = +/-1
    gives pad = mid + sum b[k] v(t - k UI), with mid the middle of the DC levels. The data eye
    at a sampling time is then mid +/- (main cursor - ISI).
    """
    f, transfer = channel_transfer()
    t, y = response(f, transfer, ui_s, edge_s)
    return t, vddq / 2 * y


def edge_response(f, transfer, edge_s):
    """Response to a unit edge with a linear ramp of edge_s starting at t = 0, integrated from the
    response to the ramp's slope so that the edge needs no window of its own."""
    slope = np.sinc(f * edge_s) * np.exp(-1j * np.pi * f * edge_s)
    increments = np.fft.irfft(transfer * slope, POINTS)
    return np.arange(POINTS) * TIME_STEP_S, np.cumsum(increments) - increments / 2


def _first_crossing(t, y, level):
    after = np.nonzero(y >= level)[0][0]
    return float(np.interp(level, y[after - 1:after + 1], t[after - 1:after + 1]))


@functools.lru_cache(maxsize=None)
def edge_crossing(edge_s=EDGE_S):
    """Time at which a single edge starting at t = 0 crosses 50% of its final swing at the pad."""
    t, y = edge_response(*channel_transfer(), edge_s)
    return _first_crossing(t, y, dc_transfer() / 2)


def strobe_crossing(ui_s, edge_s=EDGE_S, periods=16):
    """Delay from a source edge's start to the settled mid-swing crossing at the pad of a strobe
    that toggles every UI. The loss tail makes it earlier than edge_crossing(). The crossing is
    found within one UI and placed on the branch nearest the phase delay at the strobe frequency."""
    t, v = pulse_response(ui_s, edge_s=edge_s)
    steps = int(round(ui_s / TIME_STEP_S))
    toggling = sum((-1) ** k * np.roll(v, k * steps) for k in range(2 * periods))
    window = toggling[(2 * periods - 1) * steps:][:steps]
    crossing = _first_crossing(t[:steps], window if window[0] < 0 else -window, 0.0)
    f, transfer = channel_transfer()
    phase = np.unwrap(np.angle(transfer))
    fundamental = 1 / (2 * ui_s)
    phase_delay = -np.interp(fundamental, f, phase) / (2 * np.pi * fundamental) + edge_s / 2
    return crossing + ui_s * round((phase_delay - crossing) / ui_s)


def _taps(t, v, sample, ui_s, indices):
    return np.array([np.interp(sample + k * ui_s, t, v) for k in indices])


def cursors(ui_s, sample_offset_s, post=8, vddq=VDDQ, edge_s=EDGE_S):
    """[main, h1, h2 .. h[post]] in volts, half-swing, sampled sample_offset_s after the receiver
    pad's crossing of a single edge."""
    t, v = pulse_response(ui_s, vddq, edge_s)
    return _taps(t, v, edge_crossing(edge_s) + sample_offset_s, ui_s, range(post + 1))


def precursors(ui_s, sample_offset_s, pre=2, vddq=VDDQ, edge_s=EDGE_S):
    """[h-1, h-2 .. h-[pre]] in volts, at the same sampling time as cursors()."""
    t, v = pulse_response(ui_s, vddq, edge_s)
    return _taps(t, v, edge_crossing(edge_s) + sample_offset_s, ui_s, range(-1, -pre - 1, -1))


def _opening(t, v, sample, ui_s, post, pre):
    taps = _taps(t, v, sample, ui_s, range(-pre, post + 1))
    main, before, after = taps[pre], taps[:pre], taps[pre + 2:]
    return main - np.abs(after).sum() - np.abs(before).sum()


def eye_opening(ui_s, sample_offset_s, post=32, pre=4, vddq=VDDQ, edge_s=EDGE_S):
    """Half eye in volts after a DFE that cancels h1 exactly: main minus every other cursor's
    magnitude."""
    t, v = pulse_response(ui_s, vddq, edge_s)
    return _opening(t, v, edge_crossing(edge_s) + sample_offset_s, ui_s, post, pre)


def best_sample_offset(ui_s, edge_s=EDGE_S, post=32, pre=4):
    """Sampling offset within the bit, from the pad crossing of a single edge, that opens the eye most."""
    t, v = pulse_response(ui_s, edge_s=edge_s)
    offsets = np.arange(0, ui_s, TIME_STEP_S)
    openings = [_opening(t, v, edge_crossing(edge_s) + offset, ui_s, post, pre) for offset in offsets]
    return float(offsets[int(np.argmax(openings))])


# Ladder for ngspice

def _series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.moveaxis(np.array([[one, z], [zero, one]]), -1, 0)


def _shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.moveaxis(np.array([[one, zero], [y, one]]), -1, 0)


def _line(f, ohms, delay_s):
    angle = 2 * np.pi * f * delay_s + 0j
    return np.moveaxis(np.array([[np.cos(angle), 1j * ohms * np.sin(angle)],
                                 [1j * np.sin(angle) / ohms, np.cos(angle)]]), -1, 0)


def section_impedances(f, ladder):
    s = 2j * np.pi * f[:, None]
    series = (TRACE_DC_OHMS / SECTIONS + s[:, 0] * ladder.series_h
              + (ladder.skin_ohms * s / (s + ladder.skin_poles)).sum(axis=1))
    shunt = ladder.debye_f * s[:, 0] / (1 + s[:, 0] / ladder.debye_pole)
    return series, shunt


def ladder_abcd(f, ladder):
    """Trace as ngspice sees it: lossless lines between lumped loss sections, the second half
    mirrored so that the ladder stays symmetric."""
    series, shunt = section_impedances(f, ladder)
    loss = _series(series) @ _shunt(shunt)
    mirrored = _shunt(shunt) @ _series(series)
    abcd = _line(f, ladder.line_ohms, ladder.section_delay_s / 2)
    for section in range(SECTIONS):
        abcd = abcd @ (loss if section < SECTIONS // 2 else mirrored)
        last = section == SECTIONS - 1
        abcd = abcd @ _line(f, ladder.line_ohms, ladder.section_delay_s / (2 if last else 1))
    return abcd


def ladder_network(f, ladder):
    frequency = _frequency(f)
    lumped = DefinedGammaZ0(frequency, z0=REFERENCE_OHMS)
    pad = lumped.shunt_capacitor(PAD_F)
    package = lumped.inductor(PACKAGE_H) ** lumped.shunt_capacitor(PACKAGE_BALL_F)
    abcd = ladder_abcd(frequency.f, ladder)
    trace = skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, REFERENCE_OHMS), z0=REFERENCE_OHMS)
    return pad ** package ** trace ** package.flipped() ** pad


def _unpack(parameters):
    values = np.exp(parameters)
    skin = values[2:2 + 2 * SKIN_BRANCHES]
    return Ladder(values[0], values[1], skin[:SKIN_BRANCHES], skin[SKIN_BRANCHES:], *values[-3:])


def fit_ladder():
    """Least-squares fit of the ladder's elements to the channel with its real terminations, and
    loosely to its 50 ohm S21. The skin poles start one per decade from 500 kHz, because the
    sqrt(f) term still matters there."""
    model = channel_network(FIT_HZ)
    model_transfer = loaded_transfer(model.a)
    poles = 2 * np.pi * np.logspace(np.log10(500e3), np.log10(5e9), SKIN_BRANCHES)
    skin = target_skin_ohms() / SECTIONS * np.sqrt(poles / (2 * np.pi * SKIN_REFERENCE_HZ))
    capacitance = TRACE_DELAY_S / TRACE_OHMS / SECTIONS
    start = np.concatenate([[TRACE_OHMS, TRACE_DELAY_S / SECTIONS], skin, poles,
                            [0.1e-9, 0.03 * capacitance, 2 * np.pi * 1e9]])
    lower = np.concatenate([[20, TRACE_DELAY_S / SECTIONS / 4], np.full(SKIN_BRANCHES, 1e-3),
                            np.full(SKIN_BRANCHES, 2 * np.pi * 100e3), [1e-13, 1e-16, 2 * np.pi * 10e6]])
    upper = np.concatenate([[200, 2 * TRACE_DELAY_S / SECTIONS], np.full(SKIN_BRANCHES, 1e4),
                            np.full(SKIN_BRANCHES, 2 * np.pi * 50e9), [10e-9, 1e-11, 2 * np.pi * 100e9]])

    def residual(parameters):
        ladder = ladder_network(FIT_HZ, _unpack(parameters))
        error = np.concatenate([loaded_transfer(ladder.a) - model_transfer,
                                0.3 * (ladder.s[:, 1, 0] - model.s[:, 1, 0])])
        return np.concatenate([error.real, error.imag])

    found = least_squares(residual, np.log(start), bounds=(np.log(lower), np.log(upper)))
    return _unpack(found.x)


def netlist_text(ladder):
    lines = [f"* Generated by krivt/channel.py, do not edit: regenerate with {REGENERATE}",
             ".subckt channel near far vss", "",
             "* pads and packages",
             f"Cpad_near near vss {PAD_F:.6g}",
             f"Lpackage_near near ball_near {PACKAGE_H:.6g}",
             f"Cball_near ball_near vss {PACKAGE_BALL_F:.6g}",
             f"Cpad_far far vss {PAD_F:.6g}",
             f"Lpackage_far far ball_far {PACKAGE_H:.6g}",
             f"Cball_far ball_far vss {PACKAGE_BALL_F:.6g}", ""]
    lines += ["* The lines carry rel=10, because with the default ngspice stalls on their breakpoints.", ""]
    node = "ball_near"
    for section in range(SECTIONS):
        delay = ladder.section_delay_s / (2 if section == 0 else 1)
        lines += [f"* section {section + 1}",
                  f"T{section} {node} vss s{section}_in vss z0={ladder.line_ohms:.6g} td={delay:.6g} rel=10"]
        series_in, series_out = f"s{section}_in", f"s{section}_out"
        shunt_node = series_out if section < SECTIONS // 2 else series_in
        lines += [f"Rdc{section} {series_in} l{section} {TRACE_DC_OHMS / SECTIONS:.6g}",
                  f"Lseries{section} l{section} s{section}_0 {ladder.series_h:.6g}"]
        for branch, (ohms, pole) in enumerate(zip(ladder.skin_ohms, ladder.skin_poles)):
            near = f"s{section}_{branch}"
            far = series_out if branch == SKIN_BRANCHES - 1 else f"s{section}_{branch + 1}"
            lines += [f"Rskin{section}_{branch} {near} {far} {ohms:.6g}",
                      f"Lskin{section}_{branch} {near} {far} {ohms / pole:.6g}"]
        lines += [f"Cdebye{section} {shunt_node} d{section} {ladder.debye_f:.6g}",
                  f"Rdebye{section} d{section} vss {1 / (ladder.debye_pole * ladder.debye_f):.6g}", ""]
        node = series_out
    lines += [f"T{SECTIONS} {node} vss ball_far vss z0={ladder.line_ohms:.6g} "
              f"td={ladder.section_delay_s / 2:.6g} rel=10", ".ends channel", ""]
    return "\n".join(lines)


def element_count(text):
    body = text.split(".subckt", 1)[-1].splitlines()[1:]
    return sum(1 for line in body if line[:1].upper() in "RLCT" and line.strip())


# ngspice run of the generated ladder

SPICE_ERROR = re.compile(r"(^|\s)(error|fatal)\b|unknown subckt|no such|not found|timestep too small",
                         re.IGNORECASE)


def spice_pulse_response(ui_s, netlist=NETLIST, vddq=VDDQ, edge_s=EDGE_S, stop_s=None):
    """pulse_response() of the generated ladder, from an ngspice transient with the same driver
    and termination. Raises ChannelError on a missing or unusable netlist."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise ChannelError(f"no channel netlist {netlist}; regenerate with {REGENERATE}")
    text = netlist.read_text(errors="replace")
    if not re.search(r"^\.subckt\s+channel\s+near\s+far\s+vss\s*$", text, re.IGNORECASE | re.MULTILINE) \
            or not re.search(r"^\.ends\b", text, re.IGNORECASE | re.MULTILINE):
        raise ChannelError(f"{netlist} holds no complete .subckt channel near far vss")
    stop_s = stop_s or ui_s + 12e-9
    deck = "\n".join([
        "* channel pulse response",
        f".include {netlist.resolve()}",
        f"Vsource source 0 pwl(0 {vddq} {edge_s:.6g} 0 {ui_s:.6g} 0 {ui_s + edge_s:.6g} {vddq})",
        f"Rdriver source near {DRIVER_OHMS}",
        "Xchannel near far 0 channel",
        f"Rtermination far termination {TERMINATION_OHMS}",
        f"Vtermination termination 0 {vddq}",
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP_S:.6g} {stop_s:.6g} 0 {TIME_STEP_S:.6g}",
        "wrdata pad.txt v(far)",
        ".endc",
        ".end", ""])
    with tempfile.TemporaryDirectory(prefix="channel_") as folder:
        folder = pathlib.Path(folder)
        (folder / "pulse.sp").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True,
                                  text=True, timeout=60)
        except FileNotFoundError as error:
            raise ChannelError("ngspice is not on PATH") from error
        except subprocess.TimeoutExpired as error:
            raise ChannelError(f"ngspice ran past 60 s on {netlist}") from error
        log = done.stdout + done.stderr
        problems = [line.strip() for line in log.splitlines()
                    if SPICE_ERROR.search(line) and "warning" not in line.lower()]
        output = folder / "pad.txt"
        if done.returncode != 0 or problems or not output.is_file():
            raise ChannelError(f"ngspice failed on {netlist}: " + "; ".join(problems[:3] or [log[-300:]]))
        data = np.loadtxt(output, ndmin=2)
    if data.shape[0] < 100 or data[-1, 0] < 0.99 * stop_s or not np.all(np.isfinite(data)):
        raise ChannelError(f"ngspice gave no usable waveform from {netlist}")
    t = np.arange(0, data[-1, 0], TIME_STEP_S)
    v = (vddq - np.interp(t, data[:, 0], data[:, 1])) / 2
    if v.max() < 0.05 * vddq:
        raise ChannelError(f"no pulse reaches the far end of {netlist}")
    return t, v


def agreement(ui_s, netlist=NETLIST, span_ui=8):
    """Largest difference between the ngspice and FFT pulse responses from 0 to span_ui, as a
    fraction of the main cursor, and the difference of their peak times in seconds."""
    t_spice, v_spice = spice_pulse_response(ui_s, netlist)
    t, v = pulse_response(ui_s)
    span = t <= span_ui * ui_s
    difference = np.abs(np.interp(t[span], t_spice, v_spice) - v[span]).max()
    return difference / v.max(), t_spice[np.argmax(v_spice)] - t[np.argmax(v)]


# Outputs

def write_plot(ladder, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 3.2e9, 320)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(f / 1e9, -loss_db(f), label="channel model")
    axes.plot(f / 1e9, ladder_network(f, ladder).s_db[:, 1, 0], "--", label="ngspice ladder")
    target = -loss_db(TARGET_HZ)[0]
    axes.plot([TARGET_HZ / 1e9], [target], "o", color="black")
    axes.annotate(f"{target:.1f} dB at {TARGET_HZ / 1e6:.0f} MHz", (TARGET_HZ / 1e9, target),
                  xytext=(10, 10), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_xlim(0, 3.2)
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def write():
    ladder = fit_ladder()
    NETLIST.parent.mkdir(parents=True, exist_ok=True)
    NETLIST.write_text(netlist_text(ladder))
    write_plot(ladder)
    print(f"wrote {NETLIST.relative_to(ROOT)} ({element_count(NETLIST.read_text())} elements) "
          f"and {PLOT.relative_to(ROOT)}")


def summary():
    print(f"loss at {TARGET_HZ / 1e6:.0f} MHz        {loss_db(TARGET_HZ)[0]:.3f} dB")
    print(f"trace delay                {TRACE_DELAY_S * 1e12:.0f} ps")
    print(f"single edge, source to pad {(edge_crossing() - EDGE_S / 2) * 1e12:.0f} ps at 50%")
    for rate in (1.6e9, 2.0e9):
        ui = 1 / rate
        offset = best_sample_offset(ui)
        main, h1, h2 = cursors(ui, offset, post=2)
        print(f"{rate / 1e9:.1f} Gb/s: best offset {offset * 1e12:.0f} ps, main {main * 1e3:.1f} mV, "
              f"h1 {h1 * 1e3:.1f} mV, h2 {h2 * 1e3:.1f} mV, h-1 {precursors(ui, offset)[0] * 1e3:.1f} mV, "
              f"eye after h1 +/-{eye_opening(ui, offset) * 1e3:.1f} mV, toggling strobe crosses "
              f"{(edge_crossing() - strobe_crossing(ui)) * 1e12:.0f} ps before the single edge")
    if NETLIST.is_file():
        for rate in (1.6e9, 2.0e9):
            worst, shift = agreement(1 / rate)
            print(f"ngspice ladder at {rate / 1e9:.1f} Gb/s: worst difference {100 * worst:.2f}% of main, "
                  f"peak {shift * 1e12:+.0f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["write", "summary"])
    args = parser.parse_args(argv)
    try:
        write() if args.command == "write" else summary()
    except ChannelError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
