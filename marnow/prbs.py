"""PRBS7 test data and its four-lane words."""

LANES = 4
PERIOD = 127


def bits(count):
    """The first count bits of PRBS7 (x^7 + x^6 + 1, taps 7 and 6), from a seed of all ones."""
    state = 0x7F
    stream = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        stream.append(bit)
    return stream


def words(count):
    """Four-lane words: lane l of word j (bit l) is bit 4 j + l of the stream."""
    stream = bits(LANES * count)
    return [sum(stream[LANES * j + lane] << lane for lane in range(LANES)) for j in range(count)]
