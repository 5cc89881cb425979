import numpy as np
import pytest

from benches import split

UPPER, LOWER = 0.9, 0.65
SLOPE_UP, SLOPE_DOWN = 1.0e6, 0.8e6
DELAY_TOP, DELAY_BOTTOM = 20e-9, 30e-9


def triangle(cycles=8, step=0.5e-9, upper=UPPER, lower=LOWER, slope_up=SLOPE_UP, slope_down=SLOPE_DOWN,
             delay_top=DELAY_TOP, delay_bottom=DELAY_BOTTOM):
    """vcap of an ideal loop, and a decision signal that changes sign at each trip."""
    top = upper + slope_up * delay_top
    bottom = lower - slope_down * delay_bottom
    rise, fall = (top - bottom) / slope_up, (top - bottom) / slope_down
    corners, levels, trip_times = [], [], []
    moment = 0.0
    for _ in range(cycles):
        corners += [moment, moment + rise]
        levels += [bottom, top]
        trip_times += [moment + rise - delay_top, moment + rise + fall - delay_bottom]
        moment += rise + fall
    corners.append(moment)
    levels.append(bottom)
    time = np.arange(0.0, moment, step)
    vcap = np.interp(time, corners, levels)
    decision = np.ones_like(time)
    for index, trip in enumerate(trip_times):
        decision[time >= trip] = -1.0 if index % 2 == 0 else 1.0
    return time, vcap, decision, rise + fall


def test_known_terms():
    time, vcap, decision, length = triangle()
    terms = split.split(time, vcap, decision, start=0.0)
    assert terms.period == pytest.approx(length, rel=1e-3)
    assert terms.upper == pytest.approx(UPPER, abs=1e-3)
    assert terms.lower == pytest.approx(LOWER, abs=1e-3)
    assert terms.slope_up == pytest.approx(SLOPE_UP, rel=1e-2)
    assert terms.slope_down == pytest.approx(SLOPE_DOWN, rel=1e-2)
    assert terms.overshoot_top == pytest.approx(SLOPE_UP * DELAY_TOP, abs=1e-3)
    assert terms.overshoot_bottom == pytest.approx(SLOPE_DOWN * DELAY_BOTTOM, abs=1e-3)
    assert terms.delay_top == pytest.approx(DELAY_TOP, abs=1e-9)
    assert terms.delay_bottom == pytest.approx(DELAY_BOTTOM, abs=1e-9)
    assert terms.swing == pytest.approx(UPPER - LOWER + SLOPE_UP * DELAY_TOP + SLOPE_DOWN * DELAY_BOTTOM, abs=1e-3)


def test_terms_add_up_to_the_period():
    time, vcap, decision, length = triangle()
    terms = split.split(time, vcap, decision, start=0.0)
    ideal = (UPPER - LOWER) * (1 / SLOPE_UP + 1 / SLOPE_DOWN)
    assert terms.ramp_time == pytest.approx(ideal, rel=1e-2)
    assert terms.delay_time == pytest.approx(length - ideal, abs=2e-9)
    assert terms.loop_delay == pytest.approx((DELAY_TOP + DELAY_BOTTOM) / 2, abs=1e-9)


def test_slopes_and_delays_are_not_swapped_or_doubled():
    time, vcap, decision, _ = triangle(slope_up=0.5e6, slope_down=1.0e6, delay_top=40e-9, delay_bottom=10e-9)
    terms = split.split(time, vcap, decision, start=0.0)
    assert terms.slope_up == pytest.approx(0.5e6, rel=1e-2)
    assert terms.slope_down == pytest.approx(1.0e6, rel=1e-2)
    assert terms.delay_top == pytest.approx(40e-9, abs=1e-9)
    assert terms.delay_bottom == pytest.approx(10e-9, abs=1e-9)
    assert terms.overshoot_top > 0 and terms.overshoot_bottom > 0


def test_inverted_decision_gives_the_same_split():
    time, vcap, decision, _ = triangle()
    forward = split.split(time, vcap, decision, start=0.0)
    inverted = split.split(time, vcap, -decision, start=0.0)
    assert inverted.delay_top == pytest.approx(forward.delay_top, abs=1e-12)
    assert inverted.upper == pytest.approx(forward.upper, abs=1e-9)


def test_start_leaves_out_the_early_cycles():
    time, vcap, decision, length = triangle(cycles=8)
    terms = split.split(time, vcap, decision, start=4 * length)
    assert terms.cycles < 4
    assert terms.period == pytest.approx(length, rel=1e-3)


def test_decision_without_trips_fails():
    time, vcap, _, _ = triangle()
    with pytest.raises(split.SplitError, match="trips"):
        split.split(time, vcap, np.ones_like(time), start=0.0)


def test_trips_out_of_turn_fail():
    time, vcap, decision, length = triangle()
    # an extra pair of trips, too far apart to be a change-over kick
    glitch = (time > 0.3 * length) & (time < 0.3 * length + 20e-9)
    decision = np.where(glitch, -decision, decision)
    with pytest.raises(split.SplitError, match="alternate"):
        split.split(time, vcap, decision, start=0.0)


def test_change_over_kick_after_a_trip_is_ignored():
    time, vcap, decision, length = triangle()
    terms = split.split(time, vcap, decision, start=0.0)
    rise = (UPPER - LOWER + SLOPE_UP * DELAY_TOP + SLOPE_DOWN * DELAY_BOTTOM) / SLOPE_UP
    kicked = decision.copy()
    for cycle in range(8):
        after = cycle * length + rise - DELAY_TOP + 10e-9
        kicked[(time > after) & (time < after + 1e-9)] *= -1
    with pytest.raises(split.SplitError, match="alternate"):
        split.split(time, vcap, kicked, start=0.0, least_pulse=0.0)
    again = split.split(time, vcap, kicked, start=0.0)
    assert again.upper == pytest.approx(terms.upper, abs=1e-9)
    assert again.delay_top == pytest.approx(terms.delay_top, abs=1e-12)


def test_too_few_cycles_fail():
    time, vcap, decision, _ = triangle(cycles=2)
    with pytest.raises(split.SplitError):
        split.split(time, vcap, decision, start=0.0)


@pytest.mark.parametrize("damage", ["short", "nan", "backwards"])
def test_garbled_input_fails(damage):
    time, vcap, decision, _ = triangle()
    if damage == "short":
        vcap = vcap[:-1]
    elif damage == "nan":
        vcap = vcap.copy()
        vcap[100] = np.nan
    else:
        time = time.copy()
        time[50], time[51] = time[51], time[50]
    with pytest.raises(split.SplitError):
        split.split(time, vcap, decision, start=0.0)
