import numpy as np

from ._check import increasing, number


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
