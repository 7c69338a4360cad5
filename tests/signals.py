"""Piecewise-linear waveforms for the measurement tests, written as ngspice wrdata files."""

import numpy as np

PERIOD = 10e-9
VDD = 1.8
EDGE = 50e-12


def logic(changes, start=0, high=VDD):
    """Breakpoints of a logic signal that starts at level start and moves to each (time, level)."""
    points = [(0.0, start * high)]
    level = start
    for time, new in changes:
        if new != level:
            points += [(time, level * high), (time + EDGE, new * high)]
            level = new
    return points


def clock(cycles, skew=0.0):
    """Rising at (k + 0.5) T + skew, high for half a period."""
    changes = []
    for k in range(cycles):
        changes += [((k + 0.5) * PERIOD + skew, 1), ((k + 1) * PERIOD + skew, 0)]
    return logic(changes)


def bus(changes, bits):
    """One logic signal per bit of a bus, from (time, value) changes."""
    return [logic([(time, (value >> bit) & 1) for time, value in changes]) for bit in range(bits)]


def write(path, signals, end):
    """Sample every signal on the union of their breakpoints up to end, which keeps them exact."""
    grid = np.unique(np.concatenate([[0.0, end]] + [[time for time, _ in points] for points in signals.values()]))
    grid = grid[grid <= end]
    columns = [grid] + [np.interp(grid, *zip(*points)) for points in signals.values()]
    header = " ".join(["time"] + [f"v({name})" for name in signals])
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", header=header, comments="")
    return path
