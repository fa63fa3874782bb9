import math

import pytest

import numpy as np

from measure.tails import log_spread, tail_count, tail_count_error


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


def test_tail_count_error_of_thirty_seeds():
    # finding 36's figure: 0.43 sigma of the log spread, so 8.68 counts at 100 counts and sigma 0.2
    assert tail_count_error(100.0, 0.2, 30) == pytest.approx(100 * 0.2 * math.sqrt(1 / 30 + 9 / 58), rel=1e-12)
    assert tail_count_error(100.0, 0.2, 30) == pytest.approx(8.683, abs=1e-3)
    assert tail_count_error(50.0, 0.2, 30) == pytest.approx(tail_count_error(100.0, 0.2, 30) / 2)


def test_tail_count_error_against_synthetic_draws():
    # m + 3 s of 30 normal logs of known sigma, redrawn 4000 times
    rng = np.random.default_rng(36)
    draws = rng.normal(0.0, 0.2, size=(4000, 30))
    tails = draws.mean(axis=1) + 3 * draws.std(axis=1, ddof=1)
    assert tails.std() == pytest.approx(tail_count_error(1.0, 0.2, 30), rel=0.05)


@pytest.mark.parametrize("count, sigma, seeds", [(0.0, 0.2, 30), (100.0, -0.1, 30), (100.0, 0.2, 2),
                                                 (100.0, 0.2, 29.5), ("many", 0.2, 30), (100.0, float("nan"), 30)])
def test_garbled_tail_error_input_fails(count, sigma, seeds):
    with pytest.raises(ValueError):
        tail_count_error(count, sigma, seeds)
