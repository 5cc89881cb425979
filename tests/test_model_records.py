import numpy as np
import pytest

from benches import model_records


def samples(a_values, b_values):
    result = {}
    for index, (a, b) in enumerate(zip(a_values, b_values), start=1):
        result[index] = {"f_mhz": 1e-6 / (a / 96 + b), "f_code63_mhz": 1e-6 / (a / 127 + b)}
    return result


def test_spreads_of_known_parts():
    generator = np.random.default_rng(3)
    a = 100e-6 * (1 + 0.02 * generator.standard_normal(40))
    b = 60e-9 + 10e-9 * generator.standard_normal(40)
    spreads = model_records.mismatch_spreads(samples(a, b))
    assert spreads["a_rel"] == pytest.approx(np.std(a, ddof=1) / np.mean(a), rel=1e-6)
    assert spreads["b_abs"] == pytest.approx(np.std(b, ddof=1), rel=1e-6)
    assert spreads["kept"] == 40 and not spreads["outliers"]


def test_a_part_far_off_is_left_out_and_named():
    a = np.full(20, 100e-6) * (1 + 0.01 * np.sin(np.arange(20)))
    b = np.full(20, 60e-9)
    parts = samples(a, b)
    parts[7] = {"f_mhz": 1.5 * parts[7]["f_mhz"], "f_code63_mhz": 1.5 * parts[7]["f_code63_mhz"]}
    spreads = model_records.mismatch_spreads(parts)
    assert list(spreads["outliers"]) == [7]
    assert spreads["kept"] == 19


def test_too_few_samples_are_refused():
    with pytest.raises(model_records.RecordError):
        model_records.mismatch_spreads(samples(np.full(5, 100e-6), np.full(5, 60e-9)))


def test_counter_reads_within_one_count():
    generator = np.random.default_rng(1)
    true = 1.0034567e-6
    readings = np.array([model_records.counted(true, generator) for _ in range(200)])
    step = 1 / model_records.COUNTER_HZ / model_records.COUNTED_PERIODS
    assert np.all(np.abs(readings - true) <= step)
    assert np.mean(readings) == pytest.approx(true, abs=step / 5)


def test_population_moves_c_and_both_lags():
    parameters = {"c": 1.3e-12, "lag_top": 2e-9, "lag_bottom": -3e-9, "r": 4e5}
    spreads = {"a_rel": 0.03, "b_abs": 20e-9, "correlation": 0.0}
    parts = model_records.population(parameters, spreads, 2000)
    c = np.array([part["c"] for part in parts])
    shift = np.array([part["lag_top"] - parameters["lag_top"] for part in parts])
    assert np.std(c) / 1.3e-12 == pytest.approx(0.03, rel=0.1)
    assert np.std(4 * shift) == pytest.approx(20e-9, rel=0.1)
    assert all(part["lag_bottom"] - parameters["lag_bottom"] == pytest.approx(part["lag_top"] - parameters["lag_top"])
               for part in parts)
    assert all(part["r"] == 4e5 for part in parts)
