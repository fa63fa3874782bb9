import numpy as np


def series(values, name, minimum=1):
    """Return values as a finite 1-D float array of at least minimum samples."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from error
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} samples, got {array.size}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name}: NaN or inf at index {bad[0]}")
    return array


def increasing(values, name, minimum=2):
    """Return values as a strictly increasing finite 1-D float array."""
    array = series(values, name, minimum)
    step = np.diff(array)
    bad = np.flatnonzero(step <= 0)
    if bad.size:
        index = bad[0] + 1
        raise ValueError(
            f"{name}: not strictly increasing at index {index} "
            f"({array[index]:.12g} after {array[index - 1]:.12g})"
        )
    return array


def pair(times, values, time_name, value_name):
    """Check a time axis and a signal of the same length."""
    times = increasing(times, time_name)
    values = series(values, value_name)
    if values.size != times.size:
        raise ValueError(
            f"{value_name}: {values.size} samples against {times.size} in {time_name}"
        )
    return times, values


def number(value, name):
    """Return value as a finite float."""
    try:
        result = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number ({value!r})") from error
    if not np.isfinite(result):
        raise ValueError(f"{name}: must be finite, got {result}")
    return result


def count(value, name):
    """Return value as a positive int."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name}: must be a positive integer, got {value!r}")
    return int(value)
