import numpy as np

from . import loopgain
from ._check import increasing, number, series

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LOOP_KEYS = ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "fref_hz")


def loop_parameters(loop):
    """Check the linear loop's parameters and return them as floats."""
    if not isinstance(loop, dict):
        raise ValueError(f"loop: expected a dict, got {type(loop).__name__}")
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise ValueError(f"loop: missing {', '.join(missing)}")
    values = {key: number(loop[key], f"loop {key}") for key in LOOP_KEYS}
    for key, value in values.items():
        if value <= 0:
            raise ValueError(f"loop {key}: must be positive, got {value}")
    return values


def kick_shifts(edge_sets, kicks, settle):
    """Phase in the cycle of each kick and the lasting timing shift it leaves, in seconds.

    Each edge set holds one edge a cycle of a free-running oscillator. Edges closer than settle
    after a kick are left out, and a slow drift of the period is fitted along with the shifts.
    """
    if not edge_sets:
        raise ValueError("kick_shifts: no edge sets")
    edge_sets = [increasing(edges, f"edge set {index}", minimum=4) for index, edges in enumerate(edge_sets)]
    kicks = increasing(kicks, "kicks", minimum=1)
    settle = number(settle, "settle")
    if settle < 0:
        raise ValueError(f"settle: must not be negative, got {settle}")

    # one edge a cycle
    reference = edge_sets[0]
    estimate = np.median(np.diff(reference))
    for index, edges in enumerate(edge_sets):
        step = np.diff(edges) / estimate
        bad = np.flatnonzero((step < 0.7) | (step > 1.3))
        if bad.size:
            raise ValueError(
                f"edge set {index}: edge {bad[0] + 1} is {step[bad[0]]:.2f} periods after the one before, "
                "so an edge is missing or doubled"
            )
    if kicks[0] <= reference[0] or kicks[-1] >= reference[-1]:
        raise ValueError("kicks must fall between the first and last edge of edge set 0")

    # least squares: per-set offset and alternation, period, drift and one step a kick
    sets = len(edge_sets)
    rows, times = [], []
    columns = 2 * sets + 2 + kicks.size
    origin = reference[0]
    total = max(np.round((edges[-1] - origin) / estimate) for edges in edge_sets)
    for index, edges in enumerate(edge_sets):
        after = edges[:, None] - kicks[None, :]
        keep = ~np.any((after >= 0) & (after < settle), axis=1)
        cycles = np.arange(edges.size) + np.round((edges[0] - origin) / estimate)
        block = np.zeros((edges.size, columns))
        block[:, index] = 1.0

        # a divide-by-2 load makes alternate cycles differ
        block[:, sets + index] = (-1.0) ** cycles
        block[:, 2 * sets] = cycles
        block[:, 2 * sets + 1] = (cycles / total) ** 2
        block[:, 2 * sets + 2:] = after > 0
        rows.append(block[keep])
        times.append(edges[keep])
    matrix = np.vstack(rows)
    times = np.concatenate(times)
    seen = matrix[:, 2 * sets + 2:]
    counts = seen.sum(axis=0) - np.concatenate([seen[:, 1:].sum(axis=0), [0]])
    if np.any(counts < 1):
        raise ValueError(f"kick {np.flatnonzero(counts < 1)[0]}: no settled edge before the next kick")
    solution, *_ = np.linalg.lstsq(matrix, times - origin, rcond=None)
    period = solution[2 * sets]
    shifts = solution[2 * sets + 2:]

    # phase after the last edge of set 0
    last = np.searchsorted(reference, kicks) - 1
    phases = np.mod((kicks - reference[last]) / period, 1.0)
    return phases, shifts, period


def isf(phases, shifts, charge):
    """Impulse sensitivity in s/C, sorted by phase, from kicks of one charge."""
    phases = series(phases, "phases", minimum=3)
    shifts = series(shifts, "shifts", minimum=3)
    charge = number(charge, "charge")
    if shifts.size != phases.size:
        raise ValueError(f"shifts: {shifts.size} values against {phases.size} phases")
    if charge == 0:
        raise ValueError("charge: must not be zero")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases: must lie in [0, 1)")
    order = np.argsort(phases)
    return phases[order], shifts[order] / charge


def periodic(phases, values, at):
    """Linear interpolation of a function of phase that repeats every cycle."""
    phases = series(phases, "phases", minimum=2)
    values = series(values, "values", minimum=2)
    if values.size != phases.size:
        raise ValueError(f"values: {values.size} against {phases.size} phases")
    return np.interp(np.mod(np.asarray(at, dtype=float), 1.0), phases, values, period=1.0)


