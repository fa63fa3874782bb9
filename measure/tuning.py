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


def next_control(points, target, low, high, intercept, limit):
    """Next control voltage toward a target frequency from the (vc, f) points run so far.

    Once the target is bracketed the step interpolates between the nearest points on either side,
    kept inside the bracket. Before that it follows the secant of the two points nearest the
    target, or with one running point the line through it and a guessed zero intercept. A stopped
    ring reads 0 Hz. Each step moves at most limit from the nearest point run, and stays inside
    [low, high]. The answer is None when the target lies beyond a window end that has been run.
    """
    target = number(target, "target")
    low = number(low, "low")
    high = number(high, "high")
    intercept = number(intercept, "intercept")
    limit = number(limit, "limit")
    if target <= 0 or limit <= 0 or high <= low:
        raise ValueError("target and limit must be positive and high must lie above low")
    points = [(number(vc, "vc"), number(f, "f")) for vc, f in points]
    if not points:
        raise ValueError("points: none run")
    if any(f < 0 for _, f in points):
        raise ValueError("points: a frequency is negative")

    below = [point for point in points if point[1] < target]
    above = [point for point in points if point[1] >= target]
    if below and above:
        (v1, f1), (v2, f2) = max(below, key=lambda point: point[1]), min(above, key=lambda point: point[1])
        fraction = min(max((target - f1) / (f2 - f1), 0.1), 0.9)
        return v1 + fraction * (v2 - v1)

    running = sorted((point for point in points if point[1] > 0), key=lambda point: abs(point[1] - target))
    nearest = running[0] if running else max(points)
    guess = None
    if len(running) >= 2:
        (v1, f1), (v2, f2) = running[:2]
        if v1 != v2 and (f2 - f1) / (v2 - v1) > 0:
            guess = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
    if guess is None and running:
        vc, f = nearest
        guess = intercept + (vc - intercept) * target / f if vc > intercept else vc + limit
    if guess is None:
        guess = nearest[0] + limit
    guess = min(max(guess, nearest[0] - limit), nearest[0] + limit)
    guess = min(max(guess, low), high)
    if any(abs(guess - vc) < 1e-9 for vc, _ in points):
        return None
    return guess


def local_slope(points, at, span):
    """Slope df/dvc of the two (vc, f) points nearest at, both within span of it."""
    at = number(at, "at")
    span = number(span, "span")
    points = sorted(((number(vc, "vc"), number(f, "f")) for vc, f in points), key=lambda point: abs(point[0] - at))
    if len(points) < 2:
        raise ValueError(f"points: need 2 to take a slope, got {len(points)}")
    (v1, f1), (v2, f2) = points[:2]
    if abs(v2 - at) > span:
        raise ValueError(f"points: the second nearest lies {abs(v2 - at):.4g} V from {at:.4g} V, beyond {span:.4g} V")
    if v1 == v2:
        raise ValueError(f"points: two runs at the same vc ({v1:.4g} V)")
    return (f2 - f1) / (v2 - v1)


def ratio_extremes(values, nominal):
    """Least and greatest of values over a nominal value."""
    nominal = number(nominal, "nominal")
    if nominal == 0:
        raise ValueError("nominal: must not be zero")
    values = series(values, "values")
    ratios = values / nominal
    return float(ratios.min()), float(ratios.max())
