"""ngspice wrdata files (wr_singlescale, wr_vecnames) read into named columns."""

from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file, or a waveform in it, that cannot be measured."""


class Waves:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.time = data[:, 0]

    def __getitem__(self, name):
        try:
            return self.data[:, self.names.index(name.lower())]
        except ValueError:
            raise WaveError(f"{self.path}: no signal {name} among {' '.join(self.names)}") from None


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file, so the deck did not write its waveforms") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot be read ({error})") from None

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise WaveError(f"{path}: empty, or no header line of vector names")
    if not text.endswith("\n"):
        raise WaveError(f"{path}: truncated, its last line has no end")

    # header
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise WaveError(f"{path}: the header starts with {names[0]!r}, not time "
                        "(write it with wr_singlescale and wr_vecnames set)")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: the header names a vector twice")

    # rows
    rows = [(number, line.split()) for number, line in enumerate(lines[1:], start=2) if line.strip()]
    for number, fields in rows:
        if len(fields) != len(names):
            raise WaveError(f"{path}, line {number}: {len(fields)} columns under a header of "
                            f"{len(names)}, so the file is truncated or garbled")
    try:
        data = np.array([fields for _, fields in rows], dtype=float).reshape(len(rows), len(names))
    except ValueError:
        number = next(number for number, fields in rows if not all(map(_is_number, fields)))
        raise WaveError(f"{path}, line {number}: not a number") from None
    if len(data) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(data)):
        number = rows[int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])][0]
        raise WaveError(f"{path}, line {number}: a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        number = rows[int(np.flatnonzero(np.diff(data[:, 0]) < 0)[0]) + 1][0]
        raise WaveError(f"{path}, line {number}: time runs backwards")
    return Waves(path, names, data)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
