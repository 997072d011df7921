"""Statistical lane model: channel pulse response, strobe path, converters, one-tap DFE, noise and jitter.

Eyes and error rates from it are estimates with the noise and jitter it assumes (Params.noise, 2 mV
rms at the pad, and Params.jitter, 5 ps rms DQ-to-DQS).
"""

import collections
import dataclasses
import functools
import itertools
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

# Gain 2 serves levels from VREF + 100 mV up; its thresholds and gain come from this span alone.
GAIN2_SPAN = (0.1, 0.3)
# A converter that stops short of this level above VREF gives too little of its curve.
LOWEST_TOP = 0.2
# A converter segment whose skew rises by less than this part of the slope at the curve's anchor
# no longer turns level into time, and input-referred levels stop at its end.
WORKING_SLOPE = 0.25
# Codes either side of zero over which the trim step is averaged. Further out the converter's
# curve bends, and the step there says little about the codes that trim and h1 take.
STEP_SPAN = 16
# slope taps counted pattern by pattern in the statistical eye, besides the main cursor
SLOPE_TAPS = 6


class ModelError(ValueError):
    pass


def _finite(values):
    return all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)


@dataclass
class Params:
    corner: str                     # corner the blocks were simulated at
    vddq: float                     # V, far-end driver and termination supply
    vref: float                     # V, decision reference from the divider
    term_ohm: float                 # ohm, on-die termination to VDDQ
    strobe_curve: list              # s, even phase's sampling instant after the strobe's rising pad crossing, codes 0..31
    odd_curve: list                 # s, odd phase's sampling instant after the falling pad crossing, codes 0..31
    eye_centre: float               # s, centre of a data eye after the strobe's rising pad crossing (repeats every UI)
    levels: list                    # V from VREF, rising, held levels at which the gain-1 curve was taken
    skew: list                      # s, signal edge less reference edge at trim code 0 and gain 1, per level
    levels_gain2: list              # V from VREF, the same at gain 2
    skew_gain2: list                # s
    trim_skew: list                 # s, reference-minus-signal delay of signed codes -63..63 (index code + 63)
    lag_rise: float = 0.0           # s, a rising pad is held as it was this long before the sampling instant
    lag_fall: float = 0.0           # s, the same for a falling pad
    memory_levels: list = field(default_factory=lambda: [0.0])  # V from VREF, where the memory was taken
    memory: list = field(default_factory=lambda: [0.0])         # s/V, skew per volt of the converter's last
                                                                # sample (one strobe period before) above its level
    noise: float = 2e-3             # V rms at the pad, drawn apart for every slicer decision
    jitter: float = 5e-12           # s rms, DQ-to-DQS, drawn for every sampling instant
    open_ui: float = 1.0            # UI about the eye centre in which decisions follow the pad; outside, coin tosses
    latency_words: int = 2          # words between a code change and the first word made with it
    ui: float = 625e-12             # s, unit interval
    source: str = ""                # run that made the figures

    def __post_init__(self):
        for name, size in (("strobe_curve", DQS_CODES), ("odd_curve", DQS_CODES),
                           ("trim_skew", 2 * CODE_LIMIT + 1)):
            if len(getattr(self, name)) != size:
                raise ModelError(f"{name} needs {size} values, got {len(getattr(self, name))}")
        numbers = [*self.strobe_curve, *self.odd_curve, *self.trim_skew, self.lag_rise, self.lag_fall,
                   *self.memory_levels, *self.memory]
        for levels, skews in ((self.levels, self.skew), (self.levels_gain2, self.skew_gain2)):
            if len(levels) != len(skews) or len(levels) < 3:
                raise ModelError("each converter curve needs one skew per level, three levels or more")
            if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
                raise ModelError("converter levels must rise")
            if not levels[0] < 0 < levels[-1] or levels[-1] < LOWEST_TOP:
                raise ModelError(f"converter levels must span VREF and reach VREF + {LOWEST_TOP * 1e3:.0f} mV")
            numbers += [*levels, *skews]
        if not _finite(numbers):
            raise ModelError("the curves and sampling terms must be finite numbers")
        if self.trim_skew[CODE_LIMIT] != 0:
            raise ModelError("trim_skew must be zero at code 0")
        if not self.term_ohm > 0:
            raise ModelError("termination must be positive")
        if len(self.memory) != len(self.memory_levels) or not self.memory or any(
                later <= earlier for earlier, later in zip(self.memory_levels, self.memory_levels[1:])):
            raise ModelError("memory needs one value per memory level, the levels rising")
        if max(abs(self.lag_rise), abs(self.lag_fall)) >= self.ui / 2:
            raise ModelError(f"sampling lags {self.lag_rise}, {self.lag_fall} out of range")
        if self.latency_words < 0:
            raise ModelError("latency_words must not be negative")
        self._working = {gain2: self._working_span(gain2) for gain2 in (False, True)}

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

    # converter

    def curve(self, gain2=False):
        """Levels (V from VREF) and skews of the converter at one ramp gain."""
        if gain2:
            return np.asarray(self.levels_gain2, float), np.asarray(self.skew_gain2, float)
        return np.asarray(self.levels, float), np.asarray(self.skew, float)

    def working(self, gain2=False):
        """First and last index of the span where the converter works at one ramp gain."""
        return self._working[bool(gain2)]

    def _working_span(self, gain2):
        """First and last index of the span about the curve's anchor (VREF at gain 1, the middle of
        GAIN2_SPAN at gain 2) where the skew rises with the level."""
        levels, skews = self.curve(gain2)
        slopes = np.diff(skews) / np.diff(levels)
        anchor = 0.0 if not gain2 else sum(GAIN2_SPAN) / 2
        middle = int(np.clip(np.searchsorted(levels, anchor) - 1, 0, slopes.size - 1))
        if not slopes[middle] > 0:
            raise ModelError(f"the converter's skew does not rise with the level at {anchor * 1e3:.0f} mV "
                             f"({'gain 2' if gain2 else 'gain 1'})")
        low = high = middle
        while low > 0 and slopes[low - 1] >= WORKING_SLOPE * slopes[middle]:
            low -= 1
        while high < slopes.size - 1 and slopes[high + 1] >= WORKING_SLOPE * slopes[middle]:
            high += 1
        if gain2:
            # below the span it serves, gain 2 is extrapolated from that span
            low = max(low, int(np.searchsorted(levels, GAIN2_SPAN[0] - 1e-9)))
            if low >= high + 1:
                raise ModelError("gain 2 has no working segment in the span it serves")
        return low, high + 1

    def skew_at(self, level, gain2=False):
        """Converter skew of a level in volts from VREF, linear beyond the measured levels."""
        levels, skews = self.curve(gain2)
        level = np.asarray(level, float)
        below = skews[0] + (level - levels[0]) * (skews[1] - skews[0]) / (levels[1] - levels[0])
        above = skews[-1] + (level - levels[-1]) * (skews[-1] - skews[-2]) / (levels[-1] - levels[-2])
        inside = np.interp(level, levels, skews)
        return np.where(level < levels[0], below, np.where(level > levels[-1], above, inside))

    def level_at(self, skew, gain2=False, clip=False):
        """Level in volts from VREF that gives a converter skew, by the working span of the curve.

        Beyond the span the end segment is extended. With clip, a skew beyond an end where the
        converter stops working maps onto that end, as the circuit can tell no more apart."""
        levels, skews = self.curve(gain2)
        low, high = self.working(gain2)
        levels, skews = levels[low:high + 1], skews[low:high + 1]
        skew = np.asarray(skew, float)
        below = levels[0] + (skew - skews[0]) * (levels[1] - levels[0]) / (skews[1] - skews[0])
        above = levels[-1] + (skew - skews[-1]) * (levels[-1] - levels[-2]) / (skews[-1] - skews[-2])
        if clip:
            full = len(self.curve(gain2)[0]) - 1
            below = np.where(low > 0, levels[0], below)
            above = np.where(high < full, levels[-1], above)
        inside = np.interp(skew, skews, levels)
        return np.where(skew < skews[0], below, np.where(skew > skews[-1], above, inside))

    def input_referred(self, level, gain2=False):
        """A pad level as the converter tells it: through its curve and back."""
        return self.level_at(self.skew_at(level, gain2), gain2, clip=True)

    # slicer

    def trim_delay(self, code):
        code = int(code)
        if not -CODE_LIMIT <= code <= CODE_LIMIT:
            raise ModelError(f"trim code {code} outside -63..63")
        return self.trim_skew[code + CODE_LIMIT]

    def threshold(self, code, gain2=False):
        """Input-referred threshold of a slicer at a signed trim code, in volts at the pad."""
        return self.vref + float(self.level_at(self.trim_delay(code), gain2))

    def shift(self, code, gain2=False):
        """Threshold shift of a signed trim code from code 0, in volts at the pad."""
        return self.threshold(code, gain2) - self.threshold(0, gain2)

    @property
    def offset(self):
        """Slicer threshold above VREF at code 0 and gain 1."""
        return self.threshold(0) - self.vref

    @property
    def offset_gain2(self):
        return self.threshold(0, True) - self.vref

    @property
    def step(self):
        """Mean trim step at gain 1 over the codes about zero that the trim and h1 use."""
        return (self.shift(STEP_SPAN) - self.shift(-STEP_SPAN)) / (2 * STEP_SPAN)

    @property
    def gain(self):
        """Converter gain at gain 1 about its threshold, in V/s."""
        return self.local_gain(self.offset)

    def local_gain(self, level, gain2=False):
        levels, skews = self.curve(gain2)
        index = int(np.clip(np.searchsorted(levels, level) - 1, 0, len(levels) - 2))
        return float((levels[index + 1] - levels[index]) / (skews[index + 1] - skews[index]))

    @property
    def gain2_ratio(self):
        """Gain at gain 2 over gain 1 across the span gain 2 serves."""
        low, high = GAIN2_SPAN
        widths = [float(self.skew_at(high, gain2) - self.skew_at(low, gain2)) for gain2 in (False, True)]
        return widths[0] / widths[1]

    # sampling

    def lag(self, slope):
        """Sampling lag of a pad moving at `slope` V/s."""
        return np.where(np.asarray(slope) > 0, self.lag_rise, self.lag_fall)

    def held_skew(self, level, last):
        """Converter skew at trim code 0 for a held level whose converter sampled `last` (both in
        volts from VREF) one strobe period before."""
        level = np.asarray(level, float)
        memory = np.interp(level, self.memory_levels, self.memory)
        return self.skew_at(level) + memory * (np.asarray(last, float) - level)

    @property
    def level_memory(self):
        """Part of the last sample that the converter holds at its threshold, the memory as the
        statistical eye takes it, where decisions are made."""
        return float(np.interp(self.offset, self.memory_levels, self.memory)) * self.gain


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


