import numpy as np
import pytest

from conftest import CASES, printed, write_wrdata
from benches import bench

FALL = 7e-6
BACK = 18.8e-6
STOP = BACK + bench.SETTLE_AFTER + 0.2e-6


def dipped_clock(late=None, late_period=1.0e-6, stop=STOP, step=2e-9):
    """A 1 MHz clock that stops after FALL, comes back at BACK + 2 us, and runs to stop.

    late, if given, is the time from BACK from which the periods reach 1 MHz; before it
    they are late_period long.
    """
    edges = list(np.arange(0.5e-6, FALL + 0.6e-6, 1e-6))
    moment = BACK + 2e-6
    while moment < stop:
        edges.append(moment)
        moment += late_period if late is not None and moment < BACK + late else 1e-6
    time = np.arange(0.0, stop + step / 2, step)
    value = np.zeros_like(time)
    for begin, end in zip(edges[:-1], edges[1:]):
        if end - begin < 1.5 * max(late_period, 1e-6):
            value[(time >= begin) & (time < begin + (end - begin) / 2)] = 1.8
    return time, value, np.array(edges)


def brownout_file(path, time, value, fall=FALL, back=BACK):
    columns = {"v(clk)": value, "v(nfall)": np.full_like(time, fall), "v(nback)": np.full_like(time, back)}
    return write_wrdata(path, time, **columns)


def test_settle_is_counted_from_the_supply_passing_1p4_v(corner, capsys):
    time, value, edges = dipped_clock(late=6e-6, late_period=1.1e-6)
    brownout_file(corner / "brownout.txt", time, value)
    bench.brownout_post()
    figures = printed(capsys)
    first_inside = edges[edges >= BACK + 6e-6][0]
    assert figures["settle_us"] == pytest.approx((first_inside - BACK) * 1e6, abs=0.01)
    assert figures["f_final_mhz"] == pytest.approx(1.0, rel=1e-3)


def test_a_clock_that_does_not_come_back_fails_the_row(corner, capsys):
    time, value, _ = dipped_clock(stop=BACK + 2.5e-6)
    time = np.append(time, np.arange(time[-1] + 2e-9, STOP, 2e-9))
    value = np.append(value, np.zeros(time.size - value.size))
    brownout_file(corner / "brownout.txt", time, value)
    bench.brownout_post()
    figures = printed(capsys)
    assert figures["settle_us"] > 20
    assert "f_final_mhz" not in figures


def test_a_clock_that_comes_back_and_stops_again_fails_the_row(corner, capsys):
    time, value, _ = dipped_clock()
    value[time > BACK + 15e-6] = 0.0
    brownout_file(corner / "brownout.txt", time, value)
    bench.brownout_post()
    assert printed(capsys)["settle_us"] > 20


def test_a_macro_that_did_not_run_before_the_dip_fails(corner):
    time, value, _ = dipped_clock()
    value[time < FALL + 1e-6] = 0.0
    brownout_file(corner / "brownout.txt", time, value)
    assert bench.main(["brownout"]) == 1


def test_the_running_check_needs_two_edges_in_the_span_before_the_dip():
    time, value, _ = dipped_clock()
    assert bench.running_before(time, value, 1.8, FALL)
    assert not bench.running_before(time, value, 1.8, BACK + 1.5e-6)


@pytest.mark.parametrize("fall, back", [(BACK, FALL), (FALL, STOP + 1e-6), (0.0, BACK)])
def test_dip_times_out_of_order_or_outside_the_run_fail(corner, fall, back):
    time, value, _ = dipped_clock()
    brownout_file(corner / "brownout.txt", time, value, fall=fall, back=back)
    assert bench.main(["brownout"]) == 1


def test_a_run_cut_short_of_the_settling_span_fails(corner):
    time, value, _ = dipped_clock(stop=BACK + bench.SETTLE_AFTER - 1e-6)
    brownout_file(corner / "brownout.txt", time, value)
    assert bench.main(["brownout"]) == 1


def test_missing_or_garbled_run_fails(corner):
    assert bench.main(["brownout"]) == 1
    (corner / "brownout.txt").write_text((CASES / "garbled.txt").read_text())
    assert bench.main(["brownout"]) == 1


def test_run_without_the_dip_columns_fails(corner):
    time, value, _ = dipped_clock()
    write_wrdata(corner / "brownout.txt", time, **{"v(clk)": value})
    assert bench.main(["brownout"]) == 1
