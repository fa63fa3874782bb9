import numpy as np

from ._check import increasing, number, pair
from .waveform import crossings


def period(edges):
    """Mean period of a run of edge times."""
    edges = increasing(edges, "edges")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(edges):
    """Mean frequency of a run of edge times."""
    return 1.0 / period(edges)


def _cycles(t, v, level, name):
    """Rising edges and the high time that follows each of them, over the whole cycles."""
    level = number(level, "level")
    rises = crossings(t, v, level, "rise")
    if rises.size < 2:
        raise ValueError(f"{name}: need at least 2 rising edges, found {rises.size}")
    falls = crossings(t, v, level, "fall")

    # one fall per cycle, since crossings alternate
    index = np.searchsorted(falls, rises[:-1])
    if index[-1] >= falls.size or np.any(falls[index] >= rises[1:]):
        raise ValueError(f"{name}: a cycle has no falling edge")
    return rises, falls[index] - rises[:-1]


def after_first_crossing(t, v, level):
    """The record after its first crossing of level, in either direction.

    A ring started from a kick makes its first edge early, so a short record is read from the
    crossing after it. No crossing at all fails.
    """
    t, v = pair(t, v, "t", "v")
    level = number(level, "level")
    edges = np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")])
    if edges.size == 0:
        raise ValueError("after_first_crossing: no crossing of level")
    keep = t > edges.min()
    return t[keep], v[keep]


def duty_cycle(t, v, level):
    """High time over period, averaged over the whole cycles between the first and last rise."""
    rises, high = _cycles(t, v, level, "duty_cycle")
    return high.sum() / (rises[-1] - rises[0])


def cycle_duties(t, v, level):
    """End time and duty of every whole cycle, each from one rise to the next."""
    rises, high = _cycles(t, v, level, "cycle_duties")
    return rises[1:], high / np.diff(rises)


def missed_edges(t, given, passed, level):
    """Periods of given, each from one of its rises to the next, in which passed does not rise exactly once.

    A buffer passes one rise for every rise of its input, whatever its delay, once the record
    starts after its first output edge. A dropped pulse leaves a period with no rise and a split
    one gives two, and either counts once.
    """
    t, given = pair(t, given, "t", "given")
    _, passed = pair(t, passed, "t", "passed")
    level = number(level, "level")
    rises = crossings(t, given, level, "rise")
    if rises.size < 2:
        raise ValueError(f"missed_edges: need at least 2 rising edges of the input, found {rises.size}")
    passed_rises = crossings(t, passed, level, "rise")
    counts = np.diff(np.searchsorted(passed_rises, rises))
    return int(np.count_nonzero(counts != 1))


def high_fraction(t, v, level):
    """Share of the run for which v lies above level, with crossings interpolated."""
    t, v = pair(t, v, "t", "v")
    level = number(level, "level")
    if t.size < 2:
        raise ValueError(f"high_fraction: need at least 2 samples, found {t.size}")
    high = 0.0
    for start in range(t.size - 1):
        t0, t1, v0, v1 = t[start], t[start + 1], v[start] - level, v[start + 1] - level
        if v0 > 0 and v1 > 0:
            high += t1 - t0
        elif v0 > 0 or v1 > 0:
            # the crossing splits the step, and the high side keeps its part
            cross = t0 + (t1 - t0) * v0 / (v0 - v1)
            high += (cross - t0) if v0 > 0 else (t1 - cross)
    return high / (t[-1] - t[0])


def whole_cycles(t, v, level):
    """Frequency and duty over the whole cycles from the first crossing to the last of its direction.

    A record of one and a half periods holds a whole cycle from either edge, where duty_cycle
    needs two rising edges.
    """
    level = number(level, "level")
    edges = sorted([(time, 1) for time in crossings(t, v, level, "rise")]
                   + [(time, 0) for time in crossings(t, v, level, "fall")])
    if any(edges[at][1] == edges[at + 1][1] for at in range(len(edges) - 1)):
        raise ValueError("whole_cycles: crossings do not alternate")
    same = [at for at, (_, kind) in enumerate(edges) if kind == edges[0][1]] if edges else []
    if len(same) < 2:
        raise ValueError(f"whole_cycles: need two crossings of one direction, found {len(same)}")
    last = same[-1]
    span = edges[last][0] - edges[0][0]
    high = sum(edges[at + 1][0] - edges[at][0] for at in range(last) if edges[at][1] == 1)
    return (len(same) - 1) / span, high / span


def check_divided(edges, divided):
    """Fail unless divided rises once for every two ring edges between the first and last of edges.

    edges are successive edges of one direction of the ring, and divided the rising edges of the
    divide-by-2 stage that counts the ring. Over n ring cycles the stage rises n/2 times, rounded
    either way, with exactly two ring edges between its successive rises and at most two before
    its first and after its last, whatever its delay, as long as that delay is the same on every
    edge and under two cycles.
    """
    edges = increasing(edges, "edges")
    divided = np.asarray(divided, dtype=float)
    if divided.ndim != 1 or not np.all(np.isfinite(divided)):
        raise ValueError("divided: expected a 1-D array of finite edge times")
    cycles = edges.size - 1
    inside = divided[(divided > edges[0]) & (divided <= edges[-1])]
    if inside.size not in (cycles // 2, (cycles + 1) // 2):
        raise ValueError(f"divided: {inside.size} rising edges over {cycles} ring cycles, expected {cycles / 2:g}")
    bounds = np.concatenate([[edges[0]], inside, [edges[-1]]])
    between = np.diff(np.searchsorted(edges, bounds, side="right"))
    if np.any(between[1:-1] != 2) or (inside.size and (between[0] > 2 or between[-1] > 2)):
        raise ValueError(f"divided: ring edges between its rises {between.tolist()}, expected 2 each")
    return int(inside.size)


def clearest_edges(rises, falls, divided):
    """Of a ring's rising and falling edges, the direction whose edges lie farthest from divided.

    check_divided counts the divided rises between the first and last ring edge, so a divided
    rise that falls within a step of a ring edge of the chosen direction can land on either side
    of it. The direction whose nearest edge to any divided rise is farther is taken; with no
    divided rise, or a tie, the direction with more edges. A direction with under two edges (a
    short run of a slow ring) is not taken.
    """
    candidates = []
    for edges, name in ((rises, "rises"), (falls, "falls")):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim == 1 and edges.size < 2:
            continue
        candidates.append(increasing(edges, name))
    if not candidates:
        raise ValueError("edges: neither direction has two edges")
    divided = np.asarray(divided, dtype=float)
    if divided.ndim != 1 or not np.all(np.isfinite(divided)):
        raise ValueError("divided: expected a 1-D array of finite edge times")

    def clearance(edges):
        if divided.size == 0:
            return np.inf
        return float(np.min(np.abs(edges[:, None] - divided[None, :])))

    return max(candidates, key=lambda edges: (clearance(edges), edges.size))


def counted_frequency(t, ring, divided, level):
    """Frequency of the ring over its rising edges, with the divide-by-2 that counts it checked.

    The search counts the ring through the first divide-by-2, so the frequency is read at the
    ring's node and the divided node must rise once for every two of its cycles.
    """
    t, ring = pair(t, ring, "t", "ring")
    _, divided = pair(t, divided, "t", "divided")
    rises = crossings(t, ring, level, "rise")
    if rises.size < 2:
        raise ValueError(f"ring: need at least 2 rising edges, found {rises.size}")
    check_divided(rises, crossings(t, divided, level, "rise"))
    return frequency(rises)
