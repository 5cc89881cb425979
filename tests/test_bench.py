import numpy as np
import pytest

from conftest import printed, square, write_wrdata
from benches import bench
from katro_trim import period


def chirp(periods, duty=0.5, vdd=1.8, step=1e-9, start=1e-6):
    edges = start + np.concatenate([[0.0], np.cumsum(periods)])
    time = np.arange(0.0, edges[-1] + 0.2e-6, step)
    value = np.zeros_like(time)
    for begin, length in zip(edges[:-1], periods):
        value[(time >= begin) & (time < begin + duty * length)] = vdd
    return time, value, edges


def test_settle_time_starts_at_first_period_inside_the_band():
    periods = [2e-6, 1.5e-6, 1.05e-6, 1.021e-6] + [1e-6] * 10
    time, value, edges = chirp(periods)
    settle, final = bench.settle_time(time, value, 1.8, t0=0.5e-6)
    assert final == pytest.approx(1e6, rel=1e-3)
    assert settle == pytest.approx(edges[4] - 0.5e-6, abs=2e-9)


def test_settle_time_counts_a_late_excursion():
    periods = [1e-6] * 4 + [1.03e-6] + [1e-6] * 8
    time, value, edges = chirp(periods)
    settle, _ = bench.settle_time(time, value, 1.8, t0=0.5e-6)
    assert settle == pytest.approx(edges[5] - 0.5e-6, abs=2e-9)


def test_settle_time_of_a_clock_that_stops_fails():
    time, value, edges = chirp([1e-6] * 12)
    value[time > edges[8]] = 0.0
    with pytest.raises(period.MeasurementError):
        bench.settle_time(time, value, 1.8, t0=0.5e-6)


def test_settle_time_without_clock_fails():
    time = np.linspace(0, 45e-6, 1000)
    with pytest.raises(period.MeasurementError):
        bench.settle_time(time, np.zeros_like(time), 1.8, t0=7.8e-6)


def drift_points(errors):
    return {point: 1e6 * (1 + error / 100) for point, error in errors.items()}


def test_drift_error_takes_the_largest_magnitude_in_either_order():
    points = [(vdd, temp) for vdd in bench.DRIFT_VDD for temp in bench.DRIFT_TEMP]
    errors = {point: 0.5 for point in points}
    errors[1.4, 70.0] = -6.0
    errors[1.98, 0.0] = 3.0
    forward = bench.drift_figures(drift_points(errors))
    backward = bench.drift_figures(drift_points(dict(reversed(list(errors.items())))))
    assert forward[0] == pytest.approx(6.0)
    assert backward[0] == pytest.approx(6.0)


def test_pushing_takes_the_worst_temperature():
    points = [(vdd, temp) for vdd in bench.DRIFT_VDD for temp in bench.DRIFT_TEMP]
    errors = {point: 0.0 for point in points}
    errors[1.98, 27.0] = 0.29
    errors[1.98, 0.0] = -0.58
    _, pushing = bench.drift_figures(drift_points(errors))
    assert pushing == pytest.approx(1.0, rel=1e-6)


def test_drift_from_trim_leaves_out_the_residual_in_either_order():
    points = [(vdd, temp) for vdd in bench.DRIFT_VDD for temp in bench.DRIFT_TEMP]
    errors = {point: 1.0 for point in points}
    errors[1.4, 70.0] = -2.0
    errors[1.98, 0.0] = 2.5
    # trimmed 1% fast: -2% lies 2.97% under it, +2.5% only 1.49% over it
    forward = bench.drift_from_trim(drift_points(errors))
    backward = bench.drift_from_trim(drift_points(dict(reversed(list(errors.items())))))
    assert forward == pytest.approx(300 / 101, rel=1e-9)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_drift_from_trim_without_the_trim_point_fails():
    with pytest.raises(period.MeasurementError):
        bench.drift_from_trim({(1.4, 0.0): 1e6})


def test_drift_with_a_point_missing_fails():
    with pytest.raises(period.MeasurementError):
        bench.drift_figures({(1.8, 27.0): 1e6})


