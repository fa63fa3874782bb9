import numpy as np

from ._check import number, pair
from .waveform import crossings


def trim_for(first, second, target):
    """Trim at which the line through two (trim, duty) points gives the target duty."""
    (trim1, duty1), (trim2, duty2) = ((number(trim, "trim"), number(duty, "duty")) for trim, duty in (first, second))
    target = number(target, "target")
    if trim1 == trim2:
        raise ValueError(f"trim: both points at {trim1:.4g} V")
    if duty1 == duty2:
        raise ValueError(f"duty: {duty1:.4g} at both trims, so the trim has no effect")
    return trim1 + (target - duty1) * (trim2 - trim1) / (duty2 - duty1)


def trim_steps(duty, sensitivity, least, most):
    """Steps from the reset trim for a point's second short run, to be tried in order.

    The first is the step that the sensitivity (duty per volt) puts at 50%, held between least and
    most in size. Each later one halves it, and the last is the least.
    """
    duty, sensitivity = number(duty, "duty"), number(sensitivity, "sensitivity")
    least, most = number(least, "least"), number(most, "most")
    if sensitivity == 0:
        raise ValueError("sensitivity: zero, so no step moves the duty")
    if not 0 < least <= most:
        raise ValueError(f"clamp: need 0 < least <= most, got {least:.4g} and {most:.4g}")
    step = (50.0 - duty) / sensitivity
    sign = 1.0 if step >= 0 else -1.0
    size = min(max(abs(step), least), most)
    sizes = [size]
    while sizes[-1] > least:
        sizes.append(max(sizes[-1] / 2, least))
    return [sign * size for size in sizes]


def end_drift(times, duties, span):
    """Duty of the last span of a run and its move from the span before, from per-cycle duties.

    times are the cycles' end times. The answer is (mean over the last span, last minus previous).
    """
    times, duties = pair(times, duties, "times", "duties")
    span = number(span, "span")
    if span <= 0:
        raise ValueError(f"span: must be positive, got {span}")
    end = times[-1]
    if end - times[0] < 2 * span:
        raise ValueError(f"times: {end - times[0]:.4g} s of cycles, under two spans of {span:.4g} s")
    last = duties[times > end - span]
    previous = duties[(times > end - 2 * span) & (times <= end - span)]
    if previous.size == 0:
        raise ValueError("times: no cycle ends in the span before the last")
    return float(last.mean()), float(last.mean() - previous.mean())


def cycle_mean(t, v, level):
    """Mean of v over the whole cycles from its first rise through level to its last."""
    t, v = pair(t, v, "t", "v")
    rises = crossings(t, v, number(level, "level"), "rise")
    if rises.size < 2:
        raise ValueError(f"cycle_mean: need at least 2 rising edges, found {rises.size}")
    inside = (t > rises[0]) & (t < rises[-1])
    times = np.concatenate([[rises[0]], t[inside], [rises[-1]]])
    values = np.concatenate([[level], v[inside], [level]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (rises[-1] - rises[0]))


def hold_point(readings, means, trims):
    """Trim and output mean at which the corrector holds, from short runs and its sense transfer.

    readings are (trim, mean of out) from short runs at fixed trims, in the order run. means and
    trims are the sense path's DC transfer: the trim that the integrator rests at with out held
    at each mean. At the hold point the output's mean is the one at which the transfer rests at
    that trim. The gap between the two falls as the trim rises. The answer is the secant of the
    two newest readings where it lies between the nearest readings on either side of the hold
    point, and the line between those two otherwise.
    """
    readings = [(number(trim, "trim"), number(mean, "mean")) for trim, mean in readings]
    if len(readings) < 2:
        raise ValueError(f"readings: need at least 2, got {len(readings)}")
    means, trims = pair(means, trims, "means", "trims")
    if np.any(np.diff(trims) < 0):
        raise ValueError("trims: the sense transfer falls somewhere, so it has no single hold point")
    if not trims[0] < trims[-1]:
        raise ValueError("trims: the sense transfer is flat")

    def resting(trim):
        if not trims[0] <= trim <= trims[-1]:
            raise ValueError(f"trim {trim:.4g} V lies outside the sense transfer ({trims[0]:.4g} to {trims[-1]:.4g} V)")
        return float(np.interp(trim, trims, means))

    gaps = [(trim, mean - resting(trim)) for trim, mean in readings]
    below = [item for item in gaps if item[1] >= 0]
    above = [item for item in gaps if item[1] < 0]

    def crossing(first, second):
        (trim1, gap1), (trim2, gap2) = first, second
        if trim1 == trim2 or gap1 == gap2:
            raise ValueError(f"readings: no slope between trims {trim1:.4g} and {trim2:.4g} V")
        return trim1 - gap1 * (trim2 - trim1) / (gap2 - gap1)

    secant = None
    (trim1, gap1), (trim2, gap2) = gaps[-2:]
    if trim1 != trim2 and (gap2 - gap1) / (trim2 - trim1) < 0:
        secant = crossing(gaps[-2], gaps[-1])
    if below and above:
        low, high = max(below), min(above)
        if high[0] <= low[0]:
            raise ValueError("readings: the gap rises with trim, so the loop has no hold point")
        trim = secant if secant is not None and low[0] <= secant <= high[0] else crossing(low, high)
    elif secant is None:
        raise ValueError("readings: the newest two do not fall with trim, so they cannot steer to a hold point")
    else:
        trim = secant
    return float(trim), resting(trim)
