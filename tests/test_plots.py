import numpy as np
import pytest

from conftest import square
from benches import plots

# tests/cases/codes.csv follows the trim law with B = 40 ns, and A set so that tt, ss and ff
# reach 1 MHz at codes 25, 46 and 6
LAW_CODES = {"tt": 25, "ss": 46, "ff": 6}


@pytest.fixture
def codes(cases):
    return cases / "codes.csv"


def rewritten(tmp_path, codes, change):
    lines = codes.read_text().splitlines()
    path = tmp_path / "codes.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_codes_are_read_per_corner(codes):
    frequencies = plots.read_codes(codes)
    assert sorted(frequencies) == sorted(plots.CORNERS)
    for corner, code in LAW_CODES.items():
        assert len(frequencies[corner]) == 64
        assert frequencies[corner][code] == pytest.approx(1.0, abs=1e-6)
        assert plots.target_code(frequencies[corner]) == pytest.approx(code, abs=1e-3)


def test_codes_plot_is_a_small_png(codes, tmp_path):
    from PIL import Image

    path = plots.draw_codes(codes, tmp_path / "codes.png")
    assert path.stat().st_size < plots.MOST_BYTES
    with Image.open(path) as image:
        assert image.format == "PNG"
        assert image.size == (600, 350)


def test_missing_codes_file_fails_clearly(tmp_path):
    missing = tmp_path / "model" / "codes.csv"
    with pytest.raises(plots.PlotError, match="is missing.*make plots-transistor"):
        plots.draw_codes(missing, tmp_path / "codes.png")
    assert not (tmp_path / "codes.png").exists()


def test_missing_codes_plot_fails_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "CODES_CSV", tmp_path / "codes.csv")
    monkeypatch.setitem(plots.DRAWINGS, "codes", lambda: plots.draw_codes(plots.CODES_CSV, tmp_path / "codes.png"))
    assert plots.main(["codes"]) == 1
    assert "no plot of codes" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["corner,code,frequency", *lines[1:]], "header"),
    (lambda lines: [line for line in lines if not line.startswith("ss,")], "64 codes missing at ss"),
    (lambda lines: [line for line in lines if not line.startswith("ff,17,")], "1 codes missing at ff, first 17"),
    (lambda lines: [*lines, "tt,3,0.8"], "appears twice"),
    (lambda lines: [*lines, "sf,3,0.8"], "corner 'sf'"),
    (lambda lines: [*lines, "tt,64,0.8"], "outside 0 to 63"),
    (lambda lines: [line.replace("tt,5,", "tt,five,") for line in lines], "unreadable row"),
    (lambda lines: [line if not line.startswith("tt,9,") else "tt,9,-1" for line in lines], "not a positive"),
    (lambda lines: [line if not line.startswith("tt,9,") else "tt,9,nan" for line in lines], "not a positive"),
])
def test_damaged_codes_file_fails(codes, tmp_path, change, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_codes(rewritten(tmp_path, codes, change))


def test_target_code_outside_the_range_is_none():
    frequencies = np.linspace(1.1, 1.5, 64)
    assert plots.target_code(frequencies) is None


def test_two_periods_from_the_end_of_the_window():
    time, clock = square(1e-6, 0.5, cycles=19, start=0.5e-6)
    start, stop = plots.two_periods(time, clock, 1.8)
    assert stop - start == pytest.approx(2e-6, rel=1e-3)
    assert stop == pytest.approx(time[-1] - 1e-6, abs=5e-9)


def test_two_periods_need_three_edges():
    time, clock = square(1e-6, 0.5, cycles=12, start=0.5e-6)
    with pytest.raises(plots.PlotError, match="3 needed"):
        plots.two_periods(time, clock, 1.8)


def triangle(swing, slope_up, slope_down, cycles=4, step=1e-9):
    rise, fall = swing / slope_up, swing / slope_down
    corners = np.arange(2 * cycles + 1)
    moments = np.cumsum([0.0] + [rise, fall] * cycles)
    levels = np.where(corners % 2 == 0, 0.6, 0.6 + swing)
    time = np.arange(0.0, moments[-1], step)
    return time, np.interp(time, moments, levels)


def test_period_split_by_the_law():
    # A = 80 us, B = 40 ns: 0.9389 us at code 25 and 0.6699 us at code 63
    a, b = 80e-6, 40e-9
    first, second = (25, a / 89 + b), (63, a / 127 + b)
    time, vcap = triangle(0.32, 0.7e6, 0.64e6)
    terms = plots.period_terms(first, second, time, vcap)
    assert terms["delay_time"] == pytest.approx(b, rel=1e-9)
    assert terms["ramp_time"] == pytest.approx(a / 89, rel=1e-9)
    assert terms["ramp_time"] + terms["delay_time"] == pytest.approx(first[1], rel=1e-12)
    assert terms["slope_up"] == pytest.approx(0.7e6, rel=1e-3)
    assert terms["slope_down"] == pytest.approx(0.64e6, rel=1e-3)
    window = (a / 89) / (1 / 0.7e6 + 1 / 0.64e6)
    assert terms["window"] == pytest.approx(window, rel=1e-3)
    assert terms["swing"] == pytest.approx(0.32, rel=1e-3)
    assert terms["overshoot"] == pytest.approx(0.32 - window, rel=1e-2)


def test_period_split_needs_both_ramps():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(plots.PlotError, match="no rising or no falling ramp"):
        plots.period_terms((25, 1e-6), (63, 0.7e-6), time, 0.6 + 0.3e6 * time)


def test_vcap_probe_on_the_schematic_and_the_extraction(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt katro_ramp vdd vss ichg idis up upb vcap\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt katro_core vdd vss clk\nc1 vcap vss 1p\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt katro_core vdd vss clk\nc1 xramp_vcap vss 1p\n.ends\n")
    assert plots.vcap_probe(schematic) == "v(xkatro.xcore.vcap)"
    assert plots.vcap_probe(extracted) == "v(xkatro.xcore.vcap)"
    with pytest.raises(plots.PlotError, match="no net named vcap"):
        plots.vcap_probe(flat)


def test_printed_figures_and_a_missing_one(tmp_path, monkeypatch):
    folder = tmp_path / "waveform" / "spec" / "waveform" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("f_mhz = 1.00304\nnote = none\nduty_pct = 49.8095\n")
    monkeypatch.setattr(plots, "BUILD", tmp_path)
    figures = plots.bench_figures("waveform", ["f_mhz", "duty_pct"])
    assert figures == {"f_mhz": pytest.approx(1.00304), "duty_pct": pytest.approx(49.8095)}
    with pytest.raises(plots.PlotError, match="no figure jitter_pct"):
        plots.bench_figures("waveform", ["f_mhz", "jitter_pct"])


def test_unsimulated_plot_has_no_run_record(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "BUILD", tmp_path)
    with pytest.raises(plots.PlotError, match="has not been simulated"):
        plots.run_caption("temperature")
