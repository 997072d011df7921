import pytest

from krivt import prbs


def words_from(bits):
    words = []
    for start in range(0, len(bits) - 15, 16):
        words.append(sum(bit << index for index, bit in enumerate(bits[start:start + 16])))
    return words


def test_sequence_is_prbs7():
    bits = prbs.prbs7(300)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 300))
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64


def test_clean_words_give_no_error():
    sent = prbs.prbs7(127 * 3)[37:37 + 160]
    result = prbs.compare(prbs.serialize(words_from(sent)))
    assert (result.bit_errors, result.bits_compared) == (0, 160)
    assert result.shift == 37


def test_one_flipped_bit_counts_once():
    sent = prbs.prbs7(160)
    sent[90] ^= 1
    assert prbs.compare(prbs.serialize(words_from(sent))).bit_errors == 1


def test_swapped_phases_are_caught():
    sent = prbs.prbs7(160)
    swapped = []
    for index in range(0, 160, 2):
        swapped += [sent[index + 1], sent[index]]
    assert prbs.compare(prbs.serialize(words_from(swapped))).bit_errors > 20


def test_word_bit_order_reversed_is_caught():
    words = words_from(prbs.prbs7(160))
    reversed_words = [int(f"{word:016b}"[::-1], 2) for word in words]
    assert prbs.compare(prbs.serialize(reversed_words)).bit_errors > 20


def test_shifted_word_is_caught():
    words = words_from(prbs.prbs7(176))
    words[4] = words[5]
    assert prbs.compare(prbs.serialize(words[:10])).bit_errors > 3


def test_dead_lane_fails():
    assert prbs.compare([0] * 160).bit_errors >= 63
    assert prbs.compare([1] * 160).bit_errors >= 63


def test_skip_leaves_out_the_fill():
    sent = [0] * 32 + prbs.prbs7(144)
    assert prbs.compare(sent, skip=32).bit_errors == 0
    assert prbs.compare(sent).bit_errors > 0


def test_short_or_garbled_input_fails():
    with pytest.raises(prbs.CheckError):
        prbs.compare(prbs.prbs7(100))
    with pytest.raises(prbs.CheckError):
        prbs.compare([0, 1, 2] + prbs.prbs7(130))
    with pytest.raises(prbs.CheckError):
        prbs.serialize([1 << 16])
    with pytest.raises(prbs.CheckError):
        prbs.prbs7(10, state=0)


def waves(words, vdd=1.2, period=10e-9, step=0.1e-9, settle=1e-9):
    """Word register outputs that change `settle` after each word_clk fall, as the deserializer's
    do; word_clk rises half a period after each fall."""
    count = int((len(words) + 2) * period / step) + 1
    times = [index * step for index in range(count)]
    clock = [vdd * (((t - period / 2) % period) < period / 2) for t in times]
    bits = []
    for position in range(16):
        wave = []
        for t in times:
            slot = int((t - settle) // period) - 1
            word = words[slot] if 0 <= slot < len(words) else 0
            wave.append(vdd * ((word >> position) & 1))
        bits.append(wave)
    return times, clock, bits


def test_sample_words_reads_the_register():
    words = [0x1234, 0xFFFF, 0x0001, 0x8000, 0xA5A5]
    times, clock, bits = waves(words)
    got, edges = prbs.sample_words(times, clock, bits, 1.2)
    assert got[0] == 0 and got[1:6] == words
    assert edges[1] - edges[0] == pytest.approx(10e-9, rel=1e-3)


def test_sample_words_refuses_a_register_changing_at_the_edge():
    times, clock, bits = waves([0x1234, 0x4321, 0x1111], settle=5e-9)
    with pytest.raises(prbs.CheckError):
        prbs.sample_words(times, clock, bits, 1.2)


def test_sample_words_refuses_mid_levels_and_dead_clock():
    times, clock, bits = waves([0x1234, 0x4321, 0x1111])
    bits[3] = [0.6] * len(times)
    with pytest.raises(prbs.CheckError):
        prbs.sample_words(times, clock, bits, 1.2)
    times, clock, bits = waves([0x1234, 0x4321, 0x1111])
    with pytest.raises(prbs.CheckError):
        prbs.sample_words(times, [0.0] * len(times), bits, 1.2)
    with pytest.raises(prbs.CheckError):
        prbs.sample_words(times, clock, bits[:15], 1.2)
