import numpy as np
import pytest

from measure.corrector import end_drift, trim_for, trim_steps


def test_trim_for_a_known_line_in_both_orders():
    # duty falls 1.25% per 10 mV of trim, 52.5% at 0.35 V
    assert trim_for((0.35, 52.5), (0.39, 47.5), 50.0) == pytest.approx(0.37)
    assert trim_for((0.39, 47.5), (0.35, 52.5), 50.0) == pytest.approx(0.37)
    assert trim_for((0.35, 47.5), (0.39, 52.5), 50.0) == pytest.approx(0.37)


def test_trim_for_rejects_bad_points():
    with pytest.raises(ValueError, match="both points"):
        trim_for((0.35, 52.5), (0.35, 47.5), 50.0)
    with pytest.raises(ValueError, match="no effect"):
        trim_for((0.35, 52.5), (0.39, 52.5), 50.0)
    with pytest.raises(ValueError, match="not a number"):
        trim_for((0.35, None), (0.39, 47.5), 50.0)


def test_trim_steps_halve_down_to_the_least():
    # 37.5% at -125%/V asks for -0.1 V, the most allowed
    assert trim_steps(37.5, -125.0, 0.02, 0.1) == pytest.approx([-0.1, -0.05, -0.025, -0.02])
    # 55% asks for +0.04 V
    assert trim_steps(55.0, -125.0, 0.02, 0.1) == pytest.approx([0.04, 0.02])
    # a huge error is clamped, a small one starts at the least
    assert trim_steps(99.0, -125.0, 0.02, 0.1)[0] == pytest.approx(0.1)
    assert trim_steps(49.9, -125.0, 0.02, 0.1) == pytest.approx([-0.02])
    assert trim_steps(50.1, -125.0, 0.02, 0.1) == pytest.approx([0.02])


def test_trim_steps_follow_the_sign_of_the_sensitivity():
    assert trim_steps(45.0, 125.0, 0.02, 0.1) == pytest.approx([0.04, 0.02])
    assert trim_steps(45.0, -125.0, 0.02, 0.1) == pytest.approx([-0.04, -0.02])


def test_trim_steps_reject_bad_input():
    with pytest.raises(ValueError, match="not a number"):
        trim_steps(None, -125.0, 0.02, 0.1)
    with pytest.raises(ValueError, match="zero"):
        trim_steps(40.0, 0.0, 0.02, 0.1)
    with pytest.raises(ValueError, match="least <= most"):
        trim_steps(40.0, -125.0, 0.1, 0.02)
    with pytest.raises(ValueError, match="least <= most"):
        trim_steps(40.0, -125.0, 0.0, 0.1)


def ramp(slope, cycles=40, period=0.25e-9, start=50.0):
    times = period * np.arange(1, cycles + 1)
    return times, start + slope * times / 1e-9


def test_drift_of_a_ramp_has_its_sign():
    times, duties = ramp(0.2)
    # spans of 0.9 ns hold the cycles ending 9.25 to 10 ns and 8.25 to 9 ns
    level, drift = end_drift(times, duties, 0.9e-9)
    assert drift == pytest.approx(0.2, rel=1e-6)
    assert level == pytest.approx(51.925)
    assert end_drift(*ramp(-0.2), 0.9e-9)[1] == pytest.approx(-0.2, rel=1e-6)


def test_settled_record_has_no_drift():
    times, duties = ramp(0.0)
    assert end_drift(times, duties, 1e-9) == pytest.approx((50.0, 0.0))


def test_drift_rejects_short_or_garbled_records():
    times, duties = ramp(0.1, cycles=6)
    with pytest.raises(ValueError, match="under two spans"):
        end_drift(times, duties, 1e-9)
    with pytest.raises(ValueError, match="NaN"):
        end_drift([1e-9, 2e-9, 3e-9], [50.0, np.nan, 50.0], 1e-9)
    with pytest.raises(ValueError, match="samples against"):
        end_drift([1e-9, 2e-9, 3e-9], [50.0, 50.0], 1e-9)