def held_taps(params, instant):
    """Taps of the level that a converter holds at `instant`, as the statistical eye takes them:
    k, level cursors with the memory of its last sample (one strobe period before) mixed in as
    it is at the threshold, and the slope cursors of the pad."""
    t, v, _ = pulse(params.ui, params.vddq, params.term_ohm)
    k, cursor, slope = taps(params, instant)
    earlier = np.interp(instant + (k - 2) * params.ui, t, v, left=0.0)
    memory = params.level_memory
    return k, (1 - memory) * cursor + memory * earlier, slope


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
    return params.odd_curve[dqs] if odd else params.strobe_curve[dqs]


# noise-free levels on a given sequence

def held_skews(params, bits, instant):
    """Noise-free converter skew at trim code 0 for every bit sent: the pad at the sampling
    instant, moved by the sampling lag of its slope, through the converter curve, with the memory
    of the same converter's last sample.

    bits: the bits sent, 1 high, each from its own UI start, with the pattern's mean level held
    before the first (the lane's drivers). instant: sampling time after the start of each bit's
    source edge, on the pulse-response axis; place(params, phase_instant(params, code, odd)) gives
    it for a strobe code, with the bit shift of that phase. Bits after the last are taken at its
    level.
    """
    bits = [int(bit) for bit in bits]
    if len(bits) < 2 or any(bit not in (0, 1) for bit in bits):
        raise ModelError("bits must be a list of at least two 0s and 1s")
    k, cursor, slope = taps(params, instant)
    signs = 2 * np.array(bits, dtype=float) - 1
    idle = 2 * np.mean(bits) - 1
    index = np.arange(-2, len(bits))[:, None] - k[None, :]
    sent = np.where(index < 0, idle, signs[np.clip(index, 0, len(bits) - 1)])
    pad = mid_level(params) - params.vref + sent @ cursor
    pad_slope = sent @ slope
    held = pad - params.lag(pad_slope) * pad_slope
    return params.held_skew(held[2:], pad[:-2])


