import math
import shutil
import subprocess

import pytest

from benches import model as model_bench
from model import fit

TRUE = {
    "r": 470e3, "isink": 0.64e-6, "v0": 0.48, "nut": 0.045, "ifold": 1.86e-6,
    "ilow": 0.33e-6, "ihigh": 0.96e-6, "c": 1.25e-12,
}


def vtoi_point(ix, true=TRUE):
    ixn = true["ifold"] - ix
    vsrc = (ixn - true["isink"]) * true["r"]
    return vsrc + true["v0"] + true["nut"] * math.log(ixn / fit.IREF), vsrc


def bench_figures(true=TRUE, td_top=30e-9, td_bottom=26e-9, lag_top=4e-9, lag_bottom=-2e-9):
    vcap_low, vsrc_low = vtoi_point(true["ihigh"], true)
    vcap_high, vsrc_high = vtoi_point(true["ilow"], true)
    charge, discharge = 0.93e-6, 0.92e-6
    return {
        "dac": {"ichg_code0": 0.62e-6, "ichg_code32": 0.93e-6, "ichg_code63": 1.225e-6,
                "idis_code0": 0.615e-6, "idis_code32": 0.92e-6, "idis_code63": 1.22e-6},
        "thresholds": {"ilow": true["ilow"], "ihigh": true["ihigh"]},
        "vtoi": {"ifold": true["ifold"], "vcap_low": vcap_low, "vcap_high": vcap_high,
                 "vsrc_low": vsrc_low, "vsrc_high": vsrc_high},
        "ramp": {"ichg": charge, "idis": discharge, "slope_up": charge / true["c"], "slope_down": discharge / true["c"]},
        "lag": {"lag_top": lag_top, "lag_bottom": lag_bottom},
        "delay": {"td_top": td_top, "td_bottom": td_bottom},
    }


def test_fit_recovers_known_parameters():
    found = fit.parameters(bench_figures())
    for name, value in TRUE.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name
    assert found["ichg_zero"] + 32 * found["ichg_code"] == pytest.approx(0.93e-6, rel=1e-12)
    assert found["ichg_code"] == pytest.approx(0.93e-6 * (1.225e-6 - 0.62e-6) / 63 / 0.93e-6, rel=1e-12)


def test_period_adds_ramp_delays_and_lags():
    figures = bench_figures()
    found = fit.parameters(figures)
    swing = vtoi_point(TRUE["ilow"])[0] - vtoi_point(TRUE["ihigh"])[0]
    ramp = swing * TRUE["c"] * (1 / 0.93e-6 + 1 / 0.92e-6)
    expected = ramp + 2 * (30e-9 + 26e-9) + 2 * (4e-9 - 2e-9)
    assert fit.window(found) == pytest.approx(swing, rel=1e-9)
    assert fit.period(found) == pytest.approx(expected, rel=1e-6)


def test_doubled_capacitance_doubles_only_the_ramp_time():
    base = fit.period(fit.parameters(bench_figures()))
    doubled = dict(TRUE, c=2 * TRUE["c"])
    longer = fit.period(fit.parameters(bench_figures(doubled)))
    delays = 2 * (30e-9 + 26e-9) + 2 * (4e-9 - 2e-9)
    assert longer - delays == pytest.approx(2 * (base - delays), rel=1e-9)


def test_lag_sign_sets_the_period_direction():
    late = fit.period(fit.parameters(bench_figures(lag_top=5e-9, lag_bottom=5e-9)))
    early = fit.period(fit.parameters(bench_figures(lag_top=-5e-9, lag_bottom=-5e-9)))
    assert late - early == pytest.approx(40e-9, rel=1e-9)


def test_delay_factor_tends_to_ln2_for_a_sharp_steer():
    assert fit.delay_factor(200.0) == pytest.approx(math.log(2), rel=2e-3)
    assert 0.6 < fit.delay_factor() < 0.8


def test_tau_gives_back_the_bench_delay():
    found = fit.parameters(bench_figures(td_top=40e-9, td_bottom=20e-9))
    factor = fit.delay_factor(found["sharpness"])
    assert found["tau_top"] * factor == pytest.approx(40e-9, rel=1e-12)
    assert found["tau_bottom"] * factor == pytest.approx(20e-9, rel=1e-12)


def test_swapped_thresholds_are_refused():
    figures = bench_figures()
    figures["thresholds"] = {"ilow": TRUE["ihigh"], "ihigh": TRUE["ilow"]}
    with pytest.raises(fit.FitError, match="threshold"):
        fit.parameters(figures)


def test_swapped_window_is_refused():
    figures = bench_figures()
    vtoi = figures["vtoi"]
    vtoi["vcap_low"], vtoi["vcap_high"] = vtoi["vcap_high"], vtoi["vcap_low"]
    with pytest.raises(fit.FitError, match="window"):
        fit.parameters(figures)


def test_negative_delay_is_refused():
    with pytest.raises(fit.FitError, match="td_top"):
        fit.parameters(bench_figures(td_top=-30e-9))


@pytest.mark.parametrize("block,name", [("vtoi", "vsrc_low"), ("ramp", "slope_up"), ("delay", "td_bottom"),
                                        ("dac", "ichg_code63"), ("lag", "lag_top")])
def test_missing_figure_is_refused(block, name):
    figures = bench_figures()
    del figures[block][name]
    with pytest.raises(fit.FitError, match=name):
        fit.parameters(figures)


@pytest.mark.parametrize("value", ["0.7.1", "nan", "inf", None])
def test_garbled_figure_is_refused(value):
    figures = bench_figures()
    figures["vtoi"]["vcap_high"] = value
    with pytest.raises(fit.FitError, match="vcap_high"):
        fit.parameters(figures)


