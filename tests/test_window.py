import pytest

from measure.window import middle, window


def test_window_at_each_corner_supply():
    assert window(0.7) == pytest.approx((0.25, 0.415))
    assert window(0.665) == pytest.approx((0.25, 0.38))
    assert window(0.735) == pytest.approx((0.25, 0.45))


def test_top_follows_the_supply_and_bottom_does_not():
    low, high = window(0.665), window(0.735)
    assert high[1] - low[1] == pytest.approx(0.07)
    assert high[0] == low[0]


def test_middle():
    assert middle(0.7) == pytest.approx(0.3325)


@pytest.mark.parametrize("vdd", [0.5, 0.53, "x", None, float("nan")])
def test_a_supply_with_no_window_or_no_number_fails(vdd):
    with pytest.raises(ValueError):
        window(vdd)
