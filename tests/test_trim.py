import pytest

from marnow import trim
from marnow.wavefile import WaveError, read
from signals import PERIOD, bus, clock, logic, write

CYCLES = 60
VMID = 0.9
RELEASE = 1.2 * PERIOD
DONE = 20.5 * PERIOD + 0.3e-9  # just after edge 20: edges 1 to 20 make 20 calibration cycles
CAL_CODE = 9

# swing in mV against code, best at code 8, where ones alone would pick code 7
ONES = [520, 492, 468, 440, 413, 385, 358, 301, 285, 262, 240, 219, 200, 181, 163, 150]
ZEROS = [505, 480, 452, 426, 400, 377, 350, 336, 310, 289, 266, 244, 223, 204, 186, 170]


def sweep(ones, zeros):
    """(code, pattern, swing) for each cycle from cycle 2: two stale entries, then every code on ones and zeros."""
    stale = [(3, 1, 999.0), (12, 0, 1.0)]
    return stale + [(code, 1, ones[code]) for code in range(16)] + [(code, 0, zeros[code]) for code in range(16)]


def trim_file(path, ones=ONES, zeros=ZEROS, skew=0.0, schedule=None, done=DONE, end=CYCLES * PERIOD, glitch=False):
    schedule = schedule if schedule is not None else sweep(ones, zeros)
    held = {2 + index: entry for index, entry in enumerate(schedule)}
    true, complement = [(0.0, VMID)], [(0.0, VMID)]
    code_changes, pattern_changes = [], []
    for k in range(2, CYCLES):
        code, ones_pattern, swing = held.get(k, schedule[-1])
        code_changes.append(((k - 0.25) * PERIOD, code))
        pattern_changes.append(((k - 0.25) * PERIOD, ones_pattern))
        half = 0.5e-3 * swing * (1 if ones_pattern else -1)
        edge, falling = (k + 0.5) * PERIOD, (k + 1) * PERIOD + skew
        for rail, sign in ((true, 1), (complement, -1)):
            rail += [(edge + 0.3e-9, VMID), (edge + 2e-9, VMID + sign * half),
                     (falling + 0.1e-9, VMID + sign * half), (falling + 1e-9, VMID)]
    signals = {"clk": clock(CYCLES), "rclk": clock(CYCLES, skew), "st": true, "sc": complement}
    signals |= dict(zip(["sk0", "sk1", "sk2", "sk3"], bus(code_changes, 4)))
    signals["spat"] = logic(pattern_changes)
    search = [(2.75 * PERIOD, 8), (6.75 * PERIOD, 12), (10.75 * PERIOD, 10), (done + 0.1e-9, CAL_CODE)]
    signals |= dict(zip(["code0", "code1", "code2", "code3"], bus(search, 4)))
    signals["done"] = logic([(0.3 * PERIOD, 1), (0.6 * PERIOD, 0)] * glitch + [(done, 1)])
    signals["rst_n"] = logic([(RELEASE, 1)])
    return write(path / "trim.dat", signals, end)


@pytest.mark.parametrize("skew", [0.0, 1.5e-9, -1.5e-9])
def test_sweep_and_calibration(tmp_path, skew):
    figures = trim.measure(read(trim_file(tmp_path, skew=skew)))
    assert figures["best_code"] == 8
    assert figures["cal_code"] == CAL_CODE
    assert figures["code_error_lsb"] == 1
    assert figures["cal_cycles"] == 20
    assert figures["step_mv"] == pytest.approx(26.0, abs=0.01)  # zeros, code 7 to 8
    assert figures["swing_code0_mv"] == pytest.approx(505.0, abs=0.01)
    assert figures["swing_code15_mv"] == pytest.approx(170.0, abs=0.01)


def test_polarities_swapped(tmp_path):
    figures = trim.measure(read(trim_file(tmp_path, ones=ZEROS, zeros=ONES)))
    assert figures["best_code"] == 8
    assert figures["step_mv"] == pytest.approx(26.0, abs=0.01)
    assert figures["swing_code0_mv"] == pytest.approx(505.0, abs=0.01)
    assert figures["swing_code15_mv"] == pytest.approx(170.0, abs=0.01)


def test_step_on_either_side_of_the_best_code(tmp_path):
    # the largest step next to code 8 is now the ones' step from 8 to 9
    ones = ONES[:9] + [v - 20 for v in ONES[9:]]
    figures = trim.measure(read(trim_file(tmp_path, ones=ones)))
    assert figures["best_code"] == 8
    assert figures["step_mv"] == pytest.approx(43.0, abs=0.01)


@pytest.mark.parametrize("delay", [0.3e-9, 6e-9])
def test_calibration_ending_later(tmp_path, delay):
    figures = trim.measure(read(trim_file(tmp_path, done=32.5 * PERIOD + delay)))
    assert figures["cal_cycles"] == 32


def test_done_during_reset_is_ignored(tmp_path):
    figures = trim.measure(read(trim_file(tmp_path, glitch=True)))
    assert figures["cal_cycles"] == 20


def test_missing_code_fails(tmp_path):
    schedule = [entry for entry in sweep(ONES, ZEROS) if entry[:2] != (11, 0)]
    with pytest.raises(WaveError, match="lacks code 11 on zeros"):
        trim.measure(read(trim_file(tmp_path, schedule=schedule)))


def test_missing_pattern_fails(tmp_path):
    schedule = [entry for entry in sweep(ONES, ZEROS) if entry[1] == 1]
    with pytest.raises(WaveError, match="lacks code 1 on zeros, 2 on zeros"):
        trim.measure(read(trim_file(tmp_path, schedule=schedule)))


def test_done_never_rising_fails(tmp_path):
    with pytest.raises(WaveError, match="done never rises"):
        trim.measure(read(trim_file(tmp_path, done=100 * PERIOD)))


def test_record_ending_at_done_fails(tmp_path):
    with pytest.raises(WaveError, match="record ends before the calibrated code"):
        trim.measure(read(trim_file(tmp_path, done=57.5 * PERIOD + 0.3e-9, end=58.2 * PERIOD)))
