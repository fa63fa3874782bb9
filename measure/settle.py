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


class NotSettled(ValueError):
    """A record that ends outside its band, which is a result and not a garbled input."""


def settling_time(times, values, final, band, start):
    """Time from start until values enter and then stay within band of final."""
    times, values = pair(times, values, "times", "values")
    final = number(final, "final")
    band = number(band, "band")
    start = number(start, "start")
    if band <= 0:
        raise ValueError(f"band: must be positive, got {band}")
    if times[-1] <= start:
        raise ValueError(f"start: {start:.6g} s is not before the last sample ({times[-1]:.6g} s)")
    late = times > start
    outside = np.flatnonzero(np.abs(values[late] - final) > band)
    if outside.size and outside[-1] == np.count_nonzero(late) - 1:
        raise NotSettled(f"values: still {values[-1]:.6g} against {final:.6g} +- {band:.6g} at the last sample")

    # the first sample after the last one outside the band, or the first after start
    first = times[late][outside[-1] + 1] if outside.size else times[late][0]
    return float(first - start)


def worst_abs(values):
    """Largest magnitude of a set of values, such as a leakage current over a sweep."""
    values = series(values, "values")
    return float(np.max(np.abs(values)))
