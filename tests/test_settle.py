import numpy as np
import pytest

from measure.settle import value_at, worst_abs, worst_error_pct

TAU = 200e-9
FINAL = 0.33


def charging(stop=2e-6, step=1e-9):
    """vc charging toward FINAL from zero with time constant TAU."""
    t = np.arange(0, stop + step / 2, step)
    return t, FINAL * (1 - np.exp(-t / TAU))


# value at a time

def test_value_at_interpolates():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.2, 0.6])
    assert value_at(t, v, 1e-9) == pytest.approx(0.2)
    assert value_at(t, v, 1.5e-9) == pytest.approx(0.4)
    assert value_at(t, v, 0.25e-9) == pytest.approx(0.05)


def test_value_at_on_a_charging_curve():
    t, v = charging()
    assert value_at(t, v, TAU) == pytest.approx(FINAL * (1 - np.exp(-1)), rel=1e-5)


def test_value_at_outside_the_record_fails():
    t, v = charging()
    with pytest.raises(ValueError, match="outside the record"):
        value_at(t, v, 2.1e-6)
    with pytest.raises(ValueError, match="outside the record"):
        value_at(t, v, -1e-9)


def test_value_at_rejects_garbled_input():
    with pytest.raises(ValueError, match="NaN or inf"):
        value_at([0.0, 1.0, 2.0], [0.1, np.nan, 0.3], 0.5)
    with pytest.raises(ValueError, match="2 samples against 3"):
        value_at([0.0, 1.0, 2.0], [0.1, 0.2], 0.5)
    with pytest.raises(ValueError, match="not a number"):
        value_at([0.0, 1.0], [0.1, 0.2], "late")
    with pytest.raises(ValueError, match="need at least 2"):
        value_at([], [], 0.0)


# worst error over windows

def test_worst_error_is_at_the_first_opening():
    t, v = charging()

    # the error falls with time, so the first window's opening sets it
    expected = 100 * np.exp(-4 * TAU / TAU)
    error = worst_error_pct(t, v, FINAL, [(4 * TAU, 5 * TAU), (6 * TAU, 7 * TAU)])
    assert error == pytest.approx(expected, rel=1e-3)


def test_worst_error_interpolates_between_samples():
    t = np.array([0.0, 10e-9, 20e-9])
    v = np.array([0.30, 0.32, 0.33])
    assert worst_error_pct(t, v, FINAL, [(5e-9, 6e-9)]) == pytest.approx(100 * 0.02 / FINAL)


def test_worst_error_picks_the_larger_window_in_either_order():
    t = np.linspace(0, 40e-9, 401)
    v = np.full_like(t, FINAL)
    v[(t > 5e-9) & (t < 8e-9)] = FINAL + 0.006
    v[(t > 25e-9) & (t < 28e-9)] = FINAL - 0.003
    early, late = (0.0, 10e-9), (20e-9, 30e-9)
    assert worst_error_pct(t, v, FINAL, [early, late]) == pytest.approx(100 * 0.006 / FINAL)
    assert worst_error_pct(t, v, FINAL, [late, early]) == pytest.approx(100 * 0.006 / FINAL)

    # now the later window holds the larger error, below the final value
    v[(t > 25e-9) & (t < 28e-9)] = FINAL - 0.009
    assert worst_error_pct(t, v, FINAL, [early, late]) == pytest.approx(100 * 0.009 / FINAL)
    assert worst_error_pct(t, v, FINAL, [late, early]) == pytest.approx(100 * 0.009 / FINAL)


def test_worst_error_ignores_samples_outside_the_windows():
    t = np.linspace(0, 40e-9, 401)
    v = np.full_like(t, FINAL)
    v[t < 4e-9] = 0.0
    assert worst_error_pct(t, v, FINAL, [(10e-9, 30e-9)]) == pytest.approx(0.0, abs=1e-12)


def test_worst_error_rejects_bad_windows():
    t, v = charging()
    with pytest.raises(ValueError, match="none given"):
        worst_error_pct(t, v, FINAL, [])
    with pytest.raises(ValueError, match="outside the record"):
        worst_error_pct(t, v, FINAL, [(1e-6, 3e-6)])
    with pytest.raises(ValueError, match="not after start"):
        worst_error_pct(t, v, FINAL, [(1e-6, 1e-6)])
    with pytest.raises(ValueError, match=r"expected \(start, stop\)"):
        worst_error_pct(t, v, FINAL, [1e-6])
    with pytest.raises(ValueError, match="not a number"):
        worst_error_pct(t, v, FINAL, [("open", 1e-6)])
    with pytest.raises(ValueError, match="must not be zero"):
        worst_error_pct(t, v, 0.0, [(1e-7, 1e-6)])
    with pytest.raises(ValueError, match="NaN or inf"):
        worst_error_pct(t, np.where(t > 1e-6, np.nan, v), FINAL, [(1e-7, 2e-7)])


# worst leakage

def test_worst_abs_picks_the_largest_magnitude_in_either_order():
    assert worst_abs([20e-9, -45e-9, 30e-9]) == pytest.approx(45e-9)
    assert worst_abs([30e-9, -45e-9, 20e-9][::-1]) == pytest.approx(45e-9)
    assert worst_abs([-20e-9, 60e-9]) == pytest.approx(60e-9)
    assert worst_abs([60e-9, -20e-9]) == pytest.approx(60e-9)


def test_worst_abs_rejects_missing_or_garbled_input():
    with pytest.raises(ValueError, match="need at least 1"):
        worst_abs([])
    with pytest.raises(ValueError, match="NaN or inf"):
        worst_abs([1e-9, np.inf])
    with pytest.raises(ValueError, match="not numeric"):
        worst_abs(["leak", 1e-9])
