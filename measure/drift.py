import numpy as np

from ._check import number, series
from .fit import line


def band_drift(cold, hot, vc):
    """Control voltage at which the hot tuning line gives the cold line's frequency at vc, less vc.

    cold and hot are (control voltages, frequencies) of one band, each fitted with a straight line.
    The answer must fall inside the span of the hot points, so the hot line is never extrapolated.
    """
    vc = number(vc, "vc")
    lines = {}
    for name, (control, frequency) in (("cold", cold), ("hot", hot)):
        control = series(control, f"{name} vc", minimum=2)
        frequency = series(frequency, f"{name} f", minimum=2)
        if control.size != frequency.size:
            raise ValueError(f"{name} f: {frequency.size} samples against {control.size} in vc")
        if np.any(frequency <= 0):
            raise ValueError(f"{name}: stopped ring (0 Hz) at vc = {control[frequency <= 0][0]:.4g} V")
        value, slope, _ = line(control, frequency, 0.0)
        if slope <= 0:
            raise ValueError(f"{name}: tuning slope {slope:.4g} Hz/V is not positive")
        lines[name] = (value, slope, control)

    cold_value, cold_slope, _ = lines["cold"]
    hot_value, hot_slope, hot_control = lines["hot"]
    target = cold_value + cold_slope * vc
    matched = (target - hot_value) / hot_slope
    if not hot_control.min() <= matched <= hot_control.max():
        raise ValueError(f"hot: {target:.4g} Hz is reached at {matched:.4g} V, outside the hot points "
                         f"({hot_control.min():.4g} to {hot_control.max():.4g} V)")
    return matched - vc


def pin_drift(cold, hot, vc):
    """Drift of every band, given lists of (vc, f) per band at the two temperatures."""
    if len(cold) == 0 or len(cold) != len(hot):
        raise ValueError(f"hot: {len(hot)} bands against {len(cold)} cold")
    return [band_drift(c, h, vc) for c, h in zip(cold, hot)]


def worst_drift(drifts):
    """Largest magnitude among the band drifts."""
    return float(np.max(np.abs(series(drifts, "drifts"))))
