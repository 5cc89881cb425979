"""Reading of ngspice wrdata files (written with wr_singlescale and wr_vecnames)."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, cut short or unreadable."""


MIN_POINTS = 16


def load(path, stop=None, scale="time"):
    """Return the columns of a wrdata file as a dict of arrays keyed by vector name.

    scale names the first column (time, v-sweep, frequency). stop is where the
    scale was meant to end; a file whose last point falls short of it was cut off
    and is refused.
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
    if len(names) < 2 or names[0] != scale:
        raise WaveformError(f"{path}: first line is not a '{scale} ...' vector header")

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
    axis = data[:, 0]
    if np.any(np.diff(axis) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")
    if stop is not None:
        require_end(axis, stop, path, scale)

    return {name: data[:, index] for index, name in enumerate(names)}


def require_end(axis, stop, path, scale="time"):
    """Refuse a run whose last point falls short of where it was meant to stop."""
    if axis[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path}: {scale} ends at {axis[-1]:.6g}, expected {stop:.6g}")
