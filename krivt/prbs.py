"""PRBS7 patterns and the check of received words against the bits sent."""

from dataclasses import dataclass

PERIOD = 127
WORD_BITS = 16


class CheckError(ValueError):
    pass


def prbs7(count, state=0x7F):
    """Bits of x^7 + x^6 + 1, so that b[n] = b[n-7] ^ b[n-6]."""
    if not 0 < state < 128:
        raise CheckError(f"PRBS7 state must be 1..127, got {state}")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def serialize(words, width=WORD_BITS):
    """word0 is the earliest bit of each word."""
    bits = []
    for word in words:
        if not 0 <= word < (1 << width):
            raise CheckError(f"word {word!r} does not fit {width} bits")
        bits.extend((word >> index) & 1 for index in range(width))
    return bits


def sample_words(times, word_clk, word_bits, vdd):
    """Read the word register at each rising edge of word_clk.

    The register loads on word_clk's falling edge, so the rising edge is half a word period from
    any change. word_bits holds one waveform per output, word0 first. A level between 30% and 70%
    of vdd at a sampling instant is no bit, and stops the read.
    """
    if len(word_bits) != WORD_BITS:
        raise CheckError(f"expected {WORD_BITS} word outputs, got {len(word_bits)}")
    count = len(times)
    if count < 3 or len(word_clk) != count or any(len(wave) != count for wave in word_bits):
        raise CheckError("word waveforms are missing or of unequal length")
    half = vdd / 2
    rises = [index for index in range(1, count) if word_clk[index - 1] < half <= word_clk[index]]
    if len(rises) < 2:
        raise CheckError(f"word_clk has {len(rises)} rising edges; it is not running")
    rise_times = [_crossing(times, word_clk, index, half) for index in rises]
    words = []
    for instant in rise_times:
        word = 0
        for position, wave in enumerate(word_bits):
            level = _value_at(times, wave, instant)
            if 0.3 * vdd < level < 0.7 * vdd:
                raise CheckError(f"word{position} at {instant * 1e9:.3f} ns sits at {level:.3f} V")
            word |= (level > half) << position
        words.append(word)
    return words, rise_times


def _crossing(times, wave, index, level):
    t0, t1, v0, v1 = times[index - 1], times[index], wave[index - 1], wave[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _value_at(times, wave, instant):
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    t0, t1 = times[low], times[high]
    if t1 == t0:
        return wave[low]
    return wave[low] + (wave[high] - wave[low]) * (instant - t0) / (t1 - t0)


@dataclass
class Result:
    bit_errors: int
    bits_compared: int
    shift: int
    ones: int


def compare(received, skip=0, minimum=PERIOD):
    """Align the received bits with PRBS7 and count the bits that differ.

    The first `skip` bits are left out (reset and pipeline fill). Every one of the 127 phases of the
    sequence is tried, and the one with the fewest errors is taken, as a checker that locks would.
    A stream shorter than `minimum` bits after the skip cannot be judged.
    """
    if any(bit not in (0, 1) for bit in received):
        raise CheckError("received bits must be 0 or 1")
    tail = list(received[skip:])
    if len(tail) < minimum:
        raise CheckError(f"{len(tail)} bits after the first {skip}; at least {minimum} are needed")
    reference = prbs7(PERIOD)
    best = None
    for shift in range(PERIOD):
        errors = sum(bit != reference[(shift + index) % PERIOD] for index, bit in enumerate(tail))
        if best is None or errors < best[0]:
            best = (errors, shift)
    return Result(bit_errors=best[0], bits_compared=len(tail), shift=best[1], ones=sum(tail))
