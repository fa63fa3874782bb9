import numpy as np

from ._check import increasing, number
from .waveform import crossings


def period(edges):
    """Mean period of a run of edge times."""
    edges = increasing(edges, "edges")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(edges):
    """Mean frequency of a run of edge times."""
    return 1.0 / period(edges)


def duty_cycle(t, v, level):
    """High time over period, averaged over the whole cycles between the first and last rise."""
    level = number(level, "level")
    rises = crossings(t, v, level, "rise")
    if rises.size < 2:
        raise ValueError(f"duty_cycle: need at least 2 rising edges, found {rises.size}")
    falls = crossings(t, v, level, "fall")

    # one fall per cycle, since crossings alternate
    index = np.searchsorted(falls, rises[:-1])
    if index[-1] >= falls.size or np.any(falls[index] >= rises[1:]):
        raise ValueError("duty_cycle: a cycle has no falling edge")
    high = falls[index] - rises[:-1]
    return high.sum() / (rises[-1] - rises[0])
