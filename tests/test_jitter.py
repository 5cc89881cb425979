import math

import numpy as np
import pytest

from benches import jitter, split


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


# the split's probes of the macro transient

def macro_run():
    from test_split import trigger

    time, vcap, node, stage, up, _ = trigger()
    return {"time": time, jitter.VCAP: vcap, jitter.COMPARATOR: node + 0.54,
            jitter.SECOND_STAGE: stage, jitter.UP: 1.8 * up}


def test_period_split_of_a_macro_run():
    from test_split import DELAY_BOTTOM, DELAY_TOP

    terms = jitter.period_split(macro_run())
    assert terms.delay_top == pytest.approx(DELAY_TOP, abs=1e-9)
    assert terms.delay_bottom == pytest.approx(DELAY_BOTTOM, abs=1e-9)
    assert terms.loop_delay == pytest.approx((DELAY_TOP + DELAY_BOTTOM) / 2, abs=1e-9)


@pytest.mark.parametrize("probe", [jitter.SECOND_STAGE, jitter.UP, jitter.COMPARATOR])
def test_period_split_without_a_probe_fails(probe):
    data = macro_run()
    del data[probe]
    with pytest.raises(split.SplitError, match="no"):
        jitter.period_split(data)


@pytest.mark.parametrize("damage", ["flat stage", "flat up", "short", "nan"])
def test_period_split_with_a_garbled_probe_fails(damage):
    data = macro_run()
    if damage == "flat stage":
        data[jitter.SECOND_STAGE] = np.full_like(data["time"], 0.9)
    elif damage == "flat up":
        data[jitter.UP] = np.zeros_like(data["time"])
    elif damage == "short":
        data[jitter.SECOND_STAGE] = data[jitter.SECOND_STAGE][:-10]
    else:
        data[jitter.UP] = data[jitter.UP].copy()
        data[jitter.UP][300] = np.nan
    with pytest.raises(split.SplitError):
        jitter.period_split(data)


def test_probes_take_the_flat_names_of_an_extracted_core(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt katro_schmitt vdd vss ix\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt katro_core vdd vss\n.ends\n")
    assert jitter.schmitt_probe(schematic, jitter.SECOND_STAGE) == "v(xkatro.xcore.xschmitt.c)"
    assert jitter.schmitt_probe(extracted, jitter.SECOND_STAGE) == "v(xkatro.xcore.xschmitt_c)"
