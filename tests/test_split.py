import numpy as np
import pytest

from benches import split

UPPER, LOWER = 0.9, 0.65
SLOPE_UP, SLOPE_DOWN = 1.0e6, 0.8e6
DELAY_TOP, DELAY_BOTTOM = 20e-9, 30e-9


def loop(cycles=8, step=0.5e-9, upper=UPPER, lower=LOWER, slope_up=SLOPE_UP, slope_down=SLOPE_DOWN,
         delay_top=DELAY_TOP, delay_bottom=DELAY_BOTTOM):
    """vcap of an ideal loop, the times of its trips, and up, which turns the ramp at the end of each delay."""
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
    up = np.ones_like(time)
    for index, corner in enumerate(corners[1:-1]):
        up[time >= corner] = 0.0 if index % 2 == 0 else 1.0
    return time, vcap, np.array(trip_times), up, rise + fall


def triangle(cycles=8, step=0.5e-9, upper=UPPER, lower=LOWER, slope_up=SLOPE_UP, slope_down=SLOPE_DOWN,
             delay_top=DELAY_TOP, delay_bottom=DELAY_BOTTOM):
    """vcap of an ideal loop, and a decision signal that changes sign at each trip."""
    time, vcap, trip_times, _, length = loop(cycles, step, upper, lower, slope_up, slope_down,
                                             delay_top, delay_bottom)
    decision = np.ones_like(time)
    for index, trip in enumerate(trip_times):
        decision[time >= trip] = -1.0 if index % 2 == 0 else 1.0
    return time, vcap, decision, length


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


# trip level from the trigger's own nodes, and trips against the edges of up

LEVEL = 0.035
GAIN = 0.3
STAGE_LAG = 8e-9
PAIR_LAG = 2e-9


def trigger(slope=SLOPE_UP, level=LEVEL, lag=STAGE_LAG, **shape):
    """The loop with the comparator node and a later full-swing stage.

    The node runs through level at every trip, falling into the upper one and
    rising into the lower one, and steps away when the pair switches just after up.
    The stage passes mid-swing lag after each trip.
    """
    time, vcap, trip_times, up, length = loop(slope_up=slope, slope_down=slope, **shape)
    pair = np.interp(time - PAIR_LAG, time, up)
    threshold = np.where(pair > 0.5, UPPER, LOWER)
    node = level - GAIN * (vcap - threshold)
    stage = np.full_like(time, 1.8)
    for index, trip in enumerate(trip_times):
        stage[time >= trip + lag] = 0.0 if index % 2 == 0 else 1.8
    return time, vcap, node, stage, up, length


def test_trip_level_of_the_node():
    time, _, node, stage, _, _ = trigger()
    assert split.trip_level(time, node, stage) == pytest.approx(LEVEL, abs=1e-4)


def test_trip_level_does_not_depend_on_the_stage_lag():
    time, _, node, stage, _, _ = trigger(lag=15e-9)
    assert split.trip_level(time, node, stage) == pytest.approx(LEVEL, abs=1e-4)


def test_split_at_the_trip_level():
    time, vcap, node, stage, up, length = trigger()
    level = split.trip_level(time, node, stage)
    terms = split.split(time, vcap, node - level, start=0.0, switch=up)
    assert terms.period == pytest.approx(length, rel=1e-3)
    assert terms.upper == pytest.approx(UPPER, abs=1e-3)
    assert terms.lower == pytest.approx(LOWER, abs=1e-3)
    assert terms.delay_top == pytest.approx(DELAY_TOP, abs=1e-9)
    assert terms.delay_bottom == pytest.approx(DELAY_BOTTOM, abs=1e-9)
    assert terms.lead_top == pytest.approx(DELAY_TOP, abs=1e-9)
    assert terms.lead_bottom == pytest.approx(DELAY_BOTTOM, abs=1e-9)


def test_trips_at_the_clamp_centre_fail_against_up():
    # as on the extracted core: the node passes zero only where the pair steps it,
    # just after the upper edge, and in mid-ramp on the way down
    time, vcap, node, _, up, _ = trigger()
    with pytest.raises(split.SplitError, match="edge"):
        split.split(time, vcap, node, start=0.0, switch=up)


def test_upper_trip_after_its_edge_fails():
    time, vcap, trip_times, up, _ = loop()
    decision = np.ones_like(time)
    for index, trip in enumerate(trip_times):
        late = DELAY_TOP + PAIR_LAG if index % 2 == 0 else 0.0
        decision[time >= trip + late] = -1.0 if index % 2 == 0 else 1.0
    with pytest.raises(split.SplitError, match="upper trip .* after its own edge"):
        split.split(time, vcap, decision, start=0.0, switch=up)


def test_lower_trip_in_mid_ramp_fails():
    time, vcap, trip_times, up, _ = loop()
    decision = np.ones_like(time)
    for index, trip in enumerate(trip_times):
        early = 0.0 if index % 2 == 0 else 150e-9 - DELAY_BOTTOM
        decision[time >= trip - early] = -1.0 if index % 2 == 0 else 1.0
    with pytest.raises(split.SplitError, match="lower trip .* leads its edge by 150 ns"):
        split.split(time, vcap, decision, start=0.0, switch=up)


def test_swapped_edges_of_up_fail():
    time, vcap, node, _, up, _ = trigger()
    with pytest.raises(split.SplitError, match="after its own edge"):
        split.split(time, vcap, node - LEVEL, start=0.0, switch=1.0 - up)


def test_edge_before_its_trip_fails():
    time, vcap, node, _, up, _ = trigger()
    early = np.interp(time + DELAY_TOP + 5e-9, time, up)
    with pytest.raises(split.SplitError, match="after its own edge"):
        split.split(time, vcap, node - LEVEL, start=0.0, switch=early)


def test_switch_without_edges_fails():
    time, vcap, node, _, up, _ = trigger()
    with pytest.raises(split.SplitError, match="no switch edge"):
        split.split(time, vcap, node - LEVEL, start=0.0, switch=np.zeros_like(up))


@pytest.mark.parametrize("damage", ["flat", "one way", "nan", "short"])
def test_unusable_stage_fails(damage):
    time, _, node, stage, _, _ = trigger()
    if damage == "flat":
        stage = np.full_like(stage, 0.9)
    elif damage == "one way":
        stage = np.where(time > time[-1] / 2, 0.0, 1.8)
    elif damage == "nan":
        stage = stage.copy()
        stage[200] = np.nan
    else:
        stage = stage[:-1]
    with pytest.raises(split.SplitError):
        split.trip_level(time, node, stage)
