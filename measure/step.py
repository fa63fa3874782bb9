import numpy as np

from ._check import number, series


def step_error_pct(phase_a, phase_b, step):
    """Largest difference of two per-cycle phase-error trajectories, as a percentage of the step."""
    a = series(phase_a, "phase_a", minimum=2)
    b = series(phase_b, "phase_b", minimum=2)
    step = number(step, "step")
    if step == 0:
        raise ValueError("step: must not be zero")
    if a.size != b.size:
        raise ValueError(f"phase_b: {b.size} cycles against {a.size} in phase_a")
    return float(100 * np.max(np.abs(a - b)) / abs(step))
