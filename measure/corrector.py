import numpy as np

from ._check import number, pair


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
