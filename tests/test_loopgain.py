import numpy as np
import pytest

from measure.loopgain import (bandwidth, count_margins, crossover, expected_count, lock_time,
                              phase_margin, range_limits, response)


def second_order(zeta=0.707, fn=1e6, icp=30e-6, n=28, c1=100e-12):
    """Loop values whose phase transfer is (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    wn = 2 * np.pi * fn
    return {"icp_a": icp, "r_ohm": 2 * zeta / (wn * c1), "c1_f": c1, "c2_f": 0.0,
            "kvco_hz_per_v": wn ** 2 * n * c1 / icp, "n": n, "fref_hz": None}


def second_order_bandwidth(zeta, fn):
    a = 1 + 2 * zeta ** 2
    return fn * np.sqrt(a + np.sqrt(a ** 2 + 1))


def second_order_crossover(zeta, fn):
    return fn * np.sqrt(2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 + 1))


def test_second_order_bandwidth_at_2_06_wn():
    assert bandwidth(second_order()) == pytest.approx(2.058e6, rel=2e-3)


def test_crossover_is_not_the_bandwidth():
    loop = second_order()
    assert crossover(loop) == pytest.approx(second_order_crossover(0.707, 1e6), rel=1e-4)
    assert crossover(loop) < 0.8 * bandwidth(loop)


def test_second_order_margin_closed_form():
    ratio = second_order_crossover(0.707, 1e6) / 1e6
    assert phase_margin(second_order()) == pytest.approx(np.degrees(np.arctan(2 * 0.707 * ratio)), abs=0.01)


def test_margin_with_pole_and_delay_closed_form():
    loop = {"icp_a": 30e-6, "r_ohm": 1.2e3, "c1_f": 100e-12, "c2_f": 3.3e-12,
            "kvco_hz_per_v": 24.7e9, "n": 28, "fref_hz": 250e6}
    w = 2 * np.pi * crossover(loop)
    series = loop["r_ohm"] * loop["c1_f"]
    pole = series * loop["c2_f"] / (loop["c1_f"] + loop["c2_f"])
    expected = np.degrees(np.arctan(w * series) - np.arctan(w * pole) - w / (2 * loop["fref_hz"]))
    assert phase_margin(loop) == pytest.approx(expected, abs=0.01)
    assert phase_margin({**loop, "fref_hz": None}) - phase_margin(loop) == pytest.approx(
        np.degrees(w / (2 * loop["fref_hz"])), abs=0.01)


def test_double_pump_current_moves_as_predicted():
    loop = second_order()
    doubled = {**loop, "icp_a": 2 * loop["icp_a"]}
    zeta, fn = 0.707 * np.sqrt(2), 1e6 * np.sqrt(2)
    assert bandwidth(doubled) == pytest.approx(second_order_bandwidth(zeta, fn), rel=2e-3)


def test_response_keys():
    assert set(response(second_order())) == {"bw_hz", "crossover_hz", "pm_deg"}


@pytest.mark.parametrize("change, message", [
    ({"icp_a": "thirty"}, "icp_a: not a number"),
    ({"r_ohm": -1.2e3}, "r_ohm: must be positive"),
    ({"n": float("nan")}, "n: must be finite"),
    ({"c1_f": None}, "c1_f: not a number"),
])
def test_garbled_loop_fails(change, message):
    with pytest.raises(ValueError, match=message):
        bandwidth({**second_order(), **change})


def test_missing_key_fails():
    loop = second_order()
    del loop["kvco_hz_per_v"]
    with pytest.raises(ValueError, match="missing kvco_hz_per_v"):
        response(loop)


# lock time

def test_lock_time_of_a_clean_trace():
    assert lock_time([0.0, 5.3e-6], [0, 1], 0.1e-6) == pytest.approx(5.2e-6)


def test_lock_time_takes_the_last_rise():
    assert lock_time([0.0, 3e-6, 3.5e-6, 6e-6], [0, 1, 0, 1], 1e-6) == pytest.approx(5e-6)


@pytest.mark.parametrize("times, flags, message", [
    ([0.0, 3e-6, 4e-6], [0, 1, 0], "not asserted at the end"),
    ([0.0, 3e-6], [0, "x"], "must be 0 or 1"),
    ([0.0, 3e-6], [0], "2 times against 1"),
    ([3e-6, 1e-6], [0, 1], "in order"),
    ([0.0, 0.5e-6], [0, 1], "before the release"),
])
def test_lock_time_bad_traces(times, flags, message):
    with pytest.raises(ValueError, match=message):
        lock_time(times, flags, 1e-6)


# count margins

def test_expected_count_of_a_locked_target():
    assert expected_count(7e9, 28, 250e6) == pytest.approx(64.0)
    assert expected_count(7.7e9, 28, 250e6) == pytest.approx(70.4)


def test_range_limits_follow_the_window():
    low, high = range_limits(0.35, 0.05)
    assert low == pytest.approx(48.0)
    assert high == pytest.approx(96.0)


def test_count_margins_in_both_orders():
    assert count_margins(60.0, 48.0, 96.0) == pytest.approx((12.0, 36.0))
    assert count_margins(90.0, 48.0, 96.0) == pytest.approx((42.0, 6.0))
    assert count_margins(100.0, 48.0, 96.0)[1] == pytest.approx(-4.0)


def test_count_margins_reject_swapped_limits():
    with pytest.raises(ValueError, match="not below high limit"):
        count_margins(60.0, 96.0, 48.0)
