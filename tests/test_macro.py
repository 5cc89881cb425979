import threading
import time

import pytest

from benches import macro


def test_deck_saves_and_writes_the_probes():
    text = macro.deck(32, 1.8, 27, "header.spice", "cells.spice", probes=("v(xkatro.xcore.vcap)",))
    assert ".save v(clk) v(xkatro.xcore.vcap)\n" in text
    assert "wrdata clk.txt v(clk) v(xkatro.xcore.vcap)\n" in text
    plain = macro.deck(32, 1.8, 27, "header.spice", "cells.spice")
    assert ".save v(clk)\n" in plain and "wrdata clk.txt v(clk)\n" in plain


def test_deck_sets_the_code_on_the_pins():
    text = macro.deck(5, 1.8, 27, "header.spice", "cells.spice")
    assert "vtrim0 trim0_source 0 1.8\n" in text
    assert "vtrim1 trim1_source 0 0\n" in text
    assert "vtrim2 trim2_source 0 1.8\n" in text
    with pytest.raises(ValueError):
        macro.deck(64, 1.8, 27, "header.spice", "cells.spice")


def test_pool_is_bounded_by_the_cores_and_eight(monkeypatch):
    monkeypatch.delenv("KATRO_WORKERS", raising=False)
    monkeypatch.setattr(macro.os, "cpu_count", lambda: 32)
    assert macro.workers(12) == 8
    monkeypatch.setattr(macro.os, "cpu_count", lambda: 4)
    assert macro.workers(12) == 4
    assert macro.workers(2) == 2
    monkeypatch.setenv("KATRO_WORKERS", "3")
    assert macro.workers(12) == 3
    monkeypatch.setenv("KATRO_WORKERS", "three")
    with pytest.raises(macro.SimulationError):
        macro.workers(12)


def test_side_by_side_keeps_the_order_and_runs_together(monkeypatch):
    monkeypatch.setenv("KATRO_WORKERS", "4")
    running, most = [0], [0]
    lock = threading.Lock()

    def work(item):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05 * (4 - item))
        with lock:
            running[0] -= 1
        return item * 10

    assert macro.side_by_side(work, range(4)) == [0, 10, 20, 30]
    assert most[0] > 1


def test_side_by_side_fails_with_the_reason_of_a_failed_point(monkeypatch):
    monkeypatch.setenv("KATRO_WORKERS", "2")

    def work(item):
        if item == 5:
            raise macro.SimulationError("no whole clock at 1.4 V, 0 C")
        return item

    with pytest.raises(macro.SimulationError, match="1.4 V, 0 C"):
        macro.side_by_side(work, range(8))


def test_windows_hold_six_periods_at_their_slowest_frequency():
    for window in (macro.ANY_CODE, macro.NEAR_MID):
        assert window.stop_us - macro.SETTLE_US >= 6 / window.slowest_mhz - 1e-9
    assert macro.STOP_US == macro.ANY_CODE.stop_us
