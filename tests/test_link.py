import pytest

from marnow import link, prbs
from marnow.wavefile import WaveError, read
from signals import PERIOD, bus, clock, logic, write

CYCLES = 95
DONE = 20.5 * PERIOD + 0.3e-9  # just after edge 20, so the first data cycle is 23
DATA_START = 21
Q_DELAY = 0.2e-9


def cycle_word(k, data_start, stream):
    return stream[k - data_start] if k >= data_start else 0


def link_file(path, skew=0.0, data_start=DATA_START, errors=(), end=CYCLES * PERIOD, done=DONE):
    stream = prbs.words(80)
    sent = [((k - 0.25) * PERIOD, cycle_word(k, data_start, stream)) for k in range(1, data_start + 80)]
    received = []
    for k in range(CYCLES):
        value = cycle_word(k, data_start, stream)
        for lane in (lane for cycle, lane in errors if cycle == k):
            value ^= 1 << lane
        received.append(((k + 1) * PERIOD + skew + Q_DELAY, value))
    signals = {"clk": clock(CYCLES), "rclk": clock(CYCLES, skew)}
    signals |= dict(zip(["d0", "d1", "d2", "d3"], bus(sent, 4)))
    signals |= dict(zip(["q0", "q1", "q2", "q3"], bus(received, 4)))
    signals["done"] = logic([(done, 1)])
    return write(path / "link.dat", signals, end)


@pytest.mark.parametrize("skew", [0.0, 1.5e-9, -1.5e-9])
def test_clean_link_receives_every_word(tmp_path, skew):
    figures = link.measure(read(link_file(tmp_path, skew)))
    assert figures == {"words_ok": 64, "first_data_cycle": 23}


def test_done_late_in_its_cycle(tmp_path):
    figures = link.measure(read(link_file(tmp_path, done=20.5 * PERIOD + 4e-9)))
    assert figures["first_data_cycle"] == 23


def test_each_bad_cycle_counts_once(tmp_path):
    errors = [(23, 0), (40, 2), (40, 3), (86, 1), (87, 0), (22, 1)]  # 87 and 22 lie outside the 64
    figures = link.measure(read(link_file(tmp_path, errors=errors)))
    assert figures["words_ok"] == 61


def test_cycles_past_the_record_are_not_received(tmp_path):
    # the strobe of cycle k is at (k + 1.5) T, so cycles 23 to 72 are received
    figures = link.measure(read(link_file(tmp_path, end=73.6 * PERIOD)))
    assert figures == {"words_ok": 50, "first_data_cycle": 23}


def test_data_starting_after_the_first_data_cycle_is_a_broken_stimulus(tmp_path):
    with pytest.raises(WaveError, match="stimulus is broken"):
        link.measure(read(link_file(tmp_path, data_start=25)))


def test_done_never_rising_fails(tmp_path):
    with pytest.raises(WaveError, match="done never rises"):
        link.measure(read(link_file(tmp_path, done=200 * PERIOD)))
