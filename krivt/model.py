"""Statistical lane model: channel pulse response, strobe line, slicers, one-tap DFE, noise and jitter.

Eyes and error rates from it are estimates with the noise and jitter it assumes (Params.noise, 2 mV
rms at the pad, and Params.jitter, 5 ps rms DQ-to-DQS).
"""

import collections
import dataclasses
import functools
import json
import math
import pathlib
from dataclasses import dataclass, field

import numpy as np

from . import channel, prbs

SLICERS = ("ep", "em", "op", "om")
CODE_LIMIT = 63
DQS_CODES = 32
BER = 1e-12


class ModelError(ValueError):
    pass


@dataclass
class Params:
    corner: str                     # corner the blocks were simulated at
    vddq: float                     # V, far-end driver and termination supply
    vref: float                     # V, decision reference from the divider
    term_ohm: float                 # ohm, on-die termination to VDDQ
    strobe_curve: list              # s, even phase's sampling instant after the strobe's rising pad crossing, codes 0..31
    odd_offset: float               # s, odd phase's instant after the falling crossing less the even phase's
    eye_centre: float               # s, centre of a data eye after the strobe's rising pad crossing (repeats every UI)
    offset: float                   # V, slicer threshold above VREF at code 0 and gain 1
    offset_gain2: float             # V, the same at gain 2, extrapolated from VREF + 100 and + 200 mV
    gain: float                     # V/s, converter gain at gain 1
    gain2_ratio: float              # converter gain at gain 2 over gain 1
    trim: list                      # V, threshold shift at gain 1 for signed codes -63..63 (index code + 63)
    noise: float = 2e-3             # V rms at the pad, drawn apart for every slicer decision
    jitter: float = 5e-12           # s rms, DQ-to-DQS, drawn for every sampling instant
    open_ui: float = 1.0            # UI about the eye centre in which decisions follow the pad; outside, coin tosses
    latency_words: int = 2          # words between a code change and the first word made with it
    ui: float = 625e-12             # s, unit interval
    source: str = ""                # run that made the figures

    def __post_init__(self):
        if len(self.strobe_curve) != DQS_CODES:
            raise ModelError(f"strobe_curve needs {DQS_CODES} instants, got {len(self.strobe_curve)}")
        if len(self.trim) != 2 * CODE_LIMIT + 1:
            raise ModelError(f"trim needs {2 * CODE_LIMIT + 1} values, got {len(self.trim)}")
        if not self.gain > 0 or not self.gain2_ratio > 0 or not self.term_ohm > 0:
            raise ModelError("gain, gain-2 ratio and termination must be positive")
        if self.latency_words < 0:
            raise ModelError("latency_words must not be negative")

    @classmethod
    def load(cls, path):
        data = json.loads(pathlib.Path(path).read_text())
        data.pop("generated", None)
        names = {item.name for item in dataclasses.fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ModelError(f"{path}: unknown fields {sorted(unknown)}")
        return cls(**data)

    def save(self, path, note=None):
        data = dataclasses.asdict(self)
        if note:
            data = {"generated": note, **data}
        pathlib.Path(path).write_text(json.dumps(data, indent=1) + "\n")

    # slicer

    def shift(self, code, gain2=False):
        """Threshold shift of a signed trim code, in volts at the pad."""
        code = int(code)
        if not -CODE_LIMIT <= code <= CODE_LIMIT:
            raise ModelError(f"trim code {code} outside -63..63")
        return self.trim[code + CODE_LIMIT] * (self.gain2_ratio if gain2 else 1.0)

    def threshold(self, code, gain2=False):
        return self.vref + (self.offset_gain2 if gain2 else self.offset) + self.shift(code, gain2)

    @property
    def step(self):
        """Mean trim step at gain 1."""
        return (self.trim[-1] - self.trim[0]) / (2 * CODE_LIMIT)


@dataclass
class Codes:
    dqs: int = 16
    ref: dict = field(default_factory=lambda: {name: 0 for name in SLICERS})
    cal: bool = False
    gain2: bool = False
    force: int = 0

    def check(self):
        whole = [self.dqs, self.force, *self.ref.values()]
        if any(isinstance(value, bool) or value != int(value) for value in whole):
            raise ModelError(f"codes must be whole numbers: {self}")
        if not 0 <= self.dqs < DQS_CODES:
            raise ModelError(f"dqs code {self.dqs} outside 0..31")
        if set(self.ref) != set(SLICERS):
            raise ModelError(f"ref needs exactly {SLICERS}, got {sorted(self.ref)}")
        for name, code in self.ref.items():
            if not -CODE_LIMIT <= int(code) <= CODE_LIMIT:
                raise ModelError(f"ref code {name}={code} outside -63..63")
        if self.force not in (0, 1, 2, 3):
            raise ModelError(f"force {self.force} is not a 2-bit value")


# channel

@functools.lru_cache(maxsize=None)
def _channel_abcd():
    f = np.fft.rfftfreq(channel.POINTS, channel.TIME_STEP_S)
    return f, channel.channel_network(f[1:]).a


def dc_level(term_ohm):
    """Pad swing at DC from the driver's source, as a part of VDDQ."""
    return term_ohm / (channel.DRIVER_OHMS + channel.TRACE_DC_OHMS + term_ohm)


@functools.lru_cache(maxsize=16)
def pulse(ui, vddq, term_ohm):
    """Half-swing pulse response at the pad with the measured termination (channel.pulse_response
    with the driver at 40 ohm), on the channel's 1 ps grid, and its time derivative."""
    f, abcd = _channel_abcd()
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    transfer = np.empty(f.size, dtype=complex)
    transfer[0] = dc_level(term_ohm)
    transfer[1:] = term_ohm / (a * term_ohm + b + channel.DRIVER_OHMS * (c * term_ohm + d))
    t, y = channel.response(f, transfer, ui, channel.EDGE_S)
    v = vddq / 2 * y
    v.setflags(write=False)
    slope = np.gradient(v, channel.TIME_STEP_S)
    slope.setflags(write=False)
    return t, v, slope


def mid_level(params):
    """Middle of the pad's two DC levels; a pattern b[k] = +/-1 gives mid + sum b[k] v(t - k UI)."""
    return params.vddq * (1 - dc_level(params.term_ohm) / 2)


@functools.lru_cache(maxsize=None)
def eye_timing(ui):
    """Sampling time of the eye centre on the pulse response's axis (from the bit's source edge)."""
    return channel.edge_crossing() + channel.best_sample_offset(ui)


def taps(params, instant):
    """Cursors and their slopes at `instant` on the pulse-response axis: index k holds the pulse of
    the bit k UI before the sampled one (negative k: later bits)."""
    t, v, slope = pulse(params.ui, params.vddq, params.term_ohm)
    first = -int(instant // params.ui)
    k = np.arange(first, int((t[-1] - instant) // params.ui))
    times = instant + k * params.ui
    return k, np.interp(times, t, v), np.interp(times, t, slope)


def place(params, instant_after_crossing):
    """Bit shift and pulse-axis sampling time of a sampling instant given after the strobe's
    rising pad crossing. The eye centre maps onto the pulse's best sampling time."""
    where = (instant_after_crossing - params.eye_centre) / params.ui
    shift = round(where)
    return shift, eye_timing(params.ui) + (where - shift) * params.ui, where - shift


def phase_instant(params, dqs, odd=False):
    """Sampling instant of one phase after its own strobe crossing at the pad (rising for the even
    phase, falling for the odd). The strobe's edges are launched with the data's, so the bit
    sampled on strobe edge e is bit e + place()'s shift."""
    instant = params.strobe_curve[dqs]
    return instant + params.odd_offset if odd else instant


# noise-free opening on a given sequence

def sequence_levels(params, bits, instant, h1_volts):
    """Noise-free pad level of every bit but the first, in volts about the middle level, less the
    threshold shift that the DFE applies after the bit before (+h1_volts after a 1).

    bits: the bits sent, 1 high, each from its own UI start, with the pattern's mean level held
    before the first (the lane's drivers). instant: sampling time after the start of each bit's
    source edge, on the pulse-response axis; place(params, phase_instant(params, code, odd)) gives
    it for a strobe code, with the bit shift of that phase. Bits after the last are taken at its
    level.
    """
    bits = [int(bit) for bit in bits]
    if len(bits) < 2 or any(bit not in (0, 1) for bit in bits):
        raise ModelError("bits must be a list of at least two 0s and 1s")
    k, cursor, _ = taps(params, instant)
    signs = 2 * np.array(bits, dtype=float) - 1
    idle = 2 * np.mean(bits) - 1
    index = np.arange(len(bits))[:, None] - k[None, :]
    sent = np.where(index < 0, idle, signs[np.clip(index, 0, len(bits) - 1)])
    pad = sent @ cursor
    return pad[1:] - h1_volts * signs[:-1]


def sequence_opening(params, bits, instant, h1_volts, first=1):
    """Smallest one minus largest zero in mV at the pad, input-referred, after the DFE's h1, over
    the bits from index `first` on (see sequence_levels for the arguments)."""
    if not 1 <= first < len(bits):
        raise ModelError(f"first counted bit {first} needs a predecessor inside the {len(bits)} bits")
    levels = sequence_levels(params, bits, instant, h1_volts)[first - 1:]
    sent = np.array([int(bit) for bit in bits[first:]])
    if sent.all() or not sent.any():
        raise ModelError("the counted bits hold no one or no zero")
    return 1e3 * (levels[sent == 1].min() - levels[sent == 0].max())


# statistical eye

@dataclass
class Eye:
    offsets_ui: np.ndarray      # sampling offset from the eye centre
    inner: np.ndarray           # V, level the ones stay above at the target rate, from the middle level
    threshold: float            # V, decision threshold after trim, from the middle level
    heights: np.ndarray         # V, opening about the threshold, negative where closed
    height: float               # V, at the trained strobe code's instant
    width_ui: float             # open span about the eye centre
    code: int                   # trained strobe code
    h1: float                   # V, channel h1 at the eye centre
    h1_applied: float           # V, h1 as the trim codes apply it


def trained_codes(params, h1):
    """Trim code that cancels the offset and the h1 code, as training finds them."""
    step = params.step
    trim = int(np.clip(round(-params.offset / step), -CODE_LIMIT, CODE_LIMIT))
    h1_code = int(round(h1 / step))
    plus = int(np.clip(trim + h1_code, -CODE_LIMIT, CODE_LIMIT))
    minus = int(np.clip(trim - h1_code, -CODE_LIMIT, CODE_LIMIT))
    return trim, plus, minus


def nearest_code(params):
    """Strobe code whose even instant lies nearest an eye centre."""
    errors = [abs(place(params, instant)[2]) for instant in params.strobe_curve]
    return int(np.argmin(errors))


def level_cdf(main, isi, noise, grid):
    """Distribution function on `grid` of main + sum(+/- isi[k]) + Gaussian noise, each sign
    equally likely. It is built from its characteristic function, a product of cosines, so that
    taps need no rounding onto the grid."""
    step = grid[1] - grid[0]
    omega = 2 * np.pi * np.fft.rfftfreq(grid.size, step)
    spectrum = np.prod(np.cos(np.outer(np.asarray(isi, float), omega)), axis=0)
    spectrum = spectrum * np.exp(-0.5 * (noise * omega) ** 2 - 1j * omega * (main - grid[0]))
    pdf = np.fft.irfft(spectrum, grid.size)
    return np.cumsum(pdf)


def statistical_eye(params, ber=BER, step_s=3e-12, bin_v=0.2e-3, span_v=0.6):
    """Eye at `ber` after h1 correction, input-referred at the pad.

    At each sampling offset the ones' level is main cursor plus ISI from every other cursor (the
    part of h1 that the codes leave uncancelled included) plus Gaussian noise. Jitter mixes the
    distributions of neighbouring offsets with Gaussian weights. NRZ symmetry gives the zeros'
    side. VREF is not trained, so the height is taken about the threshold that calibration leaves
    (VREF, the slicer offset and the trim code that cancels it): twice the distance to the nearer
    of the two contours.
    """
    centre = eye_timing(params.ui)
    k, cursor, _ = taps(params, centre)
    h1 = cursor[k == 1][0]
    trim, plus, minus = trained_codes(params, h1)
    applied = (params.shift(plus) - params.shift(minus)) / 2

    bins = 2 * int(span_v / bin_v)
    grid = (np.arange(bins) - bins // 2) * bin_v
    jitter_reach = int(math.ceil(5 * params.jitter / step_s)) if params.jitter > 0 else 0
    half = int(round(0.75 * params.ui / step_s))
    offsets = np.arange(-half - jitter_reach, half + jitter_reach + 1) * step_s
    cdfs = []
    for offset in offsets:
        k, cursor, _ = taps(params, centre + offset)
        main = cursor[k == 0][0]
        isi = np.append(cursor[(k != 0) & (k != 1)], cursor[k == 1][0] - applied)
        cdfs.append(level_cdf(main, isi, params.noise, grid))
    cdfs = np.array(cdfs)

    weights = np.exp(-0.5 * (np.arange(-jitter_reach, jitter_reach + 1) * step_s
                             / max(params.jitter, 1e-15)) ** 2)
    weights /= weights.sum()
    heights = []
    for index in range(jitter_reach, len(offsets) - jitter_reach):
        mixed = weights @ cdfs[index - jitter_reach:index + jitter_reach + 1]
        above = np.nonzero(mixed >= ber)[0]
        heights.append(grid[above[0]] if above.size else -span_v)
    inner = np.array(heights)
    threshold = params.vref + params.offset + params.shift(trim) - mid_level(params)
    heights = 2 * (inner - abs(threshold))
    offsets_ui = offsets[jitter_reach:len(offsets) - jitter_reach] / params.ui

    code = nearest_code(params)
    where = place(params, params.strobe_curve[code])[2]
    height = float(np.interp(where, offsets_ui, heights))
    return Eye(offsets_ui=offsets_ui, inner=inner, threshold=float(threshold), heights=heights, height=height,
               width_ui=open_width(offsets_ui, heights), code=code, h1=float(h1), h1_applied=float(applied))


def open_width(offsets_ui, heights):
    """Width in UI of the open span that holds offset 0, with its ends interpolated."""
    offsets_ui, heights = np.asarray(offsets_ui, float), np.asarray(heights, float)
    if offsets_ui.size != heights.size or offsets_ui.size < 3:
        raise ModelError("offsets and heights must be equal and at least 3 long")
    centre = int(np.argmin(np.abs(offsets_ui)))
    if heights[centre] <= 0:
        return 0.0
    ends = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < heights.size and heights[index + direction] > 0:
            index += direction
        outer = index + direction
        if not 0 <= outer < heights.size:
            raise ModelError("the eye is open to the end of the offsets")
        x0, x1, y0, y1 = offsets_ui[index], offsets_ui[outer], heights[index], heights[outer]
        ends.append(x0 + (x1 - x0) * y0 / (y0 - y1))
    return float(ends[1] - ends[0])


# bit-level lane

class Lane:
    """One DQ lane at bit level: codes in, 16-bit words out.

    Bit 2i of a word is the even phase's decision on strobe edge pair i, bit 2i+1 the odd phase's.
    The DRAM sends PRBS7 without end, so the pad at each PRBS position is precomputed once per
    sampling instant from the pulse response folded over the pattern's period.
    """

    def __init__(self, params, seed=7, offsets_mv=None, data="prbs7", stuck=None):
        if data not in ("prbs7", "zeros"):
            raise ModelError(f"data must be 'prbs7' or 'zeros', not {data!r}")
        if stuck not in (None, 0, 1):
            raise ModelError(f"stuck must be None, 0 or 1, not {stuck!r}")
        offsets_mv = dict(offsets_mv or {})
        if set(offsets_mv) - set(SLICERS):
            raise ModelError(f"offsets_mv keys must be among {SLICERS}")
        self.params = params
        self.data = data
        self.stuck = stuck
        self.own = {name: 1e-3 * float(offsets_mv.get(name, 0.0)) for name in SLICERS}
        self.rng = np.random.default_rng(seed)
        self.pattern = np.array(prbs.prbs7(prbs.PERIOD), dtype=float) * 2 - 1
        self.mid = mid_level(params)
        self.low = params.vddq * (1 - dc_level(params.term_ohm))
        self.places = {}
        self.pipeline = collections.deque()
        self.edge = 0
        self.previous = 0
        self.draws = []
        self.used = 0
        self.settings = {}

    def _place(self, dqs, odd):
        key = (dqs, odd)
        if key not in self.places:
            shift, instant, where = place(self.params, phase_instant(self.params, dqs, odd))
            k, cursor, slope = taps(self.params, instant)
            period = prbs.PERIOD
            folded = np.zeros(period)
            folded_slope = np.zeros(period)
            np.add.at(folded, k % period, cursor)
            np.add.at(folded_slope, k % period, slope)
            # pad[j] = mid + sum_r pattern[j - r] folded[r], a circular convolution
            pad = np.real(np.fft.ifft(np.fft.fft(self.pattern) * np.fft.fft(folded)))
            dpad = np.real(np.fft.ifft(np.fft.fft(self.pattern) * np.fft.fft(folded_slope)))
            blind = abs(where) > self.params.open_ui / 2
            self.places[key] = (shift, (self.mid + pad).tolist(), dpad.tolist(), blind)
        return self.places[key]

    def _draw(self):
        """Jitter (s) and the plus and minus slicers' noise (V) of the next 16 decisions, and a
        coin for blind ones."""
        if self.used >= len(self.draws):
            block = self.rng.standard_normal((256, 16, 4))
            block[:, :, 0] *= self.params.jitter
            block[:, :, 1:3] *= self.params.noise
            self.draws = block.tolist()
            self.used = 0
        self.used += 1
        return self.draws[self.used - 1]

    def _setting(self, codes):
        """Thresholds of ep, em, op, om and the placing of both phases, once per distinct codes."""
        try:
            key = (codes.dqs, len(codes.ref), *(codes.ref[name] for name in SLICERS), codes.cal,
                   codes.gain2, codes.force)
        except (KeyError, TypeError, AttributeError):
            codes.check()
            raise
        if key not in self.settings:
            codes.check()
            gain2 = bool(codes.gain2)
            thresholds = [self.params.threshold(codes.ref[name], gain2) + self.own[name] for name in SLICERS]
            self.settings[key] = (thresholds, (self._place(codes.dqs, False), self._place(codes.dqs, True)),
                                  bool(codes.cal), codes.force)
        return self.settings[key]

    def word(self, codes):
        self._setting(codes)
        self.pipeline.append(codes)
        while len(self.pipeline) > self.params.latency_words + 1:
            self.pipeline.popleft()
        thresholds, phases, cal, force = self._setting(self.pipeline[0])
        draws = self._draw()
        edge = self.edge
        self.edge += 16
        if self.stuck is not None:
            return 0xFFFF if self.stuck else 0

        if cal:
            fixed = self.params.vref
        elif self.data == "zeros":
            fixed = self.low
        else:
            fixed = None
        by_plus = force != 2
        period = prbs.PERIOD
        previous = self.previous
        word = 0
        for bit in range(16):
            odd = bit & 1
            shift, pad, dpad, blind = phases[odd]
            jitter, noise_plus, noise_minus, coin = draws[bit]
            if fixed is None:
                position = (edge + bit + shift) % period
                if blind:
                    decision = 1 if coin > 0 else 0
                    word |= decision << bit
                    previous = decision
                    continue
                level = pad[position] + jitter * dpad[position]
            else:
                level = fixed
            # plus after a 1 unless forced: 01 forces plus, 10 minus
            if force == 1 or (by_plus and previous):
                decision = 1 if level + noise_plus > thresholds[2 * odd] else 0
            else:
                decision = 1 if level + noise_minus > thresholds[2 * odd + 1] else 0
            word |= decision << bit
            previous = decision
        self.previous = previous
        return word


# characterisation

def characterise(setting, log=lambda text: None, ui=None):
    """Params at the setting's corner from fresh block runs and the channel model, at the unit
    interval `ui` (the lane's 625 ps unless given)."""
    from . import blocks

    ui = ui or blocks.UI
    figures = blocks.characterise(setting, log, ui)
    slicer = figures.slicer
    eye_centre = channel.edge_crossing() + channel.best_sample_offset(ui) - channel.strobe_crossing(ui)
    return Params(
        corner=setting.corner.name, vddq=setting.corner.vddq, vref=slicer["vref"],
        term_ohm=slicer["term_ohm"], strobe_curve=list(figures.strobe.even),
        odd_offset=figures.strobe.odd_offset, eye_centre=eye_centre, offset=slicer["offset"],
        offset_gain2=slicer["offset_gain2"], gain=slicer["gain"], gain2_ratio=slicer["gain2_ratio"],
        trim=[slicer["gain"] * skew for skew in figures.trim_skew], ui=ui,
        source=f"krivt.blocks at {setting.corner.name}")