def osc_file(path, true_period, code, duty=0.5, window=(12e-6, 25e-6), stop=None,
             second=None, second_window=(27e-6, 33e-6)):
    """An osc run at code with its window, and, given second's period, code 63 after it."""
    stop = stop if stop is not None else (second_window[1] if second else window[1])
    time, value = square(true_period, duty, stop=stop)
    if second:
        later_time, later_value = square(second, 0.5, stop=stop, start=window[1] + 0.1e-6)
        value = np.where(time > window[1], np.interp(time, later_time, later_value), value)
    full = lambda number: np.full_like(time, number)
    columns = {"v(clk)": value, "v(ncode)": full(code), "v(nstart)": full(window[0]), "v(nstop)": full(window[1]),
               "v(nsecond_code)": full(63), "v(nsecond_start)": full(second_window[0]),
               "v(nsecond_stop)": full(second_window[1])}
    return write_wrdata(path, time, **columns)


def test_osc_post_prints_figures(corner, capsys):
    osc_file(corner / "osc.txt", 1.0e-6, 32, duty=0.45, second=0.75e-6)
    bench.osc_post()
    figures = printed(capsys)
    assert float(figures["oscillates"]) == 1
    assert float(figures["f_mhz"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["duty_pct"]) == pytest.approx(45.0, abs=0.5)
    assert float(figures["f_code63_mhz"]) == pytest.approx(4 / 3, rel=1e-3)
    assert "margin_codes" in figures


def test_osc_post_with_the_codes_periods_swapped_fails(corner):
    # a period that rises from code 32 to code 63 fits no trim law
    osc_file(corner / "osc.txt", 0.75e-6, 32, second=1.0e-6)
    assert bench.main(["osc"]) == 1


@pytest.mark.parametrize("code", [0, 63])
def test_osc_post_away_from_mid_code_has_no_second_window(corner, capsys, code):
    osc_file(corner / "osc.txt", 0.75e-6, code)
    bench.osc_post()
    figures = printed(capsys)
    assert float(figures["f_mhz"]) == pytest.approx(4 / 3, rel=1e-3)
    assert "margin_codes" not in figures


def test_osc_post_without_its_file_fails(corner):
    assert bench.main(["osc"]) == 1


def test_osc_post_measures_inside_the_written_window(corner, capsys):
    time, value = square(0.5e-6, 0.5, stop=30e-6)
    slow_time, slow_value = square(1.0e-6, 0.5, stop=30e-6, start=16.3e-6)
    value = np.where(time > 16e-6, np.interp(time, slow_time, slow_value), value)
    full = lambda number: np.full_like(time, number)
    columns = {"v(clk)": value, "v(ncode)": full(63), "v(nstart)": full(18e-6), "v(nstop)": full(30e-6)}
    write_wrdata(corner / "osc.txt", time, **columns)
    bench.osc_post()
    assert float(printed(capsys)["f_mhz"]) == pytest.approx(1.0, rel=1e-3)


def test_osc_post_without_window_columns_fails(corner):
    time, value = square(1e-6, 0.5, stop=25e-6)
    write_wrdata(corner / "osc.txt", time, **{"v(clk)": value, "v(ncode)": np.full_like(time, 32.0)})
    assert bench.main(["osc"]) == 1


@pytest.mark.parametrize("window, stop, second_window", [
    ((12e-6, 25e-6), 20e-6, (27e-6, 33e-6)),
    ((25e-6, 12e-6), 33e-6, (27e-6, 33e-6)),
    ((12e-6, 25e-6), 30e-6, (27e-6, 33e-6)),
    ((12e-6, 25e-6), 33e-6, (20e-6, 33e-6)),
])
def test_osc_post_with_a_cut_run_or_a_bad_window_fails(corner, window, stop, second_window):
    osc_file(corner / "osc.txt", 1e-6, 32, window=window, stop=stop, second=0.75e-6, second_window=second_window)
    assert bench.main(["osc"]) == 1


def test_core_post_prints_duty_and_frequency(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, value = square(2.0e-6, 0.42, stop=25e-6)
    write_wrdata(tmp_path / "core.txt", time, **{"v(clk)": value, "v(nstart)": np.full_like(time, 12e-6),
                                                  "v(nstop)": np.full_like(time, 25e-6)})
    bench.core_post()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_mhz"]) == pytest.approx(0.5, rel=1e-3)
    assert float(figures["duty_pct"]) == pytest.approx(42.0, abs=0.5)


def test_core_post_without_window_columns_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, value = square(1e-6, 0.5, stop=25e-6)
    write_wrdata(tmp_path / "core.txt", time, **{"v(clk)": value})
    assert bench.main(["core"]) == 1
