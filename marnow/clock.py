"""Clock edges and logic levels read off the waveforms."""

import numpy as np

from marnow.wavefile import WaveError

EARLY = 0.02  # sample this share of a period ahead of an edge


def crossings(time, values, level, rising=True):
    """Times at which values cross level upwards (or downwards), interpolated between points."""
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


class Clock:
    """A clock's edges, with its threshold at half its high level."""

    def __init__(self, waves, name):
        values = waves[name]
        self.threshold = 0.5 * values.max()
        self.rising = crossings(waves.time, values, self.threshold)
        self.falling = crossings(waves.time, values, self.threshold, rising=False)
        if len(self.rising) < 2:
            raise WaveError(f"{waves.path}: {name} has fewer than two rising edges")
        self.period = float(np.median(np.diff(self.rising)))

    def next_rising(self, after):
        """The first rising edge later than after, or None past the end of the record."""
        later = self.rising[self.rising > after]
        return float(later[0]) if len(later) else None

    def next_falling(self, after):
        later = self.falling[self.falling > after]
        return float(later[0]) if len(later) else None


def sample(waves, values, at):
    """The value at time at, or None outside the record."""
    if at is None or not waves.time[0] <= at <= waves.time[-1]:
        return None
    return float(np.interp(at, waves.time, values))


def word(waves, signals, at, threshold):
    """The bits of signals (least significant first) at time at, as an integer, or None outside the record."""
    levels = [sample(waves, values, at) for values in signals]
    if None in levels:
        return None
    return sum((level >= threshold) << bit for bit, level in enumerate(levels))


def first_rise(waves, values, threshold, after=None):
    """When a logic signal first rises (after a given time), or None."""
    times = crossings(waves.time, values, threshold)
    if after is not None:
        times = times[times > after]
    return float(times[0]) if len(times) else None
