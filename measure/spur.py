import numpy as np

from ._check import count, increasing, number, pair


def reference_spur_dbc(edges, fref):
    """Reference spur in dBc from output rising-edge times.

    Exact zeros are returned as -300 dBc.
    """
    edges = increasing(edges, "edges", minimum=3)
    fref = number(fref, "fref")
    if fref <= 0:
        raise ValueError(f"fref must be positive, got {fref}")

    # trim to whole reference periods, keeping the latest edges
    rough = (edges[-1] - edges[0]) / (edges.size - 1)
    per_reference = 1.0 / (fref * rough)
    periods = int(np.floor(edges.size / per_reference + 1e-6))
    if periods < 2:
        raise ValueError(
            f"reference_spur_dbc: {edges.size} edges cover fewer than 2 reference periods "
            f"({per_reference:.4g} edges each)"
        )
    used = min(edges.size, int(round(periods * per_reference)))
    times = edges[-used:] - edges[-used]

    # line fit and phase error; over few reference periods the line takes up part of
    # the sideband (about 1 dB at 2 periods), so give the bench 10 or more
    index = np.arange(used)
    slope, offset = np.polyfit(index, times, 1)
    ideal = offset + slope * index
    theta = 2 * np.pi * (times - ideal) / slope

    # single-bin DFT at fref
    total = np.sum(theta * np.exp(-2j * np.pi * fref * ideal))
    beta = 2 * np.abs(total) / used
    if beta == 0:
        return -300.0
    return 20 * np.log10(beta / 2)


def ripple_amplitude(t, v, fref, start, cycles):
    """Peak amplitude of the component of v at fref over whole reference cycles from start.

    The straight line between v's values at the two ends of the span is taken out first, so a
    ripple on a slowly moving control voltage reads alone.
    """
    t, v = pair(t, v, "t", "v")
    fref = number(fref, "fref")
    start = number(start, "start")
    cycles = count(cycles, "cycles")
    if fref <= 0:
        raise ValueError(f"fref must be positive, got {fref}")
    stop = start + cycles / fref
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"ripple_amplitude: {start:.6g} to {stop:.6g} s lies outside the data "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")

    # the samples of the span with both ends interpolated, integrated by the trapezoid rule; the
    # level goes out with the drift, since on an uneven time grid the rule leaves about 1e-6 of
    # it at fref, as much as the ripple itself on 0.4 V
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    ends = np.interp([start, stop], t, v)
    values = np.concatenate(([ends[0]], v[inside], [ends[1]]))
    values = values - ends[0] - (ends[1] - ends[0]) * (times - start) / (stop - start)
    product = values * np.exp(-2j * np.pi * fref * (times - start))
    integral = np.sum(np.diff(times) * (product[1:] + product[:-1]) / 2)
    return float(2 * np.abs(integral) / (stop - start))


def ripple_spur_dbc(amplitude, kvco, fref):
    """Reference spur in dBc of a ripple of the given peak amplitude on vc through an oscillator gain of kvco Hz/V.

    The ripple frequency-modulates the output with index beta = kvco amplitude / fref, and each
    sideband stands beta/2 below the carrier. A ripple of exactly zero reads -300 dBc.
    """
    amplitude = number(amplitude, "amplitude")
    kvco = number(kvco, "kvco")
    fref = number(fref, "fref")
    if amplitude < 0:
        raise ValueError(f"amplitude must not be negative, got {amplitude}")
    if kvco <= 0:
        raise ValueError(f"kvco must be positive, got {kvco}")
    if fref <= 0:
        raise ValueError(f"fref must be positive, got {fref}")
    beta = kvco * amplitude / fref
    if beta == 0:
        return -300.0
    return float(20 * np.log10(beta / 2))
