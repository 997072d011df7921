"""Edge timing, slicer thresholds and energy from simulated waveforms."""


class MeasureError(ValueError):
    pass


def crossings(times, wave, level, rising=True, after=0.0):
    """Interpolated times at which wave crosses level in one direction."""
    if len(times) != len(wave) or len(times) < 2:
        raise MeasureError("waveform is missing or its time axis does not match")
    found = []
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = wave[index - 1], wave[index]
        hit = low < level <= high if rising else low > level >= high
        if hit:
            t0, t1 = times[index - 1], times[index]
            found.append(t0 + (level - low) * (t1 - t0) / (high - low))
    return found


def first_crossing(times, wave, level, rising=True, after=0.0):
    found = crossings(times, wave, level, rising, after)
    if not found:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"no {direction} through {level:.3f} after {after * 1e9:.3f} ns")
    return found[0]


def slicer_threshold(level_low, level_high, skew_low, skew_high):
    """Input-referred threshold from two input levels and their edge skews.

    skew is t(reference edge) - t(signal edge). A higher input fires its signal edge later, so the
    skew falls as the input rises, and the threshold is where it crosses zero. Returns the threshold
    and the converter gain in volts per second.
    """
    if level_high <= level_low:
        raise MeasureError("the two input levels must be given low first and differ")
    slope = (skew_high - skew_low) / (level_high - level_low)
    if slope >= 0:
        raise MeasureError(f"skew rises with the input ({slope:.3e} s/V); an edge is swapped")
    threshold = level_low - skew_low / slope
    return threshold, -1.0 / slope


def energy_pj_per_bit(supply_powers_w, excluded_w, bit_rate):
    """Energy per bit from supply powers, less what is not counted (termination)."""
    if bit_rate <= 0:
        raise MeasureError("bit rate must be positive")
    total = sum(supply_powers_w) - excluded_w
    if total <= 0:
        raise MeasureError(f"the counted power is {total:.3e} W; a supply sign is wrong")
    return total / bit_rate * 1e12


def termination_power(vddq, pad_mean, resistance):
    """Power drawn from VDDQ by a termination resistor to a pad whose mean voltage is pad_mean."""
    if resistance <= 0:
        raise MeasureError("termination resistance must be positive")
    return vddq * (vddq - pad_mean) / resistance


def window_mean(times, wave, begin, end):
    """Trapezoidal mean of a waveform over [begin, end]."""
    if len(times) != len(wave):
        raise MeasureError("waveform and time axis differ in length")
    total, span = 0.0, 0.0
    for index in range(1, len(times)):
        t0, t1 = max(times[index - 1], begin), min(times[index], end)
        if t1 <= t0:
            continue
        width = times[index] - times[index - 1]
        v0 = wave[index - 1] + (wave[index] - wave[index - 1]) * (t0 - times[index - 1]) / width
        v1 = wave[index - 1] + (wave[index] - wave[index - 1]) * (t1 - times[index - 1]) / width
        total += 0.5 * (v0 + v1) * (t1 - t0)
        span += t1 - t0
    if span < 0.999 * (end - begin) or span <= 0:
        raise MeasureError(f"the waveform does not cover {begin:.3e} to {end:.3e} s")
    return total / span


def edge_skews(times, late_sig, late_ref, instants, level, window):
    """t(signal edge) - t(reference edge) for the conversion started at each sampling instant.

    Each edge is the first rise through level within `window` after its instant. A higher input
    fires its signal edge later, so the skew is positive for a one.
    """
    skews = []
    for instant in instants:
        edges = []
        for wave in (late_sig, late_ref):
            found = crossings(times, wave, level, rising=True, after=instant)
            if not found or found[0] > instant + window:
                raise MeasureError(f"no converter edge within {window * 1e12:.0f} ps of the "
                                   f"sample at {instant * 1e9:.3f} ns")
            edges.append(found[0])
        skews.append(edges[0] - edges[1])
    return skews


def dfe_opening(plus, minus, bits, gain):
    """Inner eye in volts at the selected comparators: the smallest one less the largest zero.

    plus[k] and minus[k] are the edge skews of the two speculative slicers for bit k, and the one
    selected follows the bit before (plus after a one), as the unrolled tap does. The first bit
    has no bit before it and is left out.
    """
    if not len(plus) == len(minus) == len(bits) or len(bits) < 3:
        raise MeasureError("skews and bits must be of one length, three or more")
    if gain <= 0:
        raise MeasureError("converter gain must be positive")
    ones, zeros = [], []
    for index in range(1, len(bits)):
        skew = plus[index] if bits[index - 1] else minus[index]
        (ones if bits[index] else zeros).append(gain * skew)
    if not ones or not zeros:
        raise MeasureError("the bits hold no one or no zero")
    return min(ones) - max(zeros)


def slicer_memory(thresholds):
    """Largest magnitude of threshold after a 1 less threshold after a 0 over the trim codes.

    `thresholds` maps each trim code to its (after a 1, after a 0) pair, or to None where a
    search did not bracket its threshold. One unbracketed threshold leaves no figure (None).
    """
    if not thresholds:
        raise MeasureError("no trim code was measured")
    worst = 0.0
    for code, pair in thresholds.items():
        if pair is None:
            return None
        after_one, after_zero = pair
        for value in pair:
            if not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
                raise MeasureError(f"threshold {value!r} at trim code {code} is not a number")
        worst = max(worst, abs(after_one - after_zero))
    return worst
