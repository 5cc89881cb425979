import numpy as np
import pytest

from conftest import square
from katro_trim import period


@pytest.mark.parametrize("true_period", [1.0e-6, 0.5e-6, 1.37e-6])
def test_known_period(true_period):
    time, value = square(true_period, 0.5, cycles=14)
    clock = period.measure(time, value, 1.8, start=2 * true_period)
    assert clock.oscillates
    assert clock.period == pytest.approx(true_period, rel=1e-3)
    assert clock.frequency == pytest.approx(1 / true_period, rel=1e-3)


def test_factor_of_two_is_not_accepted():
    time, value = square(1e-6, 0.5, cycles=14)
    clock = period.measure(time, value, 1.8, start=2e-6)
    assert abs(clock.period / 1e-6 - 1) < 0.01
    assert abs(clock.period / 2e-6 - 1) > 0.4
    assert abs(clock.period / 0.5e-6 - 1) > 0.4


def test_duty_reads_high_time_not_low_time():
    time, value = square(1e-6, 0.3, cycles=14)
    clock = period.measure(time, value, 1.8, start=2e-6)
    assert clock.duty == pytest.approx(0.30, abs=0.005)

    inverted = period.measure(time, 1.8 - value, 1.8, start=2e-6)
    assert inverted.duty == pytest.approx(0.70, abs=0.005)
    assert inverted.period == pytest.approx(1e-6, rel=1e-3)


def test_crossing_edges_are_not_swapped():
    time = np.linspace(0, 4e-6, 4001)
    value = np.interp(time, [0, 1e-6, 2e-6, 3e-6, 4e-6], [0, 1.8, 1.8, 0, 0])
    assert period.crossings(time, value, 0.9, "rise") == pytest.approx([0.5e-6], abs=1e-12)
    assert period.crossings(time, value, 0.9, "fall") == pytest.approx([2.5e-6], abs=1e-12)
    with pytest.raises(ValueError):
        period.crossings(time, value, 0.9, "up")


def test_stopped_clock_does_not_oscillate():
    time, value = square(1e-6, 0.5, cycles=4)
    time = np.append(time, time[-1] + np.arange(1, 10001) * 1e-9)
    value = np.append(value, np.zeros(10000))
    clock = period.measure(time, value, 1.8, start=0.0)
    assert not clock.oscillates
    assert np.isnan(clock.period)


def test_small_swing_period_does_not_oscillate():
    time, value = square(1e-6, 0.5, cycles=14)
    weak = (time > 8e-6) & (time < 9e-6)
    value = np.where(weak, 0.5 + 0.6 * value / 1.8, value)
    clock = period.measure(time, value, 1.8, start=2e-6)
    assert not clock.oscillates


def test_window_outside_waveform_fails():
    time, value = square(1e-6, 0.5, cycles=4)
    with pytest.raises(period.MeasurementError):
        period.measure(time, value, 1.8, start=10e-6, stop=20e-6)


def test_clock_doubled_by_glitches_does_not_oscillate():
    time, value = square(1e-6, 0.5, cycles=14)
    phase = np.mod(time - 0.3e-6, 1e-6)
    glitch = (phase > 3e-9) & (phase < 6e-9) & (time > 0.3e-6)
    value = np.where(glitch, 0.0, value)
    clock = period.measure(time, value, 1.8, start=2e-6)
    assert not clock.oscillates


def test_uneven_periods_do_not_oscillate():
    time, value = square(1e-6, 0.5, cycles=14)
    late = time > 9e-6
    slow_time, slow_value = square(2e-6, 0.5, start=9e-6 + 0.3e-6, stop=time[-1])
    value = np.where(late, np.interp(time, slow_time, slow_value), value)
    clock = period.measure(time, value, 1.8, start=2e-6)
    assert not clock.oscillates