def test_printed_figures_are_read_and_garbled_ones_refused():
    assert model_bench.figures_of("x\nichg_code0 = 6.2e-07\nnoise\n") == {"ichg_code0": 6.2e-07}
    with pytest.raises(model_bench.ModelError):
        model_bench.figures_of("ichg_code0 = 6.2e-07x\n")


def test_code_for_interpolates_and_extrapolates_by_the_law():
    def frequency(code, a=90e-6, b=40e-9):
        return 1 / (a / (64 + code) + b)

    for a, needed in ((89.4e-6 + 40e-9 * 0, None), (70e-6, None), (120e-6, None)):
        codes = {code: frequency(code, a) for code in (0, 32, 63)}
        expected = a / (1e-6 - 40e-9) - 64
        assert model_bench.code_for(codes) == pytest.approx(expected, abs=1e-6)


def test_compiled_model_follows_its_equations(tmp_path):
    assert shutil.which("openvaf"), "openvaf is needed to compile the model"
    assert shutil.which("ngspice"), "ngspice is needed to run the model"
    parameters = fit.parameters(bench_figures())
    frequencies = model_bench.model_frequencies(tmp_path, 1.8, 27, parameters, (32,))
    assert frequencies[32] * fit.period(parameters) == pytest.approx(1.0, abs=0.003)


def test_dc_start_counts_edges_before_the_window_and_times_the_window(tmp_path):
    from conftest import square, write_wrdata

    time, clk = square(0.9e-6, 0.5, stop=model_bench.MODEL_STOP, start=0.35e-6)
    path = write_wrdata(tmp_path / model_bench.DC_START_FILE, time, **{"v(clk)": clk})
    rises, frequency = model_bench.dc_start_clock(path, 1.8)
    # rises at 0.35 us and every 0.9 us after it, up to 12 us
    assert rises == 13
    assert frequency == pytest.approx(1 / 0.9e-6, rel=1e-3)


def test_dc_start_without_a_clock_gives_no_frequency(tmp_path):
    from conftest import write_wrdata

    time = [index * 1e-8 for index in range(int(model_bench.MODEL_STOP / 1e-8) + 1)]
    path = write_wrdata(tmp_path / model_bench.DC_START_FILE, time, **{"v(clk)": [1.8] * len(time)})
    assert model_bench.dc_start_clock(path, 1.8) == (0, None)


def test_dc_start_deck_has_no_supply_ramp_and_no_uic():
    deck = model_bench.dc_start_deck(1.4, 0, ".model katro_fitted katro", "katro.osdi")
    assert "vsupply vdd 0 1.4\n" in deck
    assert "pwl" not in deck and "uic" not in deck
    # code 32: trim5 high, the rest low
    assert "vt5 trim5 0 1.4\n" in deck and "vt0 trim0 0 0\n" in deck


# the tt column of Records on the fitted model, Fitted parameters, as written on 2026-12-26
RECORDED_TT = {
    "c": 1.208e-12, "ichg_zero": 0.6196e-6, "ichg_code": 9.527e-9, "idis_zero": 0.6196e-6,
    "idis_code": 9.527e-9, "r": 438.2e3, "isink": 0.5882e-6, "v0": 0.4776, "nut": 47.5e-3,
    "ifold": 1.853e-6, "ilow": 0.3119e-6, "ihigh": 0.9323e-6, "lag_top": 20.96e-9,
    "lag_bottom": 34.81e-9, "tau_top": 4.35e-9, "tau_bottom": 1.406e-9, "sharpness": 5.0,
    "iref": 1e-6,
}


def compiled(tmp_path):
    assert shutil.which("openvaf"), "openvaf is needed to compile the model"
    assert shutil.which("ngspice"), "ngspice is needed to run the model"
    return model_bench.compile_model(tmp_path / "osdi")


def dc_start(tmp_path, vdd, parameters):
    return model_bench.model_dc_start(tmp_path / "dc", vdd, 27, parameters, compiled(tmp_path))


@pytest.mark.parametrize("vdd", [1.4, 1.8, 1.98])
def test_recorded_model_gives_its_clock_from_its_operating_point(tmp_path, vdd):
    rises, frequency = dc_start(tmp_path, vdd, RECORDED_TT)
    assert rises >= 8
    assert frequency * fit.period(RECORDED_TT) == pytest.approx(1.0, abs=0.003)


@pytest.mark.parametrize("vdd", [
    1.4, 1.8,
    pytest.param(1.98, marks=pytest.mark.xfail(
        strict=True, raises=model_bench.macro.SimulationError,
        reason="listed miss model_solver_stall: with these made-up trigger time constants of 37 and 42 ns "
               "ngspice's step falls to 6e-22 s at 1.54 us, as the trigger starts to switch")),
])
def test_synthetic_model_gives_its_clock_from_its_operating_point(tmp_path, vdd):
    parameters = fit.parameters(bench_figures())
    rises, frequency = dc_start(tmp_path, vdd, parameters)
    assert rises >= 8
    assert frequency * fit.period(parameters) == pytest.approx(1.0, abs=0.003)


def test_operating_point_of_the_compiled_model_lies_within_the_supply(tmp_path):
    card = fit.model_card(model_bench.MODEL_NAME, fit.parameters(bench_figures()))
    deck = model_bench.dc_start_deck(1.8, 27, card, compiled(tmp_path))
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    deck = deck.replace(tran, "op\nlet vcap = v(nkatro#vcap)\necho \"vcap = $&vcap\"")
    vcap = model_bench.run(deck, tmp_path / "op", "op")["vcap"]
    assert 0 < vcap < 1.8
