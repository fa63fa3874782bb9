import numpy as np
import pytest

from measure.tuning import overlaps_pct, zero_intercept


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
