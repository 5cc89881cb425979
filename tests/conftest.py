import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

CASES = Path(__file__).resolve().parent / "cases"


def square(period, duty, vdd=1.8, stop=None, cycles=12, edge=2e-9, step=1e-9, start=0.3e-6):
    """A clock with finite edges, sampled as ngspice would write it."""
    stop = stop if stop is not None else start + cycles * period
    time = np.arange(0.0, stop + step / 2, step)
    phase = np.mod(time - start, period)
    value = np.where(phase < duty * period, vdd, 0.0)
    rise = phase < edge
    fall = (phase >= duty * period) & (phase < duty * period + edge)
    value = np.where(rise, vdd * phase / edge, value)
    value = np.where(fall, vdd * (1 - (phase - duty * period) / edge), value)
    value = np.where(time < start, 0.0, value)
    return time, value


def write_wrdata(path, time, scale="time", **columns):
    names = [scale] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<18}" for name in names) + "\n")
        for index, moment in enumerate(time):
            values = [moment] + [columns[name][index] for name in columns]
            handle.write(" ".join(f"{value: .10e}" for value in values) + "\n")
    return path


def printed(capsys):
    """The figures that a bench printed as name = number."""
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """A bench's run folder at 1.8 V."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path
