import numpy as np
from scipy.optimize import brentq

from ._check import number

KEYS = ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "fref_hz")
GRID = np.logspace(2, 10, 1601)


def _loop(loop):
    if not isinstance(loop, dict):
        raise ValueError(f"loop: expected a dict with {', '.join(KEYS)}, got {type(loop).__name__}")
    missing = [key for key in KEYS if key not in loop]
    if missing:
        raise ValueError(f"loop: missing {', '.join(missing)}")
    # fref_hz of None leaves the detector's delay out
    values = {key: number(loop[key], key) for key in KEYS if key != "fref_hz" or loop[key] is not None}
    for key, value in values.items():
        if value < 0 or (value == 0 and key != "c2_f"):
            raise ValueError(f"{key}: must be positive, got {value}")
    values.setdefault("fref_hz", None)
    return values


def filter_impedance(loop, frequency):
    """Impedance at vc of R in series with C1, with C2 across."""
    p = _loop(loop)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = p["r_ohm"] * p["c1_f"]
    return (1 + s * series) / (s * (p["c1_f"] + p["c2_f"] + s * series * p["c2_f"]))


def open_loop(loop, frequency):
    """Open-loop phase gain Icp Z(s) Kvco / (N s), with the detector's half-period delay if fref_hz is set."""
    p = _loop(loop)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = p["icp_a"] * p["kvco_hz_per_v"] * filter_impedance(p, frequency) / (p["n"] * s)
    if p["fref_hz"] is not None:
        gain = gain * np.exp(-s / (2 * p["fref_hz"]))
    return gain


def closed_loop(loop, frequency):
    """Phase transfer from reference to output, normalised to one at low frequency."""
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


def _first_fall(function, level, name):
    values = function(GRID)
    below = np.flatnonzero(values < level)
    if values[0] < level or below.size == 0:
        raise ValueError(f"{name}: no crossing of {level:.4g} between {GRID[0]:.3g} and {GRID[-1]:.3g} Hz")
    index = below[0]
    return brentq(lambda f: function(np.array([f]))[0] - level, GRID[index - 1], GRID[index], xtol=1e-6)


def bandwidth(loop):
    """Closed-loop -3 dB point in Hz: the first frequency at which |H| falls below 1/sqrt(2)."""
    return _first_fall(lambda f: np.abs(closed_loop(loop, f)), 1 / np.sqrt(2), "bandwidth")


def crossover(loop):
    """Frequency in Hz at which the open-loop gain falls through one."""
    return _first_fall(lambda f: np.abs(open_loop(loop, f)), 1.0, "crossover")


def phase_margin(loop):
    """180 degrees plus the open-loop phase at crossover."""
    gain = open_loop(loop, np.array([crossover(loop)]))[0]
    return float(np.degrees(np.angle(-gain)))


def response(loop):
    return {"bw_hz": bandwidth(loop), "crossover_hz": crossover(loop), "pm_deg": phase_margin(loop)}


def lock_time(times, flags, release):
    """Time from release to the last rise of a lock flag that then stays high to the end of the trace."""
    release = number(release, "release")
    times = np.asarray(times, dtype=float) if len(times) else np.empty(0)
    flags = list(flags)
    if times.size == 0 or times.size != len(flags):
        raise ValueError(f"lock trace: {times.size} times against {len(flags)} flag values")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise ValueError("lock trace: times must be finite and in order")
    if any(flag not in (0, 1) for flag in flags):
        raise ValueError(f"lock trace: flag values must be 0 or 1 (an unknown reads as neither), got {set(flags)}")
    if flags[-1] != 1:
        raise ValueError("lock trace: lock is not asserted at the end of the run")
    rises = [times[i] for i in range(len(flags)) if flags[i] == 1 and (i == 0 or flags[i - 1] == 0)]
    if rises[-1] < release:
        raise ValueError(f"lock trace: lock asserted at {rises[-1]:.4g} s, before the release at {release:.4g} s")
    return rises[-1] - release


def expected_count(frequency, n, fref, cycles=64):
    """Feedback edges counted over a window of reference cycles."""
    return number(frequency, "frequency") / number(n, "n") / number(fref, "fref") * cycles


def range_limits(vcal, v0, bottom=0.25, top=0.45, cycles=64):
    """Lowest and highest final count that the range checks accept: cycles (Vcal - V0)/(top - V0) and /(bottom - V0)."""
    vcal, v0 = number(vcal, "vcal"), number(v0, "v0")
    if not v0 < bottom < top:
        raise ValueError(f"range_limits: need v0 < bottom < top, got {v0}, {bottom}, {top}")
    return cycles * (vcal - v0) / (top - v0), cycles * (vcal - v0) / (bottom - v0)


def count_margins(count, low, high):
    """Distance of a count above the low limit and below the high limit; negative when outside."""
    count, low, high = number(count, "count"), number(low, "low"), number(high, "high")
    if low >= high:
        raise ValueError(f"count_margins: low limit {low} is not below high limit {high}")
    return count - low, high - count
