from pathlib import Path

import numpy as np
import pytest

from measure.noise import (
    BOLTZMANN,
    budget,
    gated_psd,
    isf,
    kick_shifts,
    loop_parameters,
    open_loop,
    periodic,
    ring_coefficients,
    ring_psd,
    rms,
    thermal_psd,
    transfers,
)

CASES = Path(__file__).parent / "cases"
F = np.logspace(4, 9, 501)
LOOP = {
    "icp_a": 30e-6,
    "r_ohm": 1.2e3,
    "c1_f": 100e-12,
    "c2_f": 3.3e-12,
    "kvco_hz_per_v": 28e9,
    "n": 28,
    "fref_hz": 250e6,
}


def first_order(bandwidth_hz=5e6):
    """A loop that reduces to G = wl/s with no delay: a filter of R alone."""
    r = 1e3
    return {
        "icp_a": 2 * np.pi * bandwidth_hz * 28 / (r * 28e9),
        "r_ohm": r,
        "c1_f": 1.0,
        "c2_f": 1e-30,
        "kvco_hz_per_v": 28e9,
        "n": 28,
        "fref_hz": 250e6,
    }


def kicked_edges(shape, charge, kick_phases, spacing=6, period=1 / 7e9, start=3):
    """Rising edges of an ideal oscillator kicked once every spacing cycles at the given phases."""
    cycles = start + spacing * (len(kick_phases) + 1)
    shifts = shape(np.asarray(kick_phases)) * charge
    edges = np.arange(cycles) * period
    kicks = []
    for index, (phase, shift) in enumerate(zip(kick_phases, shifts)):
        kick = edges[start + spacing * index] + phase * period
        edges[edges > kick] += shift
        kicks.append(kick)
    return edges, np.array(kicks), shifts


# loop transfers

def test_lone_resistor_at_vc_gives_hand_jitter():
    loop = first_order(5e6)
    temp_c = 25.0
    resistance = 1e3
    psd = thermal_psd(resistance, temp_c)
    result = budget(F, {"r": ("voltage", psd)}, loop, 1e5, 1e8, delay=0)

    # integral of S (K/f0)^2 / ((2 pi f)^2 + wl^2) in closed form
    wl = 2 * np.pi * 5e6
    gain = 28e9 / 7e9
    expected = np.sqrt(
        psd * gain**2 / (2 * np.pi * wl) * (np.arctan(2 * np.pi * 1e8 / wl) - np.arctan(2 * np.pi * 1e5 / wl))
    )
    assert psd == pytest.approx(4 * BOLTZMANN * 298.15 * 1e3)
    assert result["r"] == pytest.approx(expected, rel=2e-3)
    assert result["total"] == pytest.approx(expected, rel=2e-3)


def test_psd_doubled_moves_jitter_by_root_two():
    one = budget(F, {"ring": ("phase", ring_psd(F, 1e-9, 1e-2))}, LOOP)["ring"]
    two = budget(F, {"ring": ("phase", 2 * ring_psd(F, 1e-9, 1e-2))}, LOOP)["ring"]
    assert two / one == pytest.approx(np.sqrt(2), rel=1e-6)


def test_total_is_root_sum_of_squares():
    result = budget(F, {"a": ("voltage", 1e-16), "b": ("current", 1e-24)}, LOOP)
    assert result["total"] == pytest.approx(np.hypot(result["a"], result["b"]))
    assert result["a"] != pytest.approx(result["b"], rel=0.1)


def test_ring_noise_is_high_passed_and_vc_noise_band_passed():
    shaping = transfers(F, LOOP)
    peak = np.argmax(shaping["voltage"])
    assert shaping["phase"][0] < 1e-3
    assert shaping["phase"][-1] == pytest.approx(1.0, rel=0.02)
    assert 1e6 < F[peak] < 2e7
    assert shaping["voltage"][0] < 0.01 * shaping["voltage"][peak]
    assert shaping["voltage"][-1] < 1e-4 * shaping["voltage"][peak]


def test_resistor_equals_vc_source_below_the_ripple_pole():
    shaping = transfers(F, LOOP)
    low = F < 1e6
    assert np.allclose(shaping["resistor"][low], shaping["voltage"][low], rtol=0.01)
    assert shaping["resistor"][-1] < 0.1 * shaping["voltage"][-1]


def test_delay_costs_phase():
    f = np.array([5e6, 2e7])
    ratio = open_loop(f, LOOP) / open_loop(f, LOOP, delay=0)
    assert np.degrees(np.angle(ratio)) == pytest.approx(-360 * f * 2e-9)


def test_open_loop_crossover_of_first_order_loop():
    loop = first_order(5e6)
    gain = np.abs(open_loop(np.array([1e6, 5e6, 2e7]), loop, delay=0))
    assert gain == pytest.approx([5.0, 1.0, 0.25], rel=1e-3)


def test_gated_noise():
    assert gated_psd([1e-22, 1e-22], [0.0, 0.0], 0.0125) == pytest.approx([1.25e-24, 1.25e-24])
    assert gated_psd([0.0, 0.0], [1e-22, 1e-23], 0.1) == pytest.approx([1e-24, 1e-25])
    with pytest.raises(ValueError, match="duty: must lie in"):
        gated_psd([1.0], [1.0], 0.0)


def test_thermal_psd_follows_temperature():
    assert thermal_psd(1.44e3, 125) / thermal_psd(1.2e3, 25) == pytest.approx(1.2 * 398.15 / 298.15)


# ring sensitivity

