import numpy as np

from ._check import increasing, number, pair, series


def cycle_steps(t, v, times):
    """Change of v from each of the given times to the next, v interpolated linearly."""
    t, v = pair(t, v, "t", "v")
    times = increasing(times, "times")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(f"times: {times[0]:.6g} to {times[-1]:.6g} s lies outside the data "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.diff(np.interp(times, t, v))


def net_charge(t, nodes, times):
    """Mean charge per cycle into a set of capacitors, each given as (voltage, capacitance in F).

    Every capacitor's voltage is sampled at the same times, one a cycle at the same phase, so the
    charge that moves between the capacitors inside a cycle cancels and only the net charge
    delivered to them remains.
    """
    nodes = list(nodes)
    if not nodes:
        raise ValueError("nodes: none given")
    total = None
    for index, (v, capacitance) in enumerate(nodes):
        capacitance = number(capacitance, f"capacitance {index}")
        if capacitance <= 0:
            raise ValueError(f"capacitance {index}: must be positive, got {capacitance}")
        steps = capacitance * cycle_steps(t, v, times)
        total = steps if total is None else total + steps
    return float(total.mean())


def zero_offset(offsets, charges):
    """Offset at which the net charge rises through zero, interpolated between the samples on either side.

    The samples may come in any order. Along the sorted offsets the charge must go from negative
    to positive once and never fall back, as a later feedback edge lengthens the up pulse. A
    sample at exactly zero charge is its own answer.
    """
    offsets = series(offsets, "offsets", minimum=2)
    charges = series(charges, "charges", minimum=2)
    if charges.size != offsets.size:
        raise ValueError(f"charges: {charges.size} samples against {offsets.size} offsets")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise ValueError("offsets: the same offset appears twice")

    signs = np.sign(charges)
    falls = np.flatnonzero(np.diff(signs) < 0)
    if falls.size:
        raise ValueError(f"charges: the charge falls from {charges[falls[0]]:.6g} to {charges[falls[0] + 1]:.6g} "
                         f"between offsets {offsets[falls[0]]:.6g} and {offsets[falls[0] + 1]:.6g}")
    if signs[0] > 0 or signs[-1] < 0:
        raise ValueError(f"charges: no sign change over offsets {offsets[0]:.6g} to {offsets[-1]:.6g}")
    exact = np.flatnonzero(signs == 0)
    if exact.size > 1:
        raise ValueError("charges: more than one sample at zero charge")
    if exact.size:
        return float(offsets[exact[0]])
    low = np.flatnonzero(signs < 0)[-1]
    high = low + 1
    fraction = charges[low] / (charges[low] - charges[high])
    return float(offsets[low] + fraction * (offsets[high] - offsets[low]))


def next_offset(offsets, charges, slope, reach):
    """The next offset to run toward zero net charge, from the samples run so far.

    Once the samples bracket zero the answer is their interpolated root. Before that it steps
    along a line toward zero and goes reach beyond that line's root, so that the next sample lands
    on the other side: from a single sample the line has the given slope (charge per second of
    offset, the pump current that the step lengthens), from more the two samples of least charge
    set it.
    """
    offsets = series(offsets, "offsets")
    charges = series(charges, "charges")
    slope = number(slope, "slope")
    reach = number(reach, "reach")
    if slope <= 0 or reach <= 0:
        raise ValueError(f"slope and reach must be positive, got {slope} and {reach}")
    if charges.size != offsets.size:
        raise ValueError(f"charges: {charges.size} samples against {offsets.size} offsets")
    if np.any(charges >= 0) and np.any(charges <= 0):
        return zero_offset(offsets, charges)

    first = int(np.argmin(np.abs(charges)))
    if offsets.size > 1:
        second = int(np.argsort(np.abs(charges))[1])
        if offsets[first] == offsets[second]:
            raise ValueError("offsets: the same offset appears twice")
        slope = (charges[second] - charges[first]) / (offsets[second] - offsets[first])
        if slope <= 0:
            raise ValueError(f"charges: {charges[first]:.6g} at {offsets[first]:.6g} and {charges[second]:.6g} at "
                             f"{offsets[second]:.6g} do not rise with the offset")
    root = offsets[first] - charges[first] / slope
    return float(root + np.sign(root - offsets[first]) * reach)