def held_levels(params, bits, instant):
    """Noise-free level in volts from VREF that the converters hold for every bit sent, as their
    skews tell it (held_skews)."""
    return params.level_at(held_skews(params, bits, instant))


def sequence_opening(params, bits, instant, plus, minus, first=1):
    """Smallest one less largest zero in mV, input-referred through the converter curve, each bit
    against the threshold of the slicer that the bit before selects (trim code plus after a 1,
    minus after a 0), over the bits from index `first` on."""
    if not 1 <= first < len(bits):
        raise ModelError(f"first counted bit {first} needs a predecessor inside the {len(bits)} bits")
    held = params.level_at(held_skews(params, bits, instant), clip=True)
    thresholds = {1: params.threshold(plus) - params.vref, 0: params.threshold(minus) - params.vref}
    ones, zeros = [], []
    for index in range(first, len(bits)):
        margin = held[index] - thresholds[bits[index - 1]]
        (ones if bits[index] else zeros).append(margin)
    if not ones or not zeros:
        raise ModelError("the counted bits hold no one or no zero")
    return 1e3 * (min(ones) - max(zeros))


def lane_openings(params, codes, data, conversions, instants):
    """Transistor and model eye heights in mV on the same bits, both input-referred through the
    converter curve against the threshold of the slicer that the bit before selects.

    conversions: (phase "e" or "o", plus skew, minus skew, index of the bit in data) for each
    conversion of the lane, skews as t(signal edge) - t(reference edge) after the trim delays.
    instants: each phase's sampling time on the pulse-response axis. The transistor's level is the
    level whose converter skew, with the trim code's delay added back, gives the skew measured;
    the model's is its held level through the curve and back."""
    if codes.gain2:
        raise ModelError("the lane is compared in data mode, at ramp gain 1")
    gain2 = False
    held = {phase: params.level_at(held_skews(params, data, instant), clip=True) for phase, instant in instants.items()}
    transistor, modelled = {0: [], 1: []}, {0: [], 1: []}
    for phase, plus, minus, index in conversions:
        if not 1 <= index < len(data):
            raise ModelError(f"bit {index} has no bit before it among the {len(data)} sent")
        before = data[index - 1]
        delay = params.trim_delay(codes.ref[phase + ("p" if before else "m")])
        threshold = float(params.level_at(delay, gain2))
        skew = plus if before else minus
        transistor[data[index]].append(float(params.level_at(skew + delay, gain2, clip=True)) - threshold)
        modelled[data[index]].append(float(held[phase][index]) - threshold)
    if not transistor[0] or not transistor[1]:
        raise ModelError("the conversions hold no one or no zero")
    return tuple(1e3 * (min(found[1]) - max(found[0])) for found in (transistor, modelled))


