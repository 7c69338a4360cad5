"""Trim bench: the code sweep's swing on both polarities and the calibration's result."""

import numpy as np

from marnow.clock import EARLY, Clock, first_rise, sample, word
from marnow.wavefile import WaveError

CODES = 16
TARGET_MV = 300.0


def measure(waves):
    transmit = Clock(waves, "v(clk)")
    receive = Clock(waves, "v(rclk)")
    differential = waves["v(st)"] - waves["v(sc)"]
    sweep_code = [waves[f"v(sk{bit})"] for bit in range(4)]
    pattern = waves["v(spat)"]
    calibrated_code = [waves[f"v(code{bit})"] for bit in range(4)]
    done, reset = waves["v(done)"], waves["v(rst_n)"]
    threshold, period = transmit.threshold, transmit.period

    # swing of every swept cycle, the last one for each code and pattern
    swing = {}
    for edge in transmit.rising:
        held = edge - EARLY * period
        code = word(waves, sweep_code, held, threshold)
        ones = sample(waves, pattern, held)
        falling = receive.next_falling(edge)
        if code is None or ones is None or falling is None:
            continue
        difference = sample(waves, differential, falling - EARLY * period)
        if difference is not None:
            swing[code, ones >= threshold] = 1000 * abs(difference)
    missing = [f"{code} on {'ones' if ones else 'zeros'}"
               for code in range(CODES) for ones in (True, False) if (code, ones) not in swing]
    if missing:
        raise WaveError(f"{waves.path}: the sweep lacks code {', '.join(missing)}")
    one = np.array([swing[code, True] for code in range(CODES)])
    zero = np.array([swing[code, False] for code in range(CODES)])

    # best code and the steps beside it
    error = np.maximum(abs(one - TARGET_MV), abs(zero - TARGET_MV))
    best = int(np.argmin(error))
    steps = [abs(polarity[code + 1] - polarity[code])
             for polarity in (one, zero) for code in (best - 1, best) if 0 <= code < CODES - 1]

    # calibration
    released = first_rise(waves, reset, threshold)
    if released is None:
        raise WaveError(f"{waves.path}: rst_n is never released")
    finished = first_rise(waves, done, threshold, after=released)
    if finished is None:
        raise WaveError(f"{waves.path}: done never rises, so calibration did not finish")
    edges = transmit.rising
    cycles = int(np.count_nonzero((edges > released) & (edges <= finished)))
    after = transmit.next_rising(finished)
    code = word(waves, calibrated_code, after - EARLY * period, threshold) if after is not None else None
    if code is None:
        raise WaveError(f"{waves.path}: the record ends before the calibrated code can be read")

    return {
        "best_code": best,
        "cal_code": code,
        "code_error_lsb": abs(code - best),
        "cal_cycles": cycles,
        "step_mv": float(max(steps)),
        "swing_code0_mv": float(min(one[0], zero[0])),
        "swing_code15_mv": float(max(one[CODES - 1], zero[CODES - 1])),
    }
