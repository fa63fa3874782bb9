import numpy as np
import pytest

from measure.fit import (band_line, curve_point, edge_counts, filter_admittance, filter_rc, line, pfd_timing, pulse_width,
                         stage_delay)

FREQUENCY = np.logspace(4, 10, 61)


def test_line_value_and_slope():
    value, slope, residual = line([0.25, 0.35, 0.45], [31e-6, 30e-6, 29e-6], 0.35)
    assert value == pytest.approx(30e-6)
    assert slope == pytest.approx(-10e-6)
    assert residual == pytest.approx(0, abs=1e-15)


def test_line_rejects_bad_input():
    with pytest.raises(ValueError, match="3 samples against 2"):
        line([0.25, 0.35], [1.0, 2.0, 3.0], 0.3)
    with pytest.raises(ValueError, match="slope is undefined"):
        line([0.3, 0.3], [1.0, 2.0], 0.3)


def test_band_line_knee_and_intercept():
    # 25 GHz/V through 7 GHz at 0.36 V, so 0 Hz at 0.08 V and 0.5 GHz at 0.1 V
    vc = np.array([0.25, 0.35, 0.45])
    fit = band_line(vc, 25e9 * (vc - 0.08), 0.5e9)
    assert fit["gain"] == pytest.approx(25e9)
    assert fit["v0"] == pytest.approx(0.08)
    assert fit["knee"] == pytest.approx(0.10)


def test_band_line_rejects_falling_line():
    with pytest.raises(ValueError, match="not positive"):
        band_line([0.25, 0.45], [5e9, 4e9], 0.5e9)


@pytest.mark.parametrize("r, c1, c2", [(1.2e3, 100e-12, 3.3e-12), (2.4e3, 10e-12, 3.3e-12), (0.6e3, 100e-12, 6.6e-12)])
def test_filter_fit_recovers_values(r, c1, c2):
    fit = filter_rc(FREQUENCY, 1 / filter_admittance(FREQUENCY, r, c1, c2))
    assert fit["r"] == pytest.approx(r, rel=1e-6)
    assert fit["c1"] == pytest.approx(c1, rel=1e-6)
    assert fit["c2"] == pytest.approx(c2, rel=1e-6)
    assert fit["misfit"] < 1e-6


def test_filter_fit_rejects_a_resistor():
    with pytest.raises(ValueError, match="not capacitive"):
        filter_rc(FREQUENCY, np.full(FREQUENCY.size, 1e3 + 0j))


def test_filter_fit_rejects_nan():
    impedance = 1 / filter_admittance(FREQUENCY, 1.2e3, 100e-12, 3.3e-12)
    impedance[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        filter_rc(FREQUENCY, impedance)


def test_edge_counts_of_a_divide_by_28():
    clock = np.arange(200) * 80e-12
    divided = clock[10::28] + 105e-12
    assert list(edge_counts(clock, divided)) == [28] * (divided.size - 1)


def test_edge_counts_show_a_dropped_pulse():
    clock = np.delete(np.arange(200) * 80e-12, 50)
    divided = np.arange(200)[10::28] * 80e-12 + 1e-12
    assert list(edge_counts(clock, divided))[:3] == [28, 27, 28]


def test_edge_counts_need_clock_around_divided():
    with pytest.raises(ValueError, match="outside the span"):
        edge_counts([1e-9, 2e-9], [0.5e-9, 1.5e-9])


def test_stage_delay_known_answer():
    inputs = np.arange(10) * 80e-12
    assert stage_delay(inputs, inputs[1::2] + 25e-12) == pytest.approx(25e-12)


def test_stage_delay_rejects_output_first():
    with pytest.raises(ValueError, match="before the first input"):
        stage_delay([1e-9, 2e-9], [0.5e-9])


def test_pulse_width_and_its_window():
    rises = [1e-9, 5e-9]
    falls = [1.05e-9, 5.25e-9]
    assert pulse_width(rises, falls, 4e-9, 6e-9) == pytest.approx(250e-12)
    assert pulse_width(rises, falls, 0, 2e-9) == pytest.approx(50e-12)
    with pytest.raises(ValueError, match="2 rising edges"):
        pulse_width(rises, falls, 0, 6e-9)
    with pytest.raises(ValueError, match="never falls"):
        pulse_width(rises, [1.05e-9], 4e-9, 6e-9)


def test_curve_point_on_a_compressed_curve():
    # f = 7e9 + 25e9 (vc - 0.36) - 40e9 (vc - 0.36)^2
    vc = np.array([0.25, 0.35, 0.45])
    f = 7e9 + 25e9 * (vc - 0.36) - 40e9 * (vc - 0.36) ** 2
    point, slope = curve_point(vc, f, 7e9)
    assert point == pytest.approx(0.36)
    assert slope == pytest.approx(25e9)


def test_curve_point_outside_the_points_fails():
    with pytest.raises(ValueError, match="not reached once"):
        curve_point([0.25, 0.35, 0.45], [4e9, 5e9, 6e9], 7e9)


def test_pfd_timing_known_answer():
    # resets of 45 and 52 ps, dn sets 8 ps after up: 200 + 8 + 45 and 200 - 8 + 52
    timing = pfd_timing(200e-12, 253e-12, 244e-12, 45e-12, 52e-12)
    assert timing["reset_up"] == pytest.approx(45e-12)
    assert timing["reset_dn"] == pytest.approx(52e-12)
    assert timing["dn_skew"] == pytest.approx(8e-12)


def test_pfd_timing_swapped_sides_change_sign():
    assert pfd_timing(200e-12, 244e-12, 253e-12, 52e-12, 45e-12)["dn_skew"] == pytest.approx(-8e-12)


def test_pfd_timing_rejects_short_leading_pulse():
    with pytest.raises(ValueError, match="not longer than the input lead"):
        pfd_timing(200e-12, 150e-12, 237e-12, 45e-12, 52e-12)
