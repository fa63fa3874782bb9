import numpy as np
import pytest

from measure.charge import cycle_steps, net_charge, next_offset, zero_offset

PERIOD = 4e-9


def pumped(drift, cycles=6, step=10e-12):
    """A control voltage that steps by drift at the middle of every cycle, with a decaying kick on top."""
    t = np.arange(0, cycles * PERIOD + step / 2, step)
    phase = np.mod(t, PERIOD)
    count = np.floor(t / PERIOD) + (phase >= PERIOD / 2)
    kick = np.where(phase >= PERIOD / 2, 1e-3 * np.exp(-(phase - PERIOD / 2) / 0.3e-9), 0.0)
    return t, 0.35 + drift * count + kick


# per cycle

def test_drift_of_a_stepped_voltage():
    t, v = pumped(2e-6)
    times = PERIOD * np.arange(1, 6) + 0.1e-9
    assert cycle_steps(t, 0.7 - v, times) == pytest.approx(np.full(4, -2e-6), rel=1e-6)
    assert net_charge(t, [(v, 200e-12)], times) == pytest.approx(0.4e-15, rel=1e-6)
    assert cycle_steps(t, v, times) == pytest.approx(np.full(4, 2e-6), rel=1e-6)


def test_charge_that_moves_between_capacitors_cancels():
    # 1 fC lands on the small capacitor at the start of every cycle, and half of it moves onto the
    # large one at the middle
    t = np.linspace(0, 5 * PERIOD, 5001)
    cycle = np.floor(t / PERIOD)
    moved = 0.5e-15 * (np.mod(t, PERIOD) >= PERIOD / 2)
    small, large = 5e-12, 200e-12
    vc = 0.35 + (1e-15 * (cycle + 1) - 0.5e-15 * cycle - moved) / small
    c1 = 0.35 + (0.5e-15 * cycle + moved) / large
    times = PERIOD * (np.arange(5) + 0.25)
    assert net_charge(t, [(vc, small), (c1, large)], times) == pytest.approx(1e-15, rel=1e-9)
    assert net_charge(t, [(c1, large), (vc, small)], times) == pytest.approx(1e-15, rel=1e-9)
    assert net_charge(t, [(c1, large)], times) == pytest.approx(0.5e-15, rel=1e-9)
    assert net_charge(t, [(vc, 2 * small), (c1, large)], times) == pytest.approx(1.5e-15, rel=1e-9)


def test_sample_times_outside_the_run_fail():
    t, v = pumped(1e-6)
    with pytest.raises(ValueError, match="outside the data"):
        cycle_steps(t, v, [PERIOD, 7 * PERIOD])
    with pytest.raises(ValueError, match="times: not strictly increasing"):
        cycle_steps(t, v, [2 * PERIOD, PERIOD])
    with pytest.raises(ValueError, match="times: need at least 2"):
        cycle_steps(t, v, [PERIOD])


def test_garbled_waveform_fails():
    t, v = pumped(1e-6)
    v[40] = np.nan
    with pytest.raises(ValueError, match="v: NaN or inf at index 40"):
        cycle_steps(t, v, [PERIOD, 2 * PERIOD])
    t, v = pumped(1e-6)
    with pytest.raises(ValueError, match="samples against"):
        cycle_steps(t, v[:-1], [PERIOD, 2 * PERIOD])
    with pytest.raises(ValueError, match="capacitance 0: must be positive"):
        net_charge(t, [(v, -1e-12)], [PERIOD, 2 * PERIOD])
    with pytest.raises(ValueError, match="nodes: none given"):
        net_charge(t, [], [PERIOD, 2 * PERIOD])


# zero-charge offset

def test_root_of_a_line_in_any_order():
    # 60 uA: 0.06 fC a picosecond, zero at +7 ps
    offsets = np.array([-20e-12, 0.0, 20e-12])
    charges = 60e-6 * (offsets - 7e-12)
    assert zero_offset(offsets, charges) == pytest.approx(7e-12, rel=1e-9)
    assert zero_offset(offsets[::-1], charges[::-1]) == pytest.approx(7e-12, rel=1e-9)
    assert zero_offset(offsets[[1, 2, 0]], charges[[1, 2, 0]]) == pytest.approx(7e-12, rel=1e-9)


