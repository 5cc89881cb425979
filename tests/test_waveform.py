import numpy as np
import pytest

from conftest import square, write_wrdata
from katro_trim import waveform


def test_reads_columns_by_name(tmp_path):
    time, value = square(1e-6, 0.5, cycles=3)
    path = write_wrdata(tmp_path / "clk.txt", time, **{"v(clk)": value})
    data = waveform.load(path, stop=time[-1])
    assert np.allclose(data["time"], time)
    assert np.allclose(data["v(clk)"], value)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "no_header.txt"])
def test_damaged_file_fails(cases, name):
    with pytest.raises(waveform.WaveformError):
        waveform.load(cases / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no waveform file"):
        waveform.load(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(waveform.WaveformError):
        waveform.load(tmp_path / "empty.txt")


def test_run_cut_short_fails(tmp_path):
    time, value = square(1e-6, 0.5, cycles=3)
    path = write_wrdata(tmp_path / "clk.txt", time, **{"v(clk)": value})
    with pytest.raises(waveform.WaveformError, match="time ends at"):
        waveform.load(path, stop=2 * time[-1])


def test_time_running_backwards_fails(tmp_path):
    time, value = square(1e-6, 0.5, cycles=3)
    time = time.copy()
    time[40], time[41] = time[41], time[40]
    path = write_wrdata(tmp_path / "clk.txt", time, **{"v(clk)": value})
    with pytest.raises(waveform.WaveformError, match="backwards"):
        waveform.load(path)


def test_other_scale_is_read_by_name(tmp_path):
    sweep = np.linspace(0.3, 1.3, 51)
    path = write_wrdata(tmp_path / "sweep.txt", sweep, scale="v-sweep", **{"v(a)": sweep * 2})
    data = waveform.load(path, stop=1.3, scale="v-sweep")
    assert np.allclose(data["v(a)"], 2 * data["v-sweep"])
    with pytest.raises(waveform.WaveformError, match="time"):
        waveform.load(path)
