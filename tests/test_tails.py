import math

import pytest

from measure.tails import log_spread, tail_count


def test_log_spread_of_known_ratios():
    # ln 2, 0 and -ln 2 about a nominal of 10
    mean, sigma, n = log_spread([20.0, 10.0, 5.0], 10.0)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(math.log(2))
    assert n == 3


def test_log_spread_mean_has_the_sign_of_the_shift():
    mean, _, _ = log_spread([11.0, 12.0, 13.0], 10.0)
    assert mean > 0
    mean, _, _ = log_spread([9.0, 8.0, 7.0], 10.0)
    assert mean < 0


def test_tail_count_on_each_side():
    assert tail_count(64.0, 0.0, 0.1, "fast") == pytest.approx(64 * math.exp(0.3))
    assert tail_count(64.0, 0.0, 0.1, "slow") == pytest.approx(64 * math.exp(-0.3))
    assert tail_count(64.0, -0.05, 0.1, "slow") == pytest.approx(64 * math.exp(-0.35))


@pytest.mark.parametrize("values, nominal", [([1.0, 2.0], 1.0), ([1.0, -2.0, 3.0], 1.0), ([1.0, 2.0, 3.0], 0.0),
                                             ([1.0, float("nan"), 3.0], 1.0), (["a", 2.0, 3.0], 1.0)])
def test_garbled_spread_input_fails(values, nominal):
    with pytest.raises(ValueError):
        log_spread(values, nominal)


def test_garbled_tail_input_fails():
    with pytest.raises(ValueError):
        tail_count(64.0, 0.0, -0.1, "fast")
    with pytest.raises(ValueError):
        tail_count(64.0, 0.0, 0.1, "up")
