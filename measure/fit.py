import numpy as np
from scipy.optimize import least_squares

from ._check import increasing, number, series


def line(x, y, at):
    """Least-squares line through (x, y): its value at a point, its slope and the largest residual."""
    x = series(x, "x", minimum=2)
    y = series(y, "y", minimum=2)
    at = number(at, "at")
    if x.size != y.size:
        raise ValueError(f"y: {y.size} samples against {x.size} in x")
    if np.ptp(x) == 0:
        raise ValueError("x: all samples equal, so the slope is undefined")
    slope, intercept = np.polyfit(x, y, 1)
    residual = np.max(np.abs(y - (intercept + slope * x)))
    return intercept + slope * at, slope, residual


def band_line(vc, f, f_min):
    """Gain and knee of f = gain (vc - knee) + f_min, and the zero-frequency intercept V0."""
    f_min = number(f_min, "f_min")
    value, gain, residual = line(vc, f, 0.0)
    if gain <= 0:
        raise ValueError(f"band line: gain {gain:.4g} Hz/V is not positive")
    knee = (f_min - value) / gain
    return {"gain": gain, "knee": knee, "v0": -value / gain, "residual": residual}


def filter_admittance(frequency, r, c1, c2):
    """Admittance of R in series with C1, with C2 across."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def filter_rc(frequency, impedance):
    """R, C1 and C2 of the filter from its impedance over frequency, with the largest relative misfit."""
    frequency = increasing(frequency, "frequency", minimum=6)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape:
        raise ValueError(f"impedance: {impedance.size} samples against {frequency.size} frequencies")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ValueError("impedance: NaN, inf or zero sample")
    admittance = 1.0 / impedance
    omega = 2 * np.pi * frequency
    if np.any(admittance.imag <= 0):
        raise ValueError("impedance: not capacitive at every frequency")

    # start from the asymptotes: C1 + C2 at the bottom, C2 and 1/R at the top
    total = admittance.imag[0] / omega[0]
    c2 = admittance.imag[-1] / omega[-1]
    conductance = admittance.real.max()
    if conductance <= 0 or total <= c2:
        raise ValueError("impedance: no series resistor or no C1 seen in the sweep")
    start = np.log([1.0 / conductance, total - c2, c2])

    def misfit(log):
        model = filter_admittance(frequency, *np.exp(log))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(misfit, start, xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(result.x)
    worst = np.max(np.abs(filter_admittance(frequency, r, c1, c2) / admittance - 1))
    return {"r": r, "c1": c1, "c2": c2, "misfit": worst}


def edge_counts(clock, divided):
    """Clock rising edges in each interval between consecutive divided edges."""
    clock = increasing(clock, "clock", minimum=2)
    divided = increasing(divided, "divided", minimum=2)
    if divided[0] < clock[0] or divided[-1] > clock[-1]:
        raise ValueError("divided: edges outside the span of the clock edges")
    return np.diff(np.searchsorted(clock, divided))


def stage_delay(inputs, outputs):
    """Mean time from the latest input edge to each output edge."""
    inputs = increasing(inputs, "inputs", minimum=1)
    outputs = increasing(outputs, "outputs", minimum=1)
    index = np.searchsorted(inputs, outputs) - 1
    if np.any(index < 0):
        raise ValueError("outputs: an output edge comes before the first input edge")
    return float(np.mean(outputs - inputs[index]))


def pulse_width(t_rise, t_fall, start, stop):
    """Width of the single pulse that rises between start and stop."""
    rises = series(t_rise, "rises", minimum=0)
    falls = series(t_fall, "falls", minimum=0)
    start = number(start, "start")
    stop = number(stop, "stop")
    inside = rises[(rises >= start) & (rises < stop)]
    if inside.size != 1:
        raise ValueError(f"pulse_width: {inside.size} rising edges between {start:.4g} and {stop:.4g} s, expected 1")
    after = falls[falls > inside[0]]
    if after.size == 0:
        raise ValueError(f"pulse_width: the pulse rising at {inside[0]:.4g} s never falls")
    return float(after[0] - inside[0])


def curve_point(vc, f, target):
    """Control voltage at which a quadratic through the tuning points reaches target, and the slope there."""
    vc = series(vc, "vc", minimum=3)
    f = series(f, "f", minimum=3)
    target = number(target, "target")
    if vc.size != f.size:
        raise ValueError(f"f: {f.size} samples against {vc.size} in vc")
    a, b, c = np.polyfit(vc, f, 2)
    roots = np.roots([a, b, c - target]) if a != 0 else np.array([(target - c) / b])
    roots = roots[np.isreal(roots)].real
    inside = roots[(roots >= vc.min()) & (roots <= vc.max())]
    if inside.size != 1:
        raise ValueError(f"curve_point: {target:.4g} is not reached once between {vc.min()} and {vc.max()}")
    point = inside[0]
    return float(point), float(2 * a * point + b)


def pfd_timing(lead, up_leading, dn_leading, up_trailing, dn_trailing):
    """Reset delays and set skew of a tri-state detector from its pulse widths with either input leading.

    A trailing pulse is the reset delay of its side. A leading pulse is the input lead and its own
    reset delay, plus the other side's set delay less its own. The skew is how much later dn
    sets after fb than up sets after ref.
    """
    lead, up_leading, dn_leading = number(lead, "lead"), number(up_leading, "up_leading"), number(dn_leading, "dn_leading")
    up_trailing, dn_trailing = number(up_trailing, "up_trailing"), number(dn_trailing, "dn_trailing")
    if min(lead, up_leading, dn_leading, up_trailing, dn_trailing) <= 0:
        raise ValueError("pfd_timing: lead and pulse widths must be positive")
    if up_leading <= lead or dn_leading <= lead:
        raise ValueError("pfd_timing: a leading pulse is not longer than the input lead")
    skew = 0.5 * ((up_leading - lead - up_trailing) - (dn_leading - lead - dn_trailing))
    return {"reset_up": up_trailing, "reset_dn": dn_trailing, "dn_skew": skew}
