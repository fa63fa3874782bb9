import numpy as np
import pytest

from measure.tuning import local_slope, next_control, overlaps_pct, ratio_extremes, zero_intercept


def test_overlap_of_scaled_bands():
    # each band 2 to 4 units scaled by 1.5: the next one spans 3 to 6, shares 1 of its 3
    bottom = np.array([2.0, 3.0, 4.5])
    top = np.array([4.0, 6.0, 9.0])
    assert overlaps_pct(bottom, top) == pytest.approx([100 / 3, 100 / 3])


def test_overlap_uses_wider_band_in_both_orders():
    narrow_first = overlaps_pct([2.0, 3.0], [4.0, 7.0])
    wide_first = overlaps_pct([3.0, 2.0], [7.0, 4.0])
    assert narrow_first == pytest.approx([25.0])
    assert wide_first == pytest.approx([25.0])


def test_disjoint_bands_read_negative():
    assert overlaps_pct([2.0, 5.0], [4.0, 7.0]) == pytest.approx([-50.0])


def test_swapped_code_shows_as_gap():
    bottom = np.array([2.0, 6.0, 3.0])
    top = np.array([4.0, 12.0, 6.0])
    result = overlaps_pct(bottom, top)
    assert result[0] < 0
    assert result.min() == pytest.approx(-100 / 3)


def test_stopped_band_reads_as_gap():
    # code 1 stopped at the bottom and crawling at the top: far below code 0
    assert overlaps_pct([4.0, 0.0], [8.0, 1.0]) == pytest.approx([-75.0])


def test_overlap_rejects_bad_input():
    with pytest.raises(ValueError, match="bands against"):
        overlaps_pct([1.0, 2.0], [2.0, 3.0, 4.0])
    with pytest.raises(ValueError, match="negative"):
        overlaps_pct([-1.0, 2.0], [2.0, 3.0])
    with pytest.raises(ValueError, match="NaN"):
        overlaps_pct([np.nan, 2.0], [2.0, 3.0])
    with pytest.raises(ValueError, match="at least 2"):
        overlaps_pct([1.0], [2.0])
    with pytest.raises(ValueError, match="zero width"):
        overlaps_pct([2.0, 2.0], [2.0, 2.0])


def test_zero_intercept_known_line():
    # f = 25 GHz/V * (vc - 0.08 V)
    assert zero_intercept(0.25, 4.25, 0.45, 9.25) == pytest.approx(0.08)


def test_zero_intercept_negative_side():
    assert zero_intercept(0.25, 10.0, 0.45, 12.0) == pytest.approx(-0.75)


def test_zero_intercept_rejects_bad_input():
    with pytest.raises(ValueError, match="must lie above"):
        zero_intercept(0.45, 9.25, 0.25, 4.25)
    with pytest.raises(ValueError, match="flat"):
        zero_intercept(0.25, 5.0, 0.45, 5.0)
    with pytest.raises(ValueError, match="not a number"):
        zero_intercept("x", 5.0, 0.45, 6.0)


# steps toward a target, on the line f = 20 GHz/V (vc - 0.1 V)

def step(points, target=5e9, intercept=0.1):
    return next_control(points, target, 0.25, 0.45, intercept, 0.1)


def test_step_from_one_point_follows_the_guessed_intercept():
    assert step([(0.30, 4e9)]) == pytest.approx(0.35)
    assert step([(0.30, 4e9)], intercept=0.0) == pytest.approx(0.375)
    assert step([(0.40, 6e9)]) == pytest.approx(0.35)


def test_step_from_two_points_takes_the_secant():
    assert step([(0.30, 4e9), (0.32, 4.4e9)], intercept=0.0) == pytest.approx(0.35)


def test_bracketed_step_in_both_orders():
    assert step([(0.30, 4e9), (0.40, 6e9)]) == pytest.approx(0.35)
    assert step([(0.40, 6e9), (0.30, 4e9)]) == pytest.approx(0.35)


def test_step_is_limited():
    assert step([(0.30, 2e9)], target=6e9) == pytest.approx(0.40)
    assert step([(0.30, 0.0)]) == pytest.approx(0.40)


def test_target_beyond_a_run_window_end_reads_none():
    assert step([(0.25, 6e9)]) is None
    assert step([(0.45, 3e9)]) is None


def test_step_rejects_bad_input():
    with pytest.raises(ValueError, match="none run"):
        step([])
    with pytest.raises(ValueError, match="negative"):
        step([(0.30, -4e9)])
    with pytest.raises(ValueError, match="must lie above"):
        next_control([(0.30, 4e9)], 5e9, 0.45, 0.25, 0.1, 0.1)


# local slope

CURVE = [(0.30, 4e9), (0.32, 4.4e9), (0.40, 7e9)]


def test_slope_of_the_nearest_pair_in_both_orders():
    assert local_slope(CURVE, 0.31, 0.02) == pytest.approx(20e9)
    assert local_slope(CURVE[::-1], 0.31, 0.02) == pytest.approx(20e9)
    assert local_slope([(0.30, 4e9), (0.32, 3.6e9)], 0.31, 0.02) == pytest.approx(-20e9)


def test_slope_rejects_distant_or_missing_points():
    with pytest.raises(ValueError, match="beyond"):
        local_slope(CURVE, 0.31, 0.005)
    with pytest.raises(ValueError, match="need 2"):
        local_slope([(0.30, 4e9)], 0.30, 0.02)
    with pytest.raises(ValueError, match="same vc"):
        local_slope([(0.30, 4e9), (0.30, 4.1e9)], 0.30, 0.02)
    with pytest.raises(ValueError, match="not a number"):
        local_slope([(0.30, "x"), (0.32, 4.4e9)], 0.31, 0.02)


def test_ratio_extremes_in_both_orders():
    assert ratio_extremes([10.0, 20.0, 13.0], 10.0) == pytest.approx((1.0, 2.0))
    assert ratio_extremes([13.0, 20.0, 10.0], 10.0) == pytest.approx((1.0, 2.0))


def test_ratio_extremes_reject_bad_input():
    with pytest.raises(ValueError, match="must not be zero"):
        ratio_extremes([1.0], 0.0)
    with pytest.raises(ValueError, match="at least 1"):
        ratio_extremes([], 1.0)
