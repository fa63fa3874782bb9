import math

import numpy as np
import pytest

from measure.spur import ripple_amplitude, ripple_spur_dbc

FREF = 250e6


def control(amplitude, harmonic=0.0, drift=0.0, cycles=6, phase=0.7):
    """vc with a ripple at fref and at 2 fref and a steady drift per cycle, on an uneven time grid."""
    steps = np.tile([1e-12, 3e-12, 20e-12, 6e-12], int(cycles / FREF / 30e-12) + 1)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= cycles / FREF]
    v = (0.35 + amplitude * np.cos(2 * np.pi * FREF * t + phase) + harmonic * np.cos(4 * np.pi * FREF * t)
         + drift * t * FREF)
    return t, v


# ripple

def test_amplitude_of_a_known_ripple():
    t, v = control(4e-6, harmonic=3e-6)
    assert ripple_amplitude(t, v, FREF, 1 / FREF, 4) == pytest.approx(4e-6, rel=1e-3)
    assert ripple_amplitude(t, 0.7 - v, FREF, 1 / FREF, 4) == pytest.approx(4e-6, rel=1e-3)
    assert ripple_amplitude(t, v, FREF, 0.37 / FREF, 2) == pytest.approx(4e-6, rel=1e-3)


def test_drift_does_not_read_as_ripple():
    # 1 uV a cycle is a ramp whose own component at fref would read about 0.3 uV
    t, v = control(2e-6, drift=1e-6)
    assert ripple_amplitude(t, v, FREF, 1 / FREF, 4) == pytest.approx(2e-6, rel=1e-3)
    t, v = control(0.0, drift=1e-6)
    assert ripple_amplitude(t, v, FREF, 1 / FREF, 4) < 1e-9


def test_harmonic_alone_reads_nothing():
    t, v = control(0.0, harmonic=5e-6)
    assert ripple_amplitude(t, v, FREF, 1 / FREF, 4) < 1e-9


def test_ripple_span_outside_the_run_fails():
    t, v = control(4e-6)
    with pytest.raises(ValueError, match="outside the data"):
        ripple_amplitude(t, v, FREF, 3 / FREF, 4)
    with pytest.raises(ValueError, match="outside the data"):
        ripple_amplitude(t, v, FREF, -1e-9, 2)


@pytest.mark.parametrize("fref, cycles", [(0.0, 4), (-FREF, 4), (FREF, 0), (FREF, 2.5), ("x", 4)])
def test_bad_ripple_arguments_fail(fref, cycles):
    t, v = control(4e-6)
    with pytest.raises(ValueError):
        ripple_amplitude(t, v, fref, 1 / FREF, cycles)


def test_garbled_waveform_fails():
    t, v = control(4e-6)
    v[100] = np.inf
    with pytest.raises(ValueError, match="v: NaN or inf at index 100"):
        ripple_amplitude(t, v, FREF, 1 / FREF, 4)
    t, v = control(4e-6)
    with pytest.raises(ValueError, match="samples against"):
        ripple_amplitude(t, v[:-2], FREF, 1 / FREF, 4)
    t[50] = t[49]
    with pytest.raises(ValueError, match="not strictly increasing"):
        ripple_amplitude(t, v, FREF, 1 / FREF, 4)


# spur

def test_spur_of_a_known_ripple():
    # 4 uV through 34 GHz/V: beta = 5.44e-4, each sideband 2.72e-4 of the carrier
    assert ripple_spur_dbc(4e-6, 34e9, FREF) == pytest.approx(20 * math.log10(2.72e-4), abs=1e-9)
    assert ripple_spur_dbc(8e-6, 34e9, FREF) == pytest.approx(ripple_spur_dbc(4e-6, 34e9, FREF) + 20 * math.log10(2))
    assert ripple_spur_dbc(4e-6, 34e9, 2 * FREF) == pytest.approx(ripple_spur_dbc(2e-6, 34e9, FREF))


def test_spur_of_no_ripple():
    assert ripple_spur_dbc(0.0, 34e9, FREF) == -300.0


@pytest.mark.parametrize("amplitude, kvco, fref", [(-1e-6, 34e9, FREF), (1e-6, 0.0, FREF), (1e-6, -34e9, FREF),
                                                   (1e-6, 34e9, 0.0), (float("nan"), 34e9, FREF), ("x", 34e9, FREF)])
def test_bad_spur_arguments_fail(amplitude, kvco, fref):
    with pytest.raises(ValueError):
        ripple_spur_dbc(amplitude, kvco, fref)
