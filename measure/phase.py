import numpy as np

from ._check import count, increasing, number, pair, series


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference edge time for every reference edge, positive when feedback is late."""
    ref_edges = increasing(ref_edges, "ref_edges")
    fb_edges = increasing(fb_edges, "fb_edges", minimum=1)
    half = 0.5 * (ref_edges[-1] - ref_edges[0]) / (ref_edges.size - 1)

    # nearest feedback edge on either side
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    phase = np.where(np.abs(early) < np.abs(late), early, late)

    lost = np.flatnonzero(np.abs(phase) >= half)
    if lost.size:
        raise ValueError(
            f"phase_errors: no feedback edge within half a reference period "
            f"of the reference edge at {ref_edges[lost[0]]:.6g}"
        )
    return ref_edges, phase


def _last(phase, cycles):
    phase = series(phase, "phase")
    cycles = count(cycles, "cycles")
    if phase.size < cycles:
        raise ValueError(f"phase: need at least {cycles} samples, got {phase.size}")
    return phase[-cycles:]


def drift(phase, cycles=20):
    """Peak-to-peak phase over the last cycles samples."""
    tail = _last(phase, cycles)
    return tail.max() - tail.min()


def static_phase(phase, cycles=20):
    """Mean phase over the last cycles samples."""
    return _last(phase, cycles).mean()


def phase_at(t, phase, when):
    """Phase at the reference edge nearest a given time."""
    t, phase = pair(t, phase, "t", "phase")
    when = number(when, "when")
    spacing = (t[-1] - t[0]) / (t.size - 1)
    index = int(np.argmin(np.abs(t - when)))
    if abs(t[index] - when) > spacing:
        raise ValueError(
            f"phase_at: no reference edge within one period of {when:.6g} "
            f"(edges span {t[0]:.6g} to {t[-1]:.6g})"
        )
    return phase[index]


def settling_cycle(phase, cycles, limit):
    """First cycle from which every window of cycles samples drifts by at most limit."""
    phase = series(phase, "phase")
    cycles = count(cycles, "cycles")
    limit = number(limit, "limit")
    if limit <= 0:
        raise ValueError(f"limit must be positive, got {limit}")
    if phase.size < cycles:
        raise ValueError(f"phase: need at least {cycles} samples, got {phase.size}")

    # drift of the window that starts at each cycle
    windows = np.lib.stride_tricks.sliding_window_view(phase, cycles)
    spread = windows.max(axis=1) - windows.min(axis=1)
    over = np.flatnonzero(spread > limit)
    first = 0 if over.size == 0 else over[-1] + 1
    if first >= spread.size:
        raise ValueError(
            f"settling_cycle: the last {cycles} samples still drift by {spread[-1]:.4g}, "
            f"above {limit:.4g}"
        )
    return int(first)