def test_isf_of_known_kick_response_comes_back():
    period = 1 / 7e9
    charge = 0.1e-15

    def shape(phase):
        return 1e3 * np.sin(2 * np.pi * phase) + 300 * np.cos(4 * np.pi * phase) + 100

    phases = np.mod(np.arange(20) * 7 / 20, 1.0)
    edges, kicks, shifts = kicked_edges(shape, charge, phases)
    found, measured, fitted = kick_shifts([edges, edges + 0.37 * period], kicks, 1.5 * period)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert found == pytest.approx(phases, abs=1e-9)
    assert measured == pytest.approx(shifts, abs=1e-18)
    order, sensitivity = isf(found, measured, charge)
    assert sensitivity == pytest.approx(shape(order), rel=1e-6, abs=1e-6)


def test_kick_shift_sign():
    period = 1 / 7e9
    edges, kicks, shifts = kicked_edges(lambda phase: -500 + 0 * phase, 1e-16, [0.2, 0.6, 0.9])
    _, measured, _ = kick_shifts([edges], kicks, period)
    assert np.all(measured < 0)
    assert measured == pytest.approx(shifts, abs=1e-18)


def test_kick_shifts_ignore_a_slow_drift_and_the_settling_edge():
    period = 1 / 7e9
    phases = np.linspace(0.05, 0.95, 10)
    edges, kicks, shifts = kicked_edges(lambda phase: 800 * np.cos(2 * np.pi * phase), 1e-16, phases)
    cycles = np.arange(edges.size)
    drifted = edges + 1e-16 * cycles**2
    after = np.searchsorted(drifted, kicks)
    drifted[after] += 2e-13
    _, measured, _ = kick_shifts([drifted], kicks, 1.2 * period)
    assert measured == pytest.approx(shifts, abs=2e-18)


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.5, 0.9])
    values = np.array([1.0, 3.0, 2.0])
    assert periodic(phases, values, [0.0, 0.95, 0.3, 1.3]) == pytest.approx([1.5, 1.75, 2.0, 2.0])


def test_ring_coefficients():
    sensitivity = np.array([[1.0, -1.0, 2.0, 0.0], [0.5, 0.5, 0.5, 0.5]])
    white = np.array([[4.0, 4.0, 1.0, 9.0], [0.0, 0.0, 0.0, 0.0]])
    flicker = np.array([[1.0, 1.0, 1.0, 1.0], [4.0, 4.0, 4.0, 4.0]])
    w, k = ring_coefficients(sensitivity, white, flicker)
    assert w == pytest.approx((4 + 4 + 4) / 4)
    assert k == pytest.approx(0.5**2 + 1.0**2)


def test_ring_psd():
    f = np.array([1e6, 1e7])
    assert ring_psd(f, 4.0, 0.0) == pytest.approx(4.0 / (2 * np.pi * f) ** 2)
    assert ring_psd(f, 0.0, 1e7)[1] == pytest.approx(1.0 / (2 * np.pi * 1e7) ** 2)


# bad input

def test_missing_loop_key():
    loop = dict(LOOP)
    del loop["c2_f"]
    with pytest.raises(ValueError, match="loop: missing c2_f"):
        loop_parameters(loop)


def test_garbled_loop_value():
    with pytest.raises(ValueError, match="loop icp_a: not a number"):
        loop_parameters(dict(LOOP, icp_a="30u"))
    with pytest.raises(ValueError, match="loop n: must be positive"):
        loop_parameters(dict(LOOP, n=0))
    with pytest.raises(ValueError, match="loop kvco_hz_per_v: must be finite"):
        loop_parameters(dict(LOOP, kvco_hz_per_v=float("nan")))


def test_missing_edge():
    period = 1 / 7e9
    edges, kicks, _ = kicked_edges(lambda phase: 0 * phase, 1e-16, [0.3, 0.4])
    with pytest.raises(ValueError, match="edge is missing or doubled"):
        kick_shifts([np.delete(edges, 10)], kicks, period)


def test_kick_without_settled_edge():
    period = 1 / 7e9
    edges, kicks, _ = kicked_edges(lambda phase: 0 * phase, 1e-16, [0.3, 0.4], spacing=2)
    with pytest.raises(ValueError, match="kick 0: no settled edge"):
        kick_shifts([edges], kicks, 2.5 * period)


def test_garbled_edges():
    with pytest.raises(ValueError, match="edge set 0: NaN or inf"):
        kick_shifts([np.array([0, 1, np.nan, 3, 4.0])], [1.5], 0.1)
    with pytest.raises(ValueError, match="kicks: need at least 1"):
        kick_shifts([np.arange(10.0)], [], 0.1)
    with pytest.raises(ValueError, match="no edge sets"):
        kick_shifts([], [1.0], 0.1)


def test_budget_rejects_unknown_kind_and_bad_band():
    with pytest.raises(ValueError, match="unknown kind 'jitter'"):
        budget(F, {"x": ("jitter", 1.0)}, LOOP)
    with pytest.raises(ValueError, match="outside the grid"):
        rms(F, np.ones_like(F), 1e3, 1e8)
    with pytest.raises(ValueError, match="psd: must not be negative"):
        rms(F, -np.ones_like(F), 1e5, 1e8)


def test_ring_coefficients_reject_bad_shapes():
    with pytest.raises(ValueError, match="shapes differ"):
        ring_coefficients(np.ones((2, 4)), np.ones((2, 3)), np.ones((2, 4)))
    with pytest.raises(ValueError, match="white: NaN or inf"):
        ring_coefficients(np.ones(3), [1.0, np.nan, 1.0], np.ones(3))


def test_isf_rejects_zero_charge():
    with pytest.raises(ValueError, match="charge: must not be zero"):
        isf([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 0.0)
