import numpy as np

from ._check import number, series


def log_spread(values, nominal):
    """Mean and sample sigma of ln(value/nominal) over values, and their number."""
    nominal = number(nominal, "nominal")
    values = series(values, "values", minimum=3)
    if nominal <= 0 or np.any(values <= 0):
        raise ValueError("values and nominal must be positive")
    logs = np.log(values / nominal)
    return float(logs.mean()), float(logs.std(ddof=1)), int(logs.size)


def tail_count(count, mean, sigma, side, sigmas=3.0):
    """The count of a seed sigmas out on a side ("fast" or "slow") of a log spread."""
    count, mean, sigma = number(count, "count"), number(mean, "mean"), number(sigma, "sigma")
    if sigma < 0:
        raise ValueError(f"sigma: must not be negative, got {sigma}")
    if side not in ("fast", "slow"):
        raise ValueError(f"side: {side!r} is neither fast nor slow")
    return count * float(np.exp(mean + (sigmas if side == "fast" else -sigmas) * sigma))


def tail_count_error(count, sigma, seeds, sigmas=3.0):
    """Standard error in counts of a tail count taken sigmas out on a log spread of seeds draws.

    The log of the tail is mean + sigmas sigma, whose error is sigma sqrt(1/n + sigmas^2/(2 (n - 1)))
    for normal draws, and a count moves by count times a small change of its log.
    """
    count, sigma = number(count, "count"), number(sigma, "sigma")
    seeds = number(seeds, "seeds")
    if count <= 0 or sigma < 0:
        raise ValueError(f"count must be positive and sigma not negative, got {count} and {sigma}")
    if seeds != int(seeds) or seeds < 3:
        raise ValueError(f"seeds: must be a whole number of at least 3, got {seeds}")
    return count * sigma * float(np.sqrt(1 / seeds + sigmas ** 2 / (2 * (seeds - 1))))