def ring_coefficients(sensitivity, white, flicker):
    """White and flicker coefficients of a ring's excess time, S(f) = (white + flicker/f)/(2 pi f)^2.

    Each argument has one row a noise source and one column an instant, the instants evenly
    spaced over one cycle: sensitivity in s/C, white current noise in A^2/Hz and the flicker
    coefficient in A^2 (the current PSD is flicker/f).
    """
    arrays = []
    for name, value in (("sensitivity", sensitivity), ("white", white), ("flicker", flicker)):
        array = np.atleast_2d(np.asarray(value, dtype=float))
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name}: NaN or inf")
        arrays.append(array)
    sensitivity, white, flicker = arrays
    if white.shape != sensitivity.shape or flicker.shape != sensitivity.shape:
        raise ValueError(
            f"shapes differ: sensitivity {sensitivity.shape}, white {white.shape}, flicker {flicker.shape}"
        )
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise PSDs must not be negative")
    white_part = np.mean(sensitivity**2 * white, axis=1).sum()

    # a flicker source is slow, so only its cycle mean through the sensitivity counts
    flicker_part = (np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2).sum()
    return white_part, flicker_part


def ring_psd(f, white, flicker):
    """One-sided PSD of the free-running ring's excess time in s^2/Hz."""
    f = frequencies(f)
    return (number(white, "white") + number(flicker, "flicker") / f) / (2 * np.pi * f) ** 2


def gated_psd(white, flicker, duty):
    """Baseband PSD of a current noise that flows only a fraction duty of each reference cycle.

    white and flicker are the PSDs of the two parts while the current flows. A white source
    keeps duty of its power, and a slow one, which the gate only scales, duty squared.
    """
    white = series(np.atleast_1d(white), "white")
    flicker = series(np.atleast_1d(flicker), "flicker")
    if white.size != flicker.size:
        raise ValueError(f"flicker: {flicker.size} values against {white.size} in white")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise PSDs must not be negative")
    duty = number(duty, "duty")
    if not 0 < duty <= 1:
        raise ValueError(f"duty: must lie in (0, 1], got {duty}")
    return duty * white + duty**2 * flicker


def thermal_psd(resistance, temp_c):
    """Thermal noise of a resistor in V^2/Hz."""
    resistance = number(resistance, "resistance")
    temp_c = number(temp_c, "temp_c")
    if resistance <= 0 or temp_c <= -KELVIN:
        raise ValueError("resistance and absolute temperature must be positive")
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance


def frequencies(f):
    f = increasing(f, "f")
    if f[0] <= 0:
        raise ValueError("f: frequencies must be positive")
    return f


def filter_impedance(f, loop):
    return loopgain.filter_impedance(loop_parameters(loop), frequencies(f))


def open_loop(f, loop, delay=None):
    """Open-loop gain of the linear loop, by default with the PFD's half-period delay."""
    loop = loop_parameters(loop)
    s = 2j * np.pi * frequencies(f)
    delay = 0.5 / loop["fref_hz"] if delay is None else number(delay, "delay")
    return loopgain.open_loop(dict(loop, fref_hz=None), f) * np.exp(-s * delay)


def transfers(f, loop, delay=None):
    """Magnitude squared from each kind of source to the output's excess time.

    phase: the free-running ring's excess time. voltage: V at vc in series with the oscillator's
    input. resistor: V in series with the filter resistor. current: A into vc.
    """
    loop = loop_parameters(loop)
    f = frequencies(f)
    s = 2j * np.pi * f
    error = 1 / (1 + open_loop(f, loop, delay))
    oscillator = loop["kvco_hz_per_v"] / (loop["n"] * loop["fref_hz"] * s)
    c1 = 1 / (s * loop["c1_f"])
    c2 = 1 / (s * loop["c2_f"])
    divider = c2 / (loop["r_ohm"] + c1 + c2)
    gains = {
        "phase": error,
        "voltage": oscillator * error,
        "resistor": divider * oscillator * error,
        "current": filter_impedance(f, loop) * oscillator * error,
    }
    return {kind: np.abs(gain) ** 2 for kind, gain in gains.items()}


def rms(f, psd, low, high):
    """Root of the integral of a one-sided PSD from low to high, log-log interpolated."""
    f = frequencies(f)
    psd = series(psd, "psd", minimum=2)
    if psd.size != f.size:
        raise ValueError(f"psd: {psd.size} values against {f.size} frequencies")
    if np.any(psd < 0):
        raise ValueError("psd: must not be negative")
    low, high = number(low, "low"), number(high, "high")
    if not f[0] <= low < high <= f[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the grid {f[0]:g} to {f[-1]:g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), 2001)
    floor = np.maximum(psd, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(floor)))
    return float(np.sqrt(np.trapezoid(values, grid)))


def budget(f, sources, loop, low=1e5, high=1e8, delay=None):
    """Rms output jitter of each source through the loop and their root sum of squares.

    sources maps a name to (kind, psd on f), kind as in transfers.
    """
    shaping = transfers(f, loop, delay)
    result = {}
    for name, item in sources.items():
        try:
            kind, psd = item
        except (TypeError, ValueError) as error:
            raise ValueError(f"source {name}: expected (kind, psd)") from error
        if kind not in shaping:
            raise ValueError(f"source {name}: unknown kind {kind!r} (one of {', '.join(shaping)})")
        psd = np.broadcast_to(np.asarray(psd, dtype=float), np.shape(f))
        result[name] = rms(f, psd * shaping[kind], low, high)
    if "total" in result:
        raise ValueError("a source may not be named total")
    result["total"] = float(np.sqrt(sum(value**2 for value in result.values())))
    return result
