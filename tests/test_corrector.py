import numpy as np
import pytest

from measure.corrector import cycle_mean, end_drift, hold_point, trim_for, trim_steps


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


# mean over whole cycles

def trapezoid(duty, period=250e-12, edge=25e-12, high=0.7, cycles=6, step=0.25e-12):
    """Linear edges centred on each crossing of high / 2, so the mean is exactly duty * high."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((duty * period + edge / 2 - phase) / edge, 0, 1)
    wrapped = np.clip((phase - (period - edge / 2)) / edge, 0, 1)
    return time + 10e-12, high * np.maximum(np.minimum(rise, fall), wrapped)


@pytest.mark.parametrize("duty", [0.3, 0.62])
def test_cycle_mean_of_a_known_wave(duty):
    time, value = trapezoid(duty)
    assert cycle_mean(time, value, 0.35) == pytest.approx(0.7 * duty, rel=1e-3)


def test_cycle_mean_is_not_the_duty_of_a_wave_with_another_swing():
    time, value = trapezoid(0.4, high=0.35)
    assert cycle_mean(time, value, 0.175) == pytest.approx(0.14, rel=1e-3)


def test_cycle_mean_of_a_stuck_or_garbled_wave_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="rising edges"):
        cycle_mean(time, np.full(101, 0.7), 0.35)
    time, value = trapezoid(0.5)
    value[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        cycle_mean(time, value, 0.35)
    time, value = trapezoid(0.5)
    with pytest.raises(ValueError, match="samples against"):
        cycle_mean(time[:-1], value, 0.35)


# hold point

# out's mean falls 0.8 V a volt of trim through 0.36 V at 0.35 V, and the transfer rests at
# 0.35 + 30 (mean - 0.352), so they meet at 0.3596 V and 0.35232 V
TRANSFER_MEANS = np.linspace(0.34, 0.36, 41)
TRANSFER_TRIMS = 0.35 + 30 * (TRANSFER_MEANS - 0.352)


def line(trim):
    return (trim, 0.36 - 0.8 * (trim - 0.35))


@pytest.mark.parametrize("trims", [(0.33, 0.37), (0.37, 0.33), (0.30, 0.32), (0.39, 0.38), (0.33, 0.34, 0.37)])
def test_hold_point_of_a_known_line(trims):
    trim, mean = hold_point([line(trim) for trim in trims], TRANSFER_MEANS, TRANSFER_TRIMS)
    assert trim == pytest.approx(0.3596, abs=1e-6)
    assert mean == pytest.approx(0.35232, abs=1e-6)


def test_hold_point_stays_inside_its_bracket_on_a_bent_curve():
    def bent(trim):
        return (trim, 0.36 - 0.8 * (trim - 0.35) + 4 * (trim - 0.35) ** 2)

    # the two newest lie on one side of the hold point
    readings = [bent(0.30), bent(0.40), bent(0.39), bent(0.385)]
    trim, _ = hold_point(readings, TRANSFER_MEANS, TRANSFER_TRIMS)
    assert 0.30 <= trim <= 0.385
    exact = 0.35 + np.roots([4, -0.8 - 1 / 30, 0.36 - 0.352])
    exact = exact[(exact > 0.3) & (exact < 0.4)][0]
    for _ in range(6):
        readings.append(bent(trim))
        trim, _ = hold_point(readings, TRANSFER_MEANS, TRANSFER_TRIMS)
    assert trim == pytest.approx(exact, abs=1e-5)


def test_hold_point_rejects_bad_input():
    with pytest.raises(ValueError, match="at least 2"):
        hold_point([line(0.33)], TRANSFER_MEANS, TRANSFER_TRIMS)
    # out rising with trim gives positive feedback
    with pytest.raises(ValueError, match="do not fall"):
        hold_point([(0.30, 0.34), (0.32, 0.35)], TRANSFER_MEANS, TRANSFER_TRIMS)
    with pytest.raises(ValueError, match="rises with trim"):
        hold_point([(0.33, 0.30), (0.37, 0.40)], TRANSFER_MEANS, TRANSFER_TRIMS)
    with pytest.raises(ValueError, match="falls somewhere"):
        hold_point([line(0.33), line(0.37)], TRANSFER_MEANS, TRANSFER_TRIMS[::-1])
    with pytest.raises(ValueError, match="outside the sense transfer"):
        hold_point([line(0.65), line(0.37)], TRANSFER_MEANS, TRANSFER_TRIMS)
    with pytest.raises(ValueError, match="not a number"):
        hold_point([line(0.33), (0.37, None)], TRANSFER_MEANS, TRANSFER_TRIMS)
