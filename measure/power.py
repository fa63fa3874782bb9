import numpy as np

from ._check import number, pair


def average_power_mw(t, i_supply, vdd, t_start, t_stop):
    """Mean supply power in mW over [t_start, t_stop] from the current into the source's + terminal."""
    t, i_supply = pair(t, i_supply, "t", "i_supply")
    vdd = number(vdd, "vdd")
    t_start = number(t_start, "t_start")
    t_stop = number(t_stop, "t_stop")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if t_stop <= t_start:
        raise ValueError(f"empty window: t_stop {t_stop:.6g} is not after t_start {t_start:.6g}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} lies outside the data "
            f"({t[0]:.6g} to {t[-1]:.6g})"
        )

    # interpolated end points, then trapezoids
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    current = np.interp(times, t, i_supply)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times))

    # a source delivering power reports negative current
    return -vdd * charge / (t_stop - t_start) * 1e3