# statistical eye

@dataclass
class Eye:
    offsets_ui: np.ndarray      # sampling offset from the eye centre
    upper: np.ndarray           # V, level the ones stay above at the target rate, from the middle level
    lower: np.ndarray           # V, level the zeros stay below
    threshold: float            # V, decision threshold after DFE correction, from the middle level
    heights: np.ndarray         # V, opening about the threshold, negative where closed
    height: float               # V, at the trained strobe code's instant
    width_ui: float             # open span about that instant
    where_ui: float             # sampling offset of the trained strobe code
    code: int                   # trained strobe code
    odd: bool                   # phase the figures belong to
    h1: float                   # V, channel h1 at the sampling instant
    h1_applied: float           # V, h1 as the trained trim codes apply it


def phase_thresholds(params, codes, odd=False):
    """DFE-corrected threshold from VREF and the h1 that the plus and minus codes of a phase apply."""
    names = ("op", "om") if odd else ("ep", "em")
    plus, minus = (params.threshold(codes.ref[name], codes.gain2) for name in names)
    return (plus + minus) / 2 - params.vref, (plus - minus) / 2


def pattern_cdfs(taps, slopes, spread, noise, grid):
    """Distribution functions on `grid` of the ones' and the zeros' levels,
    sum b[k] taps[k] - spread |sum b[k] slopes[k]| + Gaussian noise, with b[0] = +1 or -1 and every
    other b[k] = +/-1 equally likely.

    The main cursor and the SLOPE_TAPS largest slope cursors are taken pattern by pattern. The
    other cursors enter through their characteristic function, a product of cosines, with their
    slopes taken at the sign that the counted cursors give, which holds while they are the smaller
    part of the slope."""
    taps, slopes = np.asarray(taps, float), np.asarray(slopes, float)
    step = grid[1] - grid[0]
    omega = 2 * np.pi * np.fft.rfftfreq(grid.size, step)
    others = np.arange(1, taps.size)
    # without a spread every pattern's level is linear in its bits, and the product is exact
    counted = others[np.argsort(-np.abs(slopes[1:]), kind="stable")[:SLOPE_TAPS if spread else 0]]
    rest = np.setdiff1d(others, counted)
    rest_spectrum = {sign: np.prod(np.cos(np.outer(taps[rest] - spread * sign * slopes[rest], omega)), axis=0)
                     for sign in (-1, 1)}
    noise_spectrum = np.exp(-0.5 * (noise * omega) ** 2 + 1j * omega * grid[0])
    patterns = np.array(list(itertools.product((-1.0, 1.0), repeat=counted.size)))
    cdfs = []
    for main in (1.0, -1.0):
        slope = main * slopes[0] + patterns @ slopes[counted]
        level = main * taps[0] + patterns @ taps[counted] - spread * np.abs(slope)
        sign = np.where(slope >= 0, 1, -1)
        spectrum = np.zeros(omega.size, dtype=complex)
        for value in (-1, 1):
            chosen = level[sign == value]
            if chosen.size:
                spectrum += np.exp(-1j * np.outer(chosen, omega)).sum(axis=0) * rest_spectrum[value]
        pdf = np.fft.irfft(spectrum * noise_spectrum / len(patterns), grid.size)
        cdfs.append(pdf)
    ones, zeros = cdfs
    return np.cumsum(ones), np.cumsum(zeros[::-1])[::-1]


