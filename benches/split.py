"""The period of the oscillator split into its terms, from the vcap waveform of the whole macro.

A trip is where the decision signal changes sign. vcap at the trips gives the two
thresholds, and the time that vcap spends outside them is the loop delay's share
of the period.
"""

from dataclasses import dataclass

import numpy as np

from katro_trim import period


LEAST_PULSE = 5e-9
# n1, one inverter ahead of up, already leads its edge by up to a nanosecond, so a
# trip closer to the edge than this marks the output stage and not the decision
LEAST_LEAD = 1e-9
# the trigger's delay is at most about 35 ns at any corner, so a trip further ahead
# of its edge than this is a mark in mid-ramp
MOST_LEAD = 100e-9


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
    lead_top: float = None
    lead_bottom: float = None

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


def arrays(time, *signals):
    """time and the signals as float arrays of one length, finite, with time rising."""
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.size < 2 or any(signal.shape != time.shape for signal in signals):
        raise SplitError("time and the signals must be equal arrays of two points or more")
    if not all(np.all(np.isfinite(signal)) for signal in signals):
        raise SplitError("a signal holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise SplitError("time does not rise")
    return time, signals


def passes(time, signal, level, least_pulse=LEAST_PULSE):
    """Times at which signal passes level, and whether it rises there.

    A pulse shorter than least_pulse is dropped with both its edges.
    """
    rises = period.crossings(time, signal, level, "rise")
    falls = period.crossings(time, signal, level, "fall")
    moments = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, dtype=bool), np.zeros(falls.size, dtype=bool)])
    kept = []
    for index in np.argsort(moments, kind="stable"):
        if kept and moments[index] - moments[kept[-1]] < least_pulse:
            kept.pop()
        else:
            kept.append(index)
    return moments[kept], rising[kept]


def trips(time, vcap, decision, least_pulse=LEAST_PULSE):
    """Times of the decision signal's sign changes, and vcap at each of them.

    A pulse shorter than least_pulse is dropped with both its edges. The ramp's
    change-over kicks the comparator node back across its level for about a
    nanosecond just after each trip.
    """
    moments, _ = passes(time, decision, 0.0, least_pulse)
    return moments, np.interp(moments, time, vcap)


def trip_level(time, node, stage, least_pulse=LEAST_PULSE):
    """The level of the comparator node at which the trigger decides.

    stage is a full-swing node further down the trigger, and its passes of
    mid-swing come after each decision by the lag between the two nodes. The node
    runs at equal and opposite slopes into the two trips, and the lag is taken as
    equal at both, so the node's mean over the rising and the falling passes is the
    level. The per-edge delays rest on that assumption, and their mean does not.
    """
    time, (node, stage) = arrays(time, node, stage)
    middle = (stage.max() + stage.min()) / 2
    moments, rising = passes(time, stage, middle, least_pulse)
    if not (rising.any() and (~rising).any()):
        raise SplitError("the trigger's later stage does not pass mid-swing both ways")
    if np.any(rising[1:] == rising[:-1]):
        raise SplitError("the trigger's later stage does not alternate at mid-swing")
    levels = np.interp(moments, time, node)
    return float((levels[rising].mean() + levels[~rising].mean()) / 2)


def leads(moments, high, time, switch, least_pulse=LEAST_PULSE):
    """How long each trip comes before the switch edge that it causes, mean at the top and the bottom.

    The switch falls after a trip at the upper threshold and rises after one at the
    lower. A trip whose next edge is of the other sense, or that lies outside
    LEAST_LEAD to MOST_LEAD ahead of its edge, fails. A last trip too near the end
    of the waveform to have its edge yet is left out.
    """
    middle = (switch.max() + switch.min()) / 2
    edges, rising = passes(time, switch, middle, least_pulse)
    found = {True: [], False: []}
    for moment, top in zip(moments, high):
        later = edges > moment
        if not later.any():
            if time[-1] - moment < MOST_LEAD:
                continue
            raise SplitError(f"no switch edge after the trip at {moment * 1e6:.6g} us")
        edge, sense = edges[later][0], rising[later][0]
        name = "upper" if top else "lower"
        if sense == top:
            raise SplitError(f"the {name} trip at {moment * 1e6:.6g} us is followed by the "
                             f"switch's {'rising' if sense else 'falling'} edge, so it comes after its own edge")
        lead = edge - moment
        if not LEAST_LEAD <= lead <= MOST_LEAD:
            raise SplitError(f"the {name} trip at {moment * 1e6:.6g} us leads its edge by {lead * 1e9:.4g} ns, "
                             f"outside {LEAST_LEAD * 1e9:g} to {MOST_LEAD * 1e9:g} ns")
        found[top].append(lead)
    if not (found[True] and found[False]):
        raise SplitError("the trips have no switch edges at both thresholds")
    return float(np.mean(found[True])), float(np.mean(found[False]))


def first_after(moments, after):
    later = moments[moments > after]
    return later[0] if later.size else None


def split(time, vcap, decision, start, least_cycles=3, least_pulse=LEAST_PULSE, switch=None):
    """Split the period of vcap from `start` on, with the trips marked by `decision`.

    With switch, the waveform that the trips drive (up), every trip must come before
    its own edge of the switch.
    """
    signals = (vcap, decision) if switch is None else (vcap, decision, switch)
    time, signals = arrays(time, *signals)
    inside = time >= start
    time, signals = time[inside], [signal[inside] for signal in signals]
    if time.size < 2:
        raise SplitError(f"no waveform after {start:.6g} s")
    vcap, decision = signals[:2]

    # thresholds
    moments, levels = trips(time, vcap, decision, least_pulse)
    if moments.size < 2 * least_cycles:
        raise SplitError(f"{moments.size} trips after {start:.6g} s, {2 * least_cycles} needed")
    middle = (vcap.max() + vcap.min()) / 2
    high = levels > middle
    if np.any(high[1:] == high[:-1]):
        raise SplitError("the trips do not alternate between the upper and the lower threshold")
    upper, lower = float(np.mean(levels[high])), float(np.mean(levels[~high]))
    lead_top = lead_bottom = None
    if switch is not None:
        lead_top, lead_bottom = leads(moments, high, time, signals[2], least_pulse)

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
        cycles=len(cycles), lead_top=lead_top, lead_bottom=lead_bottom,
    )
