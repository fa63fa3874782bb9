import numpy as np

from ._check import number, pair, series


def value_at(t, v, when):
    """Linearly interpolated value of v at time when, which must lie inside the record."""
    t, v = pair(t, v, "t", "v")
    when = number(when, "when")
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"when: {when:.6g} s is outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    return float(np.interp(when, t, v))


def worst_error_pct(t, v, final, intervals):
    """Largest |v - final| over every (start, stop) interval, as a percentage of final."""
    t, v = pair(t, v, "t", "v")
    final = number(final, "final")
    if final == 0:
        raise ValueError("final: must not be zero")
    intervals = list(intervals)
    if not intervals:
        raise ValueError("intervals: none given")
    worst = 0.0
    for index, interval in enumerate(intervals):
        try:
            start, stop = (number(edge, f"interval {index}") for edge in interval)
        except TypeError as error:
            raise ValueError(f"interval {index}: expected (start, stop), got {interval!r}") from error
        if stop <= start:
            raise ValueError(f"interval {index}: stop {stop:.6g} s is not after start {start:.6g} s")

        # both ends are interpolated, so an interval between two samples still counts
        inside = v[(t > start) & (t < stop)]
        ends = [value_at(t, v, start), value_at(t, v, stop)]
        error = np.abs(np.concatenate([inside, ends]) - final)
        worst = max(worst, float(np.max(error)))
    return 100 * worst / abs(final)


def worst_abs(values):
    """Largest magnitude of a set of values, such as a leakage current over a sweep."""
    values = series(values, "values")
    return float(np.max(np.abs(values)))
