import numpy as np
import pytest

from conftest import write_wrdata
from benches import bench

VDD = 1.98
START, STOP = 4.5e-6, 11.5e-6
PERIOD = 0.73e-6


def oscillator(period=PERIOD, clock_period=None, phase=0.5, glitch=None, stalled=False,
               step=1e-9, edge=2e-9, stop=STOP):
    """vcap's triangle from 0.6 to 0.95 V and a clk that rises `phase` of a cycle after its bottom.

    glitch = (low, high) drops clk low from `low` to `high` seconds after each rise, which
    gives a second rising edge `high` after the real one.
    """
    time = np.arange(0.0, stop + step / 2, step)
    ramp = np.mod(time, period) / period
    vcap = 0.6 + 0.35 * np.where(ramp < 0.5, 2 * ramp, 2 - 2 * ramp)
    clock_period = clock_period or period
    since = np.mod(time - phase * period, clock_period)
    clk = VDD * np.clip(np.minimum(since, clock_period / 2 - since) / edge, 0, 1)
    if glitch is not None:
        low, high = glitch
        dip = (since >= low) & (since < high)
        clk = np.where(dip, 0.0, clk)
    if stalled:
        clk = np.zeros_like(time)
    return time, clk, vcap


def measure(time, clk, vcap):
    return bench.clean_clock(time, clk, vcap, VDD, START, STOP)


def test_clean_clock_reads_its_frequency():
    result = measure(*oscillator())
    assert result.clean
    assert result.frequency == pytest.approx(1 / PERIOD, rel=1e-3)
    assert result.ramp_frequency == pytest.approx(1 / PERIOD, rel=1e-3)
    assert result.ramp_cycles >= 8
    assert result.extra_edges == 0
    assert result.shortest_pulse == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("factor", [2, 0.5])
def test_clock_at_another_frequency_than_the_ramp_is_not_clean(factor):
    result = measure(*oscillator(clock_period=PERIOD / factor))
    assert not result.clean
    assert result.frequency == pytest.approx(factor / PERIOD, rel=1e-2)
    assert abs(result.frequency * PERIOD - 1) > 0.4


def test_second_rising_edge_is_counted():
    time, clk, vcap = oscillator(glitch=(30e-9, 80e-9))
    result = measure(time, clk, vcap)
    assert not result.clean
    assert result.extra_edges >= result.ramp_cycles >= 8
    assert result.shortest_pulse < 0.1


def test_stalled_clock_with_running_ramp_is_not_clean():
    result = measure(*oscillator(stalled=True))
    assert not result.clean
    assert result.ramp_cycles >= 8
    assert np.isnan(result.frequency)


def test_flat_vcap_is_no_ramp():
    time, clk, vcap = oscillator()
    result = measure(time, clk, np.full_like(vcap, 1.97) + 1e-4 * np.sin(time * 1e8))
    assert not result.clean
    assert result.ramp_cycles == 0


def test_ramp_that_stops_in_the_window_is_not_clean():
    time, clk, vcap = oscillator()
    late = time > 8e-6
    result = measure(time, np.where(late, 0.0, clk), np.where(late, 1.97, vcap))
    assert not result.clean


@pytest.mark.parametrize("phase", [0.0, 0.25, 0.5, 0.9])
def test_clock_in_any_phase_to_vcap_is_clean(phase):
    result = measure(*oscillator(phase=phase))
    assert result.clean
    assert result.extra_edges == 0


def write_run(folder, time, clk, vcap):
    columns = {"v(clk)": clk, bench.CLEAN_VCAP: vcap,
               "v(nstart)": np.full_like(time, START), "v(nstop)": np.full_like(time, STOP)}
    return write_wrdata(folder / "clean.txt", time, **columns)


def run_post(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return bench.main(["clean"])


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *oscillator())
    assert run_post(tmp_path, monkeypatch) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["clean"] == 1
    assert printed["extra_edges"] == 0
    assert printed["f_mhz"] == pytest.approx(1e-6 / PERIOD, rel=1e-3)
    assert printed["shortest_pulse_pct"] == pytest.approx(50, abs=1)


def test_post_gives_zero_for_a_stalled_clock(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *oscillator(stalled=True))
    assert run_post(tmp_path, monkeypatch) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["clean"] == 0
    assert "f_mhz" not in printed


def test_post_counts_second_edges(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, *oscillator(glitch=(30e-9, 80e-9)))
    assert run_post(tmp_path, monkeypatch) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["clean"] == 0
    assert printed["extra_edges"] >= 8


def cut(path, keep):
    text = path.read_text()
    path.write_text(text[:int(len(text) * keep)])


@pytest.mark.parametrize("keep", [0.7, None])
def test_truncated_run_fails(tmp_path, monkeypatch, capsys, keep):
    path = write_run(tmp_path, *oscillator())
    if keep is None:
        # cut at a line's end, so only the missing end of the window shows it
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:len(lines) * 3 // 4]))
    else:
        cut(path, keep)
    assert run_post(tmp_path, monkeypatch) == 1
    assert "clean =" not in capsys.readouterr().out


def test_garbled_run_fails(tmp_path, monkeypatch, capsys):
    path = write_run(tmp_path, *oscillator())
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = lines[500].replace("e-", "#-", 1)
    path.write_text("".join(lines))
    assert run_post(tmp_path, monkeypatch) == 1
    assert "clean =" not in capsys.readouterr().out


def test_missing_run_and_missing_vcap_fail(tmp_path, monkeypatch):
    assert run_post(tmp_path, monkeypatch) == 1
    time, clk, _ = oscillator()
    write_wrdata(tmp_path / "clean.txt", time, **{"v(clk)": clk, "v(nstart)": np.full_like(time, START),
                                                  "v(nstop)": np.full_like(time, STOP)})
    assert run_post(tmp_path, monkeypatch) == 1
