from marnow import prbs


def test_first_bits_from_all_ones():
    # taps 7 and 6 on 1111111 give six zeros before the first one
    assert prbs.bits(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_recurrence_and_maximal_length():
    stream = prbs.bits(2 * prbs.PERIOD + 7)
    seeded = [1] * 7 + stream
    assert all(seeded[n] == seeded[n - 6] ^ seeded[n - 7] for n in range(7, len(seeded)))
    assert stream[:prbs.PERIOD] == stream[prbs.PERIOD:2 * prbs.PERIOD]
    windows = {tuple(stream[n:n + 7]) for n in range(prbs.PERIOD)}
    assert len(windows) == prbs.PERIOD and (0,) * 7 not in windows
    assert sum(stream[:prbs.PERIOD]) == 64


def test_lane_mapping():
    stream = prbs.bits(16)
    words = prbs.words(4)
    assert words == [0b0000, 0b0100, 0b0000, 0b0011]
    for j, word in enumerate(words):
        assert [(word >> lane) & 1 for lane in range(4)] == stream[4 * j:4 * j + 4]
