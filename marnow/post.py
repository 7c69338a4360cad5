"""Bench post scripts: python3 -m marnow.post NAME, from the project root, after the deck has run."""

import os
import sys
from pathlib import Path

from marnow import link, trim
from marnow.wavefile import WaveError, read

MEASUREMENTS = {"link": link.measure, "trim": trim.measure}


def show(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MEASUREMENTS:
        print(f"usage: python3 -m marnow.post {'|'.join(MEASUREMENTS)}", file=sys.stderr)
        return 2
    name = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"marnow.post {name}: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 2

    try:
        figures = MEASUREMENTS[name](read(Path(folder) / f"{name}.dat"))
    except WaveError as error:
        print(f"marnow.post {name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
