import numpy as np
import pytest

from measure.drift import band_drift, pin_drift, worst_drift

VC = np.array([0.25, 0.35, 0.45])


def test_straight_lines_known_drift():
    # cold 25 GHz/V through 0 at 0.08 V gives 6.75 GHz at 0.35 V,
    # hot 20 GHz/V through 0 at 0.11 V reaches it at 0.4475 V
    cold = (VC, 25e9 * (VC - 0.08))
    hot = (VC, 20e9 * (VC - 0.11))
    assert band_drift(cold, hot, 0.35) == pytest.approx(0.0975)


def test_drift_sign_follows_the_lines():
    # hot line 30 mV lower at the same gain: vc must fall by 30 mV
    cold = (VC, 25e9 * (VC - 0.08))
    hot = (VC, 25e9 * (VC - 0.05))
    assert band_drift(cold, hot, 0.35) == pytest.approx(-0.030)
    assert band_drift(hot, cold, 0.35) == pytest.approx(0.030)


def test_per_band_and_worst_in_both_orders():
    cold = [(VC, 25e9 * (VC - 0.08)), (VC, 25e9 * (VC - 0.06))]
    hot = [(VC, 25e9 * (VC - 0.09)), (VC, 25e9 * (VC - 0.02))]
    drifts = pin_drift(cold, hot, 0.35)
    assert drifts == pytest.approx([0.010, -0.040])
    assert worst_drift(drifts) == pytest.approx(0.040)
    assert worst_drift(drifts[::-1]) == pytest.approx(0.040)
    assert worst_drift([0.030, -0.012]) == pytest.approx(0.030)
    assert worst_drift([-0.012, 0.030]) == pytest.approx(0.030)


def test_stopped_ring_fails():
    cold = (VC, 25e9 * (VC - 0.08))
    with pytest.raises(ValueError, match="stopped ring"):
        band_drift(cold, (VC, np.array([0.0, 4e9, 6e9])), 0.35)
    with pytest.raises(ValueError, match="stopped ring"):
        band_drift((VC, np.array([0.0, 0.0, 0.0])), cold, 0.35)


def test_garbled_input_fails():
    good = (VC, 25e9 * (VC - 0.08))
    with pytest.raises(ValueError, match="NaN"):
        band_drift(good, (VC, np.array([4e9, np.nan, 9e9])), 0.35)
    with pytest.raises(ValueError, match="not numeric"):
        band_drift(good, (VC, ["4e9", "x", "9e9"]), 0.35)
    with pytest.raises(ValueError, match="2 samples against 3"):
        band_drift(good, (VC, np.array([4e9, 9e9])), 0.35)
    with pytest.raises(ValueError, match="not positive"):
        band_drift(good, (VC, np.array([9e9, 7e9, 4e9])), 0.35)
    with pytest.raises(ValueError, match="outside the hot points"):
        band_drift(good, (VC, 25e9 * (VC - 0.20)), 0.35)
    with pytest.raises(ValueError, match="bands against"):
        pin_drift([good, good], [good], 0.35)
    with pytest.raises(ValueError, match="bands against"):
        pin_drift([], [], 0.35)
    with pytest.raises(ValueError, match="at least 1"):
        worst_drift([])
