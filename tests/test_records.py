import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings
import mismatch


def test_crossings_read_every_printed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
                   "vcap_lo             =  6.629753e-01\n"
                   "swing_mv = 321.252\n"
                   "swing_mv = 300.5\n"
                   "note = none\n")
    figures = crossings.printed(log)
    assert figures["vcap_lo"] == pytest.approx((0.6629753,))
    assert figures["swing_mv"] == pytest.approx((300.5, 321.252))
    assert "note" not in figures and "TEMP" not in figures


def test_a_missing_figure_or_one_out_of_bounds_misses():
    inside = {"bias": {"ibias_ua": (0.3,), "start_us": (2.0,), "iref_supply_pct": (-0.1, 0.2)}}
    assert crossings.misses(inside, "bias") == []
    late = {"bias": {"ibias_ua": (0.3,), "start_us": (5.1,), "iref_supply_pct": (0.1,)}}
    assert crossings.misses(late, "bias") == ["start_us"]
    assert crossings.misses({"bias": {"ibias_ua": (0.3,)}}, "bias") == ["start_us", "iref_supply_pct"]
    spread = {"bias": {"ibias_ua": (0.3,), "start_us": (2.0,), "iref_supply_pct": (-0.6, 0.2)}}
    assert crossings.misses(spread, "bias") == ["iref_supply_pct"]


def test_mismatch_reads_a_sample_from_both_logs(tmp_path):
    folder = tmp_path / "spec" / "osc" / "ff_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("power_uw            =  4.235050e+01 from=  1.2e-05 to=  2.5e-05\n")
    (folder / "post.log").write_text("oscillates = 1\nmargin_codes = -4.90224\n")
    stopped = tmp_path / "spec" / "osc" / "ff_sample_2"
    stopped.mkdir(parents=True)
    (stopped / "post.log").write_text("oscillates = 0\n")
    samples = mismatch.collect(tmp_path, "ff", 3)
    assert samples[1] == {"power_uw": pytest.approx(42.3505), "oscillates": 1, "margin_codes": pytest.approx(-4.90224)}
    assert samples[2] == {"oscillates": 0}
    assert 3 not in samples


def test_mismatch_spread_is_a_share_of_the_mean():
    assert mismatch.spread_pct([0.9, 1.0, 1.1]) == pytest.approx(10.0)
    assert mismatch.spread_pct([1.1, 0.9, 1.0]) == pytest.approx(10.0)
    assert mismatch.spread_pct([2.0, 2.2]) == pytest.approx(0.1414214 / 2.1 * 100)
    assert mismatch.spread_pct([1.0]) == 0.0


def test_mismatch_reads_the_samples_of_a_seed(tmp_path):
    for index in (70001, 70002):
        folder = tmp_path / "spec" / "osc" / f"ss_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"oscillates = 1\nf_mhz = {index / 1e5}\n")
    assert mismatch.collect(tmp_path, "ss", 2) == {}
    samples = mismatch.collect(tmp_path, "ss", 2, seed=7)
    assert sorted(samples) == [70001, 70002]
    assert samples[70002]["f_mhz"] == pytest.approx(0.70002)
