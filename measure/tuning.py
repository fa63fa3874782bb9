import numpy as np

from ._check import number, series


def band_edges(bottom, top):
    """Check per-band frequencies at the two ends of the control window."""
    bottom = series(bottom, "bottom", minimum=2)
    top = series(top, "top", minimum=2)
    if bottom.size != top.size:
        raise ValueError(f"top: {top.size} bands against {bottom.size} in bottom")
    if np.any(bottom < 0) or np.any(top < 0):
        raise ValueError("band frequencies must not be negative (a stopped ring reads 0)")
    return bottom, top


def overlaps_pct(bottom, top):
    """Overlap of each band with the next code, as a share of the wider band; negative when apart."""
    bottom, top = band_edges(bottom, top)
    low = np.minimum(bottom, top)
    high = np.maximum(bottom, top)
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    wider = np.maximum(high[:-1] - low[:-1], high[1:] - low[1:])
    if np.any(wider <= 0):
        raise ValueError("a band has zero width, so its overlap is undefined")
    return 100.0 * shared / wider


def zero_intercept(v_low, f_low, v_high, f_high):
    """Control voltage at which the straight line through two tuning points reaches zero frequency."""
    v_low = number(v_low, "v_low")
    v_high = number(v_high, "v_high")
    f_low = number(f_low, "f_low")
    f_high = number(f_high, "f_high")
    if v_high <= v_low:
        raise ValueError(f"v_high ({v_high}) must lie above v_low ({v_low})")
    if f_high == f_low:
        raise ValueError("flat tuning line has no zero intercept")
    return v_low - f_low * (v_high - v_low) / (f_high - f_low)
