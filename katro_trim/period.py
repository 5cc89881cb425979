"""Period, frequency and duty cycle of a clock waveform."""

from dataclasses import dataclass

import numpy as np


class MeasurementError(ValueError):
    """A waveform on which the asked-for measurement cannot be made."""


@dataclass
class Clock:
    period: float
    duty: float
    oscillates: bool
    periods: int

    @property
    def frequency(self):
        return 1.0 / self.period


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def measure(time, value, vdd, start, stop=None, periods=5, swing=0.9, spread=0.25, least_phase=0.1):
    """Measure the last `periods` whole periods between start and stop.

    A period runs from one rising crossing of vdd/2 to the next. The clock counts
    as oscillating when the window holds that many periods and every one of them
    has exactly one falling crossing, a swing of at least `swing` * vdd, a length
    within `spread` of the median, and high and low times of at least
    `least_phase` of its length. The last two refuse a clock doubled by glitches.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two points or more")
    if stop is None:
        stop = time[-1]
    if not start < stop <= time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s lies outside the waveform")

    inside = (time >= start) & (time <= stop)
    level = vdd / 2
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    if rises.size < periods + 1:
        return Clock(period=float("nan"), duty=float("nan"), oscillates=False, periods=max(rises.size - 1, 0))

    edges = rises[-(periods + 1):]
    lengths = np.diff(edges)
    typical = np.median(lengths)
    highs = []
    whole = bool(np.all(np.abs(lengths / typical - 1) <= spread))
    for begin, end in zip(edges[:-1], edges[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        span = inside & (time >= begin) & (time <= end)
        if fall.size != 1 or np.ptp(value[span]) < swing * vdd:
            whole = False
        if fall.size:
            high = (fall[0] - begin) / (end - begin)
            highs.append(high)
            if not least_phase <= high <= 1 - least_phase:
                whole = False
    period = float(np.mean(np.diff(edges)))
    duty = float(np.mean(highs)) if highs else float("nan")
    return Clock(period=period, duty=duty, oscillates=whole, periods=periods)
