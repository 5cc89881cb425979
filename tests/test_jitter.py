import math

import numpy as np
import pytest

from benches import jitter


def test_white_noise_over_its_band():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 1e-6)
    assert jitter.rms(frequency, density) == pytest.approx(1e-3, rel=1e-9)


def test_band_limited_noise_counts_only_its_band():
    frequency = np.linspace(0, 4e6, 4001)
    density = np.where(frequency <= 1e6, 1e-6, 0.0)
    assert jitter.rms(frequency, density) == pytest.approx(1e-3, rel=2e-3)


def test_bandwidth_cuts_the_integral():
    frequency = np.linspace(0, 4e6, 4001)
    density = np.full_like(frequency, 1e-6)
    assert jitter.rms(frequency, density, upper=1e6) == pytest.approx(1e-3, rel=1e-9)
    assert jitter.rms(frequency, density, upper=2.5e5) == pytest.approx(0.5e-3, rel=1e-9)


def test_period_jitter_of_two_crossings():
    # 1 ns rms at each of two crossings is sqrt(2) ns in a period of 1 us
    assert jitter.period_jitter([1e-9, 1e-9], 1e-6) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-12)
    assert jitter.period_jitter([3e-9, 4e-9], 1e-6) == pytest.approx(5e-3, rel=1e-12)
    assert jitter.period_jitter([4e-9, 3e-9], 1e-6) == pytest.approx(5e-3, rel=1e-12)


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1e-6]),
    ([2.0, 1.0], [1e-6, 1e-6]),
    ([1.0, 2.0], [1e-6, float("nan")]),
    ([1.0, 2.0], [1e-6, -1e-6]),
])
def test_unusable_spectrum_fails(frequency, density):
    with pytest.raises(jitter.NoiseError):
        jitter.rms(frequency, density)


def test_bandwidth_below_the_spectrum_fails():
    with pytest.raises(jitter.NoiseError):
        jitter.rms([1e3, 1e6], [1e-6, 1e-6], upper=10.0)


def test_negative_period_fails():
    with pytest.raises(jitter.NoiseError):
        jitter.period_jitter([1e-9, 1e-9], -1e-6)