def test_root_uses_the_pair_on_either_side():
    # up 40 uA above zero offset and down 60 uA below it, zero at -5 ps
    offsets = np.array([-20e-12, -2e-12, 0.0, 15e-12])
    charges = np.where(offsets > 0, 40e-6 * offsets, 60e-6 * offsets) + 0.3e-15
    assert zero_offset(offsets, charges) == pytest.approx(-5e-12, rel=1e-9)


def test_root_at_an_exact_sample():
    assert zero_offset([-1e-12, 3e-12, 9e-12], [-0.1e-15, 0.0, 0.2e-15]) == 3e-12


def test_root_without_sign_change_fails():
    with pytest.raises(ValueError, match="no sign change"):
        zero_offset([0.0, 10e-12], [0.1e-15, 0.5e-15])
    with pytest.raises(ValueError, match="no sign change"):
        zero_offset([0.0, 10e-12], [-0.5e-15, -0.1e-15])


def test_falling_charge_fails():
    # a swapped ref and fb, or up and down
    with pytest.raises(ValueError, match="the charge falls"):
        zero_offset([0.0, 10e-12], [0.5e-15, -0.1e-15])
    with pytest.raises(ValueError, match="the charge falls"):
        zero_offset([0.0, 5e-12, 10e-12, 15e-12], [-0.5e-15, 0.1e-15, -0.1e-15, 0.3e-15])


@pytest.mark.parametrize("offsets, charges", [([0.0], [0.1e-15]), ([0.0, 1e-12], [0.1e-15]),
                                              ([0.0, 0.0], [-0.1e-15, 0.1e-15]), ([0.0, 1e-12], [-0.1e-15, "x"]),
                                              ([0.0, 1e-12], [-0.1e-15, np.nan]), ([0.0, 1e-12, 2e-12], [-1.0, 0.0, 0.0])])
def test_garbled_samples_fail(offsets, charges):
    with pytest.raises(ValueError):
        zero_offset(offsets, charges)


# next offset

def test_first_step_follows_the_given_current():
    # -0.3 fC at zero offset with 50 uA lengthened: root at 6 ps, run 2 ps past it
    assert next_offset([0.0], [-0.3e-15], 50e-6, 2e-12) == pytest.approx(8e-12)
    assert next_offset([0.0], [0.3e-15], 50e-6, 2e-12) == pytest.approx(-8e-12)


def test_step_from_two_samples_on_one_side():
    # 60 uA through both samples, zero at 10 ps
    offsets = [0.0, 4e-12]
    charges = [-0.6e-15, -0.36e-15]
    assert next_offset(offsets, charges, 1e-6, 2e-12) == pytest.approx(12e-12)
    assert next_offset(offsets[::-1], charges[::-1], 1e-6, 2e-12) == pytest.approx(12e-12)


def test_step_inside_a_bracket_is_the_root():
    offsets = [0.0, 15e-12, 10e-12]
    charges = [-0.5e-15, 0.25e-15, 0.0005e-15]
    assert next_offset(offsets, charges, 50e-6, 2e-12) == pytest.approx(zero_offset(offsets, charges))
    assert 0 < next_offset(offsets, charges, 50e-6, 2e-12) < 10e-12


def test_bad_steps_fail():
    with pytest.raises(ValueError, match="do not rise"):
        next_offset([0.0, 4e-12], [-0.36e-15, -0.6e-15], 50e-6, 2e-12)
    with pytest.raises(ValueError, match="must be positive"):
        next_offset([0.0], [-0.3e-15], -50e-6, 2e-12)
    with pytest.raises(ValueError, match="must be positive"):
        next_offset([0.0], [-0.3e-15], 50e-6, 0.0)
    with pytest.raises(ValueError, match="samples against"):
        next_offset([0.0, 1e-12], [-0.3e-15], 50e-6, 2e-12)
    with pytest.raises(ValueError, match="need at least 1"):
        next_offset([], [], 50e-6, 2e-12)
