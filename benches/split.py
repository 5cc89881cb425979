"""The period of the oscillator split into its terms, from the vcap waveform of the whole macro.

A trip is where the comparator node passes its clamp centre (the decision signal
changes sign). vcap at the trips gives the two thresholds, and the time that vcap
spends outside them is the loop delay's share of the period.
"""

from dataclasses import dataclass

import numpy as np

from katro_trim import period


LEAST_PULSE = 5e-9


class SplitError(ValueError):
    """A waveform that the period cannot be split from."""


@dataclass
class Split:
    period: float
    upper: float
    lower: float
    swing: float
    slope_up: float
    slope_down: float
    overshoot_top: float
    overshoot_bottom: float
    delay_top: float
    delay_bottom: float
    cycles: int

    @property
    def window(self):
        return self.upper - self.lower

    @property
    def ramp_time(self):
        return self.window / self.slope_up + self.window / self.slope_down

    @property
    def delay_time(self):
        return self.period - self.ramp_time

    @property
    def loop_delay(self):
        return (self.delay_top + self.delay_bottom) / 2


def trips(time, vcap, decision, least_pulse=LEAST_PULSE):
    """Times of the decision signal's sign changes, and vcap at each of them.

    A pulse shorter than least_pulse is dropped with both its edges. The ramp's
    change-over kicks the comparator node back across its centre for about a
    nanosecond just after each trip.
    """
    moments = np.sort(np.concatenate([period.crossings(time, decision, 0.0, "rise"),
                                      period.crossings(time, decision, 0.0, "fall")]))
    kept = []
    for moment in moments:
        if kept and moment - kept[-1] < least_pulse:
            kept.pop()
        else:
            kept.append(moment)
    kept = np.array(kept)
    return kept, np.interp(kept, time, vcap)


def first_after(moments, after):
    later = moments[moments > after]
    return later[0] if later.size else None


def split(time, vcap, decision, start, least_cycles=3, least_pulse=LEAST_PULSE):
    """Split the period of vcap from `start` on, with the trips marked by `decision`."""
    time = np.asarray(time, dtype=float)
    vcap = np.asarray(vcap, dtype=float)
    decision = np.asarray(decision, dtype=float)
    if not time.shape == vcap.shape == decision.shape or time.size < 2:
        raise SplitError("time, vcap and the decision signal must be equal arrays of two points or more")
    if not (np.all(np.isfinite(vcap)) and np.all(np.isfinite(decision))):
        raise SplitError("vcap or the decision signal holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise SplitError("time does not rise")
    inside = time >= start
    time, vcap, decision = time[inside], vcap[inside], decision[inside]
    if time.size < 2:
        raise SplitError(f"no waveform after {start:.6g} s")

    # thresholds
    moments, levels = trips(time, vcap, decision, least_pulse)
    if moments.size < 2 * least_cycles:
        raise SplitError(f"{moments.size} trips after {start:.6g} s, {2 * least_cycles} needed")
    middle = (vcap.max() + vcap.min()) / 2
    high = levels > middle
    if np.any(high[1:] == high[:-1]):
        raise SplitError("the trips do not alternate between the upper and the lower threshold")
    upper, lower = float(np.mean(levels[high])), float(np.mean(levels[~high]))

    # one cycle from each rise through the upper threshold
    up_rises = period.crossings(time, vcap, upper, "rise")
    up_falls = period.crossings(time, vcap, upper, "fall")
    low_falls = period.crossings(time, vcap, lower, "fall")
    low_rises = period.crossings(time, vcap, lower, "rise")
    cycles = []
    for begin in up_rises:
        leave_top = first_after(up_falls, begin)
        enter_bottom = first_after(low_falls, leave_top) if leave_top is not None else None
        leave_bottom = first_after(low_rises, enter_bottom) if enter_bottom is not None else None
        end = first_after(up_rises, leave_bottom) if leave_bottom is not None else None
        if end is None:
            break
        top = vcap[(time >= begin) & (time <= leave_top)]
        bottom = vcap[(time >= enter_bottom) & (time <= leave_bottom)]
        top_value = max(top.max(), upper) if top.size else upper
        bottom_value = min(bottom.min(), lower) if bottom.size else lower
        cycles.append((end - begin, leave_top - begin, enter_bottom - leave_top,
                       leave_bottom - enter_bottom, end - leave_bottom, top_value, bottom_value))
    if len(cycles) < least_cycles:
        raise SplitError(f"{len(cycles)} whole cycles after {start:.6g} s, {least_cycles} needed")

    length, above, falling, below, rising, top, bottom = np.mean(np.array(cycles), axis=0)
    window = upper - lower
    slope_up, slope_down = window / rising, window / falling

    # a ramp that runs on for t_d past a threshold and returns at the other slope
    # spends t_d * (1 + own slope / other slope) outside it
    return Split(
        period=float(length), upper=upper, lower=lower, swing=float(top - bottom),
        slope_up=float(slope_up), slope_down=float(slope_down),
        overshoot_top=float(top - upper), overshoot_bottom=float(lower - bottom),
        delay_top=float(above * slope_down / (slope_up + slope_down)),
        delay_bottom=float(below * slope_up / (slope_up + slope_down)),
        cycles=len(cycles),
    )
