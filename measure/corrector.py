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
