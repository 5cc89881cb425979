"""Reading of ngspice wrdata files (written with wr_singlescale and wr_vecnames)."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, cut short or unreadable."""


MIN_POINTS = 16


def load(path, stop=None):
    """Return the columns of a wrdata file as a dict of arrays keyed by vector name.

    stop is the time at which the simulation was meant to end; a file whose last
    point falls short of it was cut off and is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    text = path.read_text(errors="replace")
    if not text:
        raise WaveformError(f"{path}: empty waveform file")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line is cut off")
    lines = text.splitlines()

    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise WaveformError(f"{path}: first line is not a 'time ...' vector header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value that is not finite")
        rows.append(values)

    if len(rows) < MIN_POINTS:
        raise WaveformError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path}: waveform ends at {time[-1]:.6g} s, expected {stop:.6g} s")

    return {name: data[:, index] for index, name in enumerate(names)}
