import numpy as np
import pytest

from measure.step import step_error_pct

STEP = 400e-12


def settling(scale=1.0, cycles=100):
    k = np.arange(cycles)
    return STEP * np.exp(-k / (12 * scale)) * np.cos(k / (15 * scale))


def test_identical_trajectories_agree():
    assert step_error_pct(settling(), settling(), STEP) == 0.0


def test_known_offset_in_both_orders():
    a, b = settling(), settling() + 40e-12
    assert step_error_pct(a, b, STEP) == pytest.approx(10.0)
    assert step_error_pct(b, a, STEP) == pytest.approx(10.0)


def test_slower_loop_is_seen():
    assert step_error_pct(settling(), settling(2.0), STEP) > 20


def test_sign_of_step_does_not_matter():
    assert step_error_pct(-settling(), -settling() + 8e-12, -STEP) == pytest.approx(2.0)


@pytest.mark.parametrize("a, b, step, message", [
    (settling(), settling()[:-1], STEP, "99 cycles against 100"),
    (settling(), [0.0, float("nan")], STEP, "NaN or inf"),
    (settling(), settling(), 0.0, "must not be zero"),
    (settling(), "garbled", STEP, "not numeric"),
])
def test_bad_input_fails(a, b, step, message):
    with pytest.raises(ValueError, match=message):
        step_error_pct(a, b, step)