def level_cdf(main, isi, noise, grid):
    """Distribution function on `grid` of main + sum(+/- isi[k]) + Gaussian noise, each sign
    equally likely."""
    ones, _ = pattern_cdfs([main, *isi], np.zeros(len(isi) + 1), 0.0, noise, grid)
    return ones


def phase_eye(params, codes, odd=False, ber=BER, step_s=3e-12, bin_v=0.2e-3, span_v=0.6):
    """Eye of one phase at `ber` after h1 correction, input-referred at the pad.

    At each sampling offset the held level is the pulse response's cursors with the converter's
    memory mixed in, less the sampling lag of the pad's slope, plus Gaussian noise. Jitter mixes
    the distributions of neighbouring offsets with Gaussian weights. VREF is not trained, so the
    height is taken about the threshold that the trained codes leave: twice the distance to the
    nearer of the two contours. The trained strobe code's instant gives the height, and the open
    span about it the width.
    """
    codes.check()
    centre = eye_timing(params.ui)
    _, instant, where = place(params, phase_instant(params, codes.dqs, odd))
    k, cursor, _ = taps(params, instant)
    h1 = float(cursor[k == 1][0])
    threshold, applied = phase_thresholds(params, codes, odd)
    threshold += params.vref - mid_level(params)
    mean_lag = (params.lag_rise + params.lag_fall) / 2
    spread = (params.lag_rise - params.lag_fall) / 2

    bins = 2 * int(span_v / bin_v)
    grid = (np.arange(bins) - bins // 2) * bin_v
    jitter_reach = int(math.ceil(5 * params.jitter / step_s)) if params.jitter > 0 else 0
    half = int(round(0.75 * params.ui / step_s))
    offsets = np.arange(-half - jitter_reach, half + jitter_reach + 1) * step_s
    ones, zeros = [], []
    for offset in offsets:
        k, cursor, slope = held_taps(params, centre + offset)
        order = np.argsort(np.abs(k), kind="stable")
        level = cursor - mean_lag * slope - np.where(k == 1, applied, 0.0)
        low, high = pattern_cdfs(level[order], slope[order], spread, params.noise, grid)
        ones.append(low)
        zeros.append(high)
    ones, zeros = np.array(ones), np.array(zeros)

    weights = np.exp(-0.5 * (np.arange(-jitter_reach, jitter_reach + 1) * step_s
                             / max(params.jitter, 1e-15)) ** 2)
    weights /= weights.sum()
    upper, lower = [], []
    for index in range(jitter_reach, len(offsets) - jitter_reach):
        window = slice(index - jitter_reach, index + jitter_reach + 1)
        above = np.nonzero(weights @ ones[window] >= ber)[0]
        below = np.nonzero(weights @ zeros[window] >= ber)[0]
        upper.append(grid[above[0]] if above.size else -span_v)
        lower.append(grid[below[-1]] if below.size else span_v)
    upper, lower = np.array(upper), np.array(lower)
    heights = 2 * np.minimum(upper - threshold, threshold - lower)
    offsets_ui = offsets[jitter_reach:len(offsets) - jitter_reach] / params.ui
    return Eye(offsets_ui=offsets_ui, upper=upper, lower=lower, threshold=float(threshold), heights=heights,
               height=float(np.interp(where, offsets_ui, heights)), width_ui=open_width(offsets_ui, heights, where),
               where_ui=float(where), code=codes.dqs, odd=odd, h1=h1, h1_applied=float(applied))


def statistical_eye(params, codes, **options):
    """The eye of the phase that opens less at its trained instant, and both phases' eyes."""
    eyes = [phase_eye(params, codes, odd, **options) for odd in (False, True)]
    return min(eyes, key=lambda eye: (eye.height, eye.width_ui)), eyes


def open_width(offsets_ui, heights, at=0.0):
    """Width in UI of the open span that holds the offset `at`, with its ends interpolated."""
    offsets_ui, heights = np.asarray(offsets_ui, float), np.asarray(heights, float)
    if offsets_ui.size != heights.size or offsets_ui.size < 3:
        raise ModelError("offsets and heights must be equal and at least 3 long")
    centre = int(np.argmin(np.abs(offsets_ui - at)))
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
    The DRAM sends PRBS7 without end, so the held level at each PRBS position is precomputed once
    per sampling instant from the pulse response folded over the pattern's period.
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
            params = self.params
            shift, instant, where = place(params, phase_instant(params, dqs, odd))
            k, cursor, slope = taps(params, instant)
            period = prbs.PERIOD
            folded = np.zeros(period)
            folded_slope = np.zeros(period)
            np.add.at(folded, k % period, cursor)
            np.add.at(folded_slope, k % period, slope)
            # pad[j] = mid + sum_r pattern[j - r] folded[r], a circular convolution
            pad = np.real(np.fft.ifft(np.fft.fft(self.pattern) * np.fft.fft(folded)))
            dpad = np.real(np.fft.ifft(np.fft.fft(self.pattern) * np.fft.fft(folded_slope)))
            pad = mid_level(params) - params.vref + pad
            held = params.level_at(params.held_skew(pad - params.lag(dpad) * dpad, np.roll(pad, 2))) + params.vref
            blind = abs(where) > params.open_ui / 2
            self.places[key] = (shift, held.tolist(), dpad.tolist(), blind)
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
            shift, held, dpad, blind = phases[odd]
            jitter, noise_plus, noise_minus, coin = draws[bit]
            if fixed is None:
                position = (edge + bit + shift) % period
                if blind:
                    decision = 1 if coin > 0 else 0
                    word |= decision << bit
                    previous = decision
                    continue
                level = held[position] + jitter * dpad[position]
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
    converter = figures.converter
    eye_centre = channel.edge_crossing() + channel.best_sample_offset(ui) - channel.strobe_crossing(ui)
    return Params(
        corner=setting.corner.name, vddq=setting.corner.vddq, vref=converter.vref,
        term_ohm=converter.term_ohm, strobe_curve=list(figures.even), odd_curve=list(figures.odd),
        eye_centre=eye_centre, levels=list(converter.levels), skew=list(converter.skew),
        levels_gain2=list(converter.levels_gain2), skew_gain2=list(converter.skew_gain2),
        trim_skew=list(figures.trim_skew),
        lag_rise=converter.lag_rise, lag_fall=converter.lag_fall, memory_levels=list(converter.memory_levels),
        memory=list(converter.memory), ui=ui,
        source=f"krivt.blocks at {setting.corner.name}")
