from pathlib import Path

import numpy as np
import pytest

from measure.clock import (after_first_crossing, check_divided, clearest_edges, counted_frequency, duty_cycle, frequency, high_fraction,
                           missed_edges, period, whole_cycles)
from measure.phase import drift, phase_at, phase_errors, settling_cycle, static_phase
from measure.power import average_power_mw
from measure.spur import reference_spur_dbc
from measure.waveform import crossings, read_table

CASES = Path(__file__).parent / "cases"
FREF = 250e6
FOUT = 7e9
HEADER = " time            v(out)          i(v1)           v(in)\n"


def square(frequency, duty, step=0.5e-12, cycles=40, edge=10e-12):
    """Trapezoid clock between 0 and 1 whose 0.5 crossings give exactly duty."""
    t = np.arange(0, cycles / frequency, step)
    x = np.mod(t * frequency, 1.0) / frequency
    v = np.clip(np.minimum(x / edge, (duty / frequency + edge - x) / edge), 0, 1)
    return t, v


def modulated_edges(beta, count, modulation=FREF, start=0.0):
    """Rising edges of a 7 GHz clock phase-modulated by beta*sin(2*pi*modulation*t)."""
    k = np.arange(count)
    t = k / FOUT
    for _ in range(10):
        t = (k - beta / (2 * np.pi) * np.sin(2 * np.pi * modulation * (t + start))) / FOUT
    return t + start


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


# table reader

def test_read_good_table():
    table = read_table(CASES / "good.txt")
    assert list(table) == ["time", "v(out)", "i(v1)", "v(in)"]
    assert table["time"].size == 30
    assert table["time"][-1] == pytest.approx(1.95e-11)
    assert np.all(table["i(v1)"] == -1e-4)
    assert table["v(in)"][-1] == pytest.approx(0.3325)


def test_read_selected_columns():
    table = read_table(CASES / "good.txt", columns=["v(in)"])
    assert list(table) == ["time", "v(in)"]


def test_read_missing_column():
    with pytest.raises(ValueError, match=r"no column v\(nope\)"):
        read_table(CASES / "good.txt", columns=["v(out)", "v(nope)"])


def test_read_missing_file():
    with pytest.raises(OSError, match="cannot read table"):
        read_table(CASES / "absent.txt")


def test_read_empty_file(tmp_path):
    with pytest.raises(ValueError, match="empty table"):
        read_table(write(tmp_path, "\n \n"))


def test_read_header_without_time():
    with pytest.raises(ValueError, match="no time column"):
        read_table(CASES / "no_time.txt")


def test_read_without_header(tmp_path):
    with pytest.raises(ValueError, match="not vector names"):
        read_table(write(tmp_path, " 0.0 1.0\n 1.0 2.0\n"))


def test_read_garbled_row():
    with pytest.raises(ValueError, match=r"line 5, column v\(out\): '0.000z0000e\+00' is not a number"):
        read_table(CASES / "garbled_row.txt")


def test_read_short_row(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 2 3\n 1e-12 1 2\n")
    with pytest.raises(ValueError, match="line 3 has 3 fields, header has 4"):
        read_table(path)


def test_read_nan(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 2 3\n 1e-12 1 nan 3\n")
    with pytest.raises(ValueError, match=r"line 3, column i\(v1\) is nan"):
        read_table(path)


def test_read_time_backwards(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 2 3\n 2e-12 1 2 3\n 1e-12 1 2 3\n")
    with pytest.raises(ValueError, match="time not strictly increasing at line 4"):
        read_table(path)


def test_read_single_row(tmp_path):
    with pytest.raises(ValueError, match="at least 2 data rows, got 1"):
        read_table(write(tmp_path, HEADER + " 0 1 2 3\n"))


# crossings

def test_crossings_of_a_sine():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    rises = crossings(t, v, 0.0, "rise")
    falls = crossings(t, v, 0.0, "fall")
    first_rise = (2 * np.pi - 0.3) / (2 * np.pi * 1e9)
    assert rises == pytest.approx(first_rise + np.arange(4) * 1e-9, abs=1e-14)
    assert falls == pytest.approx(first_rise - 0.5e-9 + np.arange(4) * 1e-9, abs=1e-14)


def test_crossing_on_a_sample_counts_once():
    t = np.arange(7) * 1e-12
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5, 0.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1e-12])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([3e-12])


def test_crossing_flat_on_level():
    t = np.arange(5) * 1e-12
    v = np.array([0.0, 0.5, 0.5, 0.5, 1.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1e-12])
    assert crossings(t, v, 0.5, "fall").size == 0


def test_crossings_bad_edge():
    with pytest.raises(ValueError, match="edge must be 'rise' or 'fall'"):
        crossings([0, 1], [0, 1], 0.5, "both")


def test_crossings_bad_input():
    with pytest.raises(ValueError, match="v: NaN or inf at index 1"):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError, match="t: not strictly increasing at index 2"):
        crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError, match="v: 2 samples against 3"):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError, match="t: need at least 2 samples"):
        crossings([], [], 0.5)


# clock

def test_clock_at_7ghz_with_30_percent_duty():
    t, v = square(FOUT, 0.30)
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    assert period(rises) == pytest.approx(142.857e-12, abs=0.1e-12)
    assert period(falls) == pytest.approx(142.857e-12, abs=0.1e-12)
    assert frequency(rises) == pytest.approx(7e9, rel=1e-4)
    assert falls[0] - rises[0] == pytest.approx(0.30 / FOUT, abs=0.01e-12)
    assert duty_cycle(t, v, 0.5) == pytest.approx(0.30, abs=0.002)
    assert duty_cycle(t, 1 - v, 0.5) == pytest.approx(0.70, abs=0.002)


def test_clock_too_few_edges():
    with pytest.raises(ValueError, match="edges: need at least 2 samples, got 1"):
        period([1e-9])
    with pytest.raises(ValueError, match="edges: not strictly increasing"):
        frequency([1e-9, 2e-9, 2e-9])
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="need at least 2 rising edges, found 1"):
        duty_cycle(t, (t > 0.5e-9).astype(float), 0.5)


def test_whole_cycles_from_either_edge():
    t, v = square(FOUT, 0.30)
    for wave in (v, 1 - v):
        frequency_hz, duty = whole_cycles(t, wave, 0.5)
        assert frequency_hz == pytest.approx(7e9, rel=1e-4)
    assert whole_cycles(t, v, 0.5)[1] == pytest.approx(0.30, abs=0.002)
    assert whole_cycles(t, 1 - v, 0.5)[1] == pytest.approx(0.70, abs=0.002)


def test_whole_cycles_of_one_and_a_half_periods():
    # starts high, falls, rises, falls: one cycle from the falls, high 30% of it
    t, v = square(FOUT, 0.30)
    period_s = 1 / FOUT
    inside = (t > t[0] + 0.1 * period_s) & (t < t[0] + 0.1 * period_s + 1.4 * period_s)
    crossed = crossings(t[inside], v[inside], 0.5, "rise")
    assert crossed.size == 1
    frequency_hz, duty = whole_cycles(t[inside], v[inside], 0.5)
    assert frequency_hz == pytest.approx(7e9, rel=1e-3)
    assert duty == pytest.approx(0.30, abs=0.005)


def test_whole_cycles_too_few_crossings():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="need two crossings of one direction, found 1"):
        whole_cycles(t, ((t > 0.3e-9) & (t < 0.6e-9)).astype(float), 0.5)
    with pytest.raises(ValueError, match="found 0"):
        whole_cycles(t, np.zeros(t.size), 0.5)
    with pytest.raises(ValueError, match="NaN"):
        whole_cycles(t, np.full(t.size, np.nan), 0.5)


def kicked(early, first_high):
    """A 7 GHz clock of 40% duty whose first edge comes early by early seconds.

    The record starts high when first_high, so the early edge is a fall, else low and a rise.
    square's edges cross 0.5 at 5 ps into their 10 ps ramp.
    """
    t, v = square(FOUT, 0.40, cycles=3)
    period_s = 1 / FOUT
    if first_high:
        # from 0.2 periods: high until the fall at 0.4 periods, which the kick brings forward
        start = 0.2 * period_s
        wave = v.copy()
        fall = 0.4 * period_s + 5e-12
        wave[(t >= fall - early) & (t < fall + 5e-12)] = 0.0
    else:
        # from 0.5 periods: low until the rise at 1.0 period, which the kick brings forward
        start = 0.5 * period_s
        wave = v.copy()
        rise = period_s + 5e-12
        wave[(t >= rise - early) & (t < rise + 5e-12)] = 1.0
    inside = t >= start
    return t[inside], wave[inside]


def test_after_first_crossing_drops_an_early_edge_of_either_direction():
    for first_high in (True, False):
        t, v = kicked(16e-12, first_high)
        # the early edge biases the whole record by about 16 ps over two periods
        wrong, _ = whole_cycles(t, v, 0.5)
        assert abs(wrong / 7e9 - 1) > 0.03
        kept_t, kept_v = after_first_crossing(t, v, 0.5)
        assert kept_t[0] > t[0]
        frequency_hz, duty = whole_cycles(kept_t, kept_v, 0.5)
        assert frequency_hz == pytest.approx(7e9, rel=2e-3)
        assert duty == pytest.approx(0.40, abs=0.005)


def test_after_first_crossing_keeps_the_samples_after_the_crossing_only():
    t = np.linspace(0, 1e-9, 11)
    v = np.array([0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1], dtype=float)
    kept_t, kept_v = after_first_crossing(t, v, 0.5)
    assert kept_t[0] == pytest.approx(0.3e-9)
    assert np.array_equal(kept_v, v[3:])
    # the same record inverted drops the same samples
    kept_t, _ = after_first_crossing(t, 1 - v, 0.5)
    assert kept_t[0] == pytest.approx(0.3e-9)


def test_after_first_crossing_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="no crossing"):
        after_first_crossing(t, np.zeros(t.size), 0.5)
    with pytest.raises(ValueError, match="NaN"):
        after_first_crossing(t, np.full(t.size, np.nan), 0.5)
    with pytest.raises(ValueError, match="samples against"):
        after_first_crossing(t, np.zeros(5), 0.5)
    with pytest.raises(ValueError, match="not strictly increasing"):
        after_first_crossing(t[::-1], np.zeros(t.size), 0.5)


# phase

def reference(count=40):
    return 1e-9 + np.arange(count) / FREF


def test_feedback_late_is_positive():
    ref = reference()
    used, phase = phase_errors(ref, ref + 400e-12)
    assert np.array_equal(used, ref)
    assert phase == pytest.approx(np.full(ref.size, 400e-12), abs=1e-18)


def test_feedback_early_is_negative():
    ref = reference()
    _, phase = phase_errors(ref, ref - 400e-12)
    assert phase == pytest.approx(np.full(ref.size, -400e-12), abs=1e-18)


def test_feedback_picks_nearest_edge():
    ref = reference()
    feedback = np.sort(np.concatenate((ref + 300e-12, ref + 2.5e-9)))
    _, phase = phase_errors(ref, feedback)
    assert phase == pytest.approx(np.full(ref.size, 300e-12), abs=1e-18)


def test_feedback_edge_missing():
    ref = reference()
    feedback = np.delete(ref + 100e-12, 7)
    with pytest.raises(ValueError, match=f"reference edge at {ref[7]:.6g}"):
        phase_errors(ref, feedback)


def test_drift_of_a_ramp():
    ramp = np.arange(50) * 1e-12
    assert drift(ramp) == pytest.approx(19e-12)
    assert drift(ramp[::-1]) == pytest.approx(19e-12)
    assert drift(ramp, cycles=5) == pytest.approx(4e-12)


def test_static_phase_keeps_sign():
    settled = np.concatenate((np.full(30, 900e-12), np.tile([100e-12, 300e-12], 10)))
    assert static_phase(settled) == pytest.approx(200e-12)
    assert static_phase(-settled) == pytest.approx(-200e-12)
    assert static_phase(settled, cycles=1) == pytest.approx(300e-12)


def test_drift_too_few_samples():
    with pytest.raises(ValueError, match="need at least 20 samples, got 19"):
        drift(np.zeros(19))
    with pytest.raises(ValueError, match="need at least 20 samples"):
        static_phase(np.zeros(5))
    with pytest.raises(ValueError, match="phase: NaN or inf"):
        drift(np.full(25, np.nan))
    with pytest.raises(ValueError, match="cycles: must be a positive integer"):
        drift(np.zeros(25), cycles=0)


def test_settling_of_a_decay():
    # 400 ps decaying with a 20-cycle time constant: a window of 20 drifts by
    # 400 exp(-k/20) (1 - exp(-19/20)) ps, which falls to 1 ps at k = 110.1
    k = np.arange(200)
    phase = 400e-12 * np.exp(-k / 20)
    assert settling_cycle(phase, 20, 1e-12) == 111
    assert settling_cycle(-phase, 20, 1e-12) == 111
    assert settling_cycle(phase, 20, 2e-12) == 97


def test_settling_waits_for_a_late_kick():
    phase = np.zeros(100)
    phase[60] = 5e-12
    assert settling_cycle(phase, 20, 1e-12) == 61
    assert settling_cycle(phase, 20, 10e-12) == 0


def test_settling_never_reached():
    ramp = np.arange(50) * 1e-12
    with pytest.raises(ValueError, match="still drift"):
        settling_cycle(ramp, 20, 1e-12)
    with pytest.raises(ValueError, match="need at least 20"):
        settling_cycle(np.zeros(10), 20, 1e-12)
    with pytest.raises(ValueError, match="limit must be positive"):
        settling_cycle(np.zeros(30), 20, -1e-12)
    with pytest.raises(ValueError, match="NaN"):
        settling_cycle(np.full(30, np.nan), 20, 1e-12)


def test_phase_at_nearest_edge():
    ref = reference(10)
    phase = np.arange(10) * 10e-12
    assert phase_at(ref, phase, ref[4] + 1.9e-9) == pytest.approx(40e-12)
    assert phase_at(ref, phase, ref[4] + 2.1e-9) == pytest.approx(50e-12)
    with pytest.raises(ValueError, match="no reference edge within one period"):
        phase_at(ref, phase, ref[-1] + 5e-9)


# spur

def test_spur_of_known_modulation():
    assert reference_spur_dbc(modulated_edges(0.02, 1400), FREF) == pytest.approx(-40.0, abs=0.3)
    assert reference_spur_dbc(modulated_edges(0.002, 1000, start=3e-6), FREF) == pytest.approx(-60.0, abs=0.3)


def test_spur_of_clean_clock():
    spur = reference_spur_dbc(modulated_edges(0.0, 1400, start=2e-6), FREF)
    assert np.isfinite(spur) and spur < -100


def test_spur_only_at_fref():
    assert reference_spur_dbc(modulated_edges(0.02, 1400, modulation=2 * FREF), FREF) < -100


def test_spur_too_short():
    with pytest.raises(ValueError, match="fewer than 2 reference periods"):
        reference_spur_dbc(modulated_edges(0.02, 50), FREF)
    with pytest.raises(ValueError, match="edges: NaN or inf"):
        reference_spur_dbc(np.full(100, np.nan), FREF)
    with pytest.raises(ValueError, match="fref must be positive"):
        reference_spur_dbc(modulated_edges(0.02, 100), 0)


# power

def test_power_of_constant_current():
    t = np.linspace(0, 10e-9, 101)
    assert average_power_mw(t, np.full(t.size, -1e-3), 0.7, 2e-9, 8e-9) == pytest.approx(0.7)
    assert average_power_mw(t, np.full(t.size, 1e-3), 0.7, 2e-9, 8e-9) == pytest.approx(-0.7)


def test_power_window_between_samples():
    t = np.linspace(0, 10e-9, 11)
    current = -1e-3 * t / 10e-9
    assert average_power_mw(t, current, 0.7, 2.5e-9, 6.5e-9) == pytest.approx(0.7 * 0.45)


def test_power_bad_window():
    t = np.linspace(0, 10e-9, 11)
    current = np.full(t.size, -1e-3)
    with pytest.raises(ValueError, match="outside the data"):
        average_power_mw(t, current, 0.7, 5e-9, 11e-9)
    with pytest.raises(ValueError, match="empty window"):
        average_power_mw(t, current, 0.7, 5e-9, 5e-9)
    with pytest.raises(ValueError, match="vdd must be positive"):
        average_power_mw(t, current, 0.0, 1e-9, 5e-9)
    with pytest.raises(ValueError, match="i_supply: NaN or inf at index 3"):
        current[3] = np.nan
        average_power_mw(t, current, 0.7, 1e-9, 5e-9)


def test_high_fraction_of_a_30_percent_clock():
    t, v = square(4e9, 0.30)
    assert high_fraction(t, v, 0.5) == pytest.approx(0.30, abs=0.005)
    assert high_fraction(t, 1 - v, 0.5) == pytest.approx(0.70, abs=0.005)


def test_high_fraction_of_a_held_output():
    t = np.linspace(0, 1e-9, 101)
    assert high_fraction(t, np.full(t.size, 0.7), 0.35) == 1.0
    assert high_fraction(t, np.zeros(t.size), 0.35) == 0.0


def test_high_fraction_splits_a_step_at_its_crossing():
    # one step from 0 to 1 crossing 0.5 halfway, then high: 0.5 of the first step is high
    assert high_fraction([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.5) == pytest.approx(0.75)
    assert high_fraction([0.0, 1.0, 2.0], [1.0, 0.0, 0.0], 0.5) == pytest.approx(0.25)


def test_high_fraction_rejects_bad_input():
    with pytest.raises(ValueError):
        high_fraction([0.0], [1.0], 0.5)
    with pytest.raises(ValueError):
        high_fraction([0.0, 1.0], [1.0], 0.5)
    with pytest.raises(ValueError):
        high_fraction([0.0, 1.0], [1.0, float("nan")], 0.5)


# frequency at ring1, as the search counts it

def test_counted_frequency_of_a_recorded_ring_whose_out_stands_still():
    # tt, band 3 at vc = 0.35 V with bypass high: the ring runs and out stays at ref
    table = read_table(CASES / "ring1_out_stopped.txt")
    assert crossings(table["time"], table["v(out)"], 0.35, "rise").size == 0
    f = counted_frequency(table["time"], table["v(xvco.ring1)"], table["v(d2a)"], 0.35)
    # the vco bench's line of band 3 at tt runs 6.57 GHz at the preset tap, 0.3515 V
    assert f == pytest.approx(6.55e9, rel=0.01)
    halves = crossings(table["time"], table["v(d2a)"], 0.35, "rise")
    assert frequency(halves) == pytest.approx(f / 2, rel=0.01)
    with pytest.raises(ValueError, match="need at least 2 rising edges, found 0"):
        counted_frequency(table["time"], table["v(out)"], table["v(d2a)"], 0.35)


def test_counted_frequency_fails_on_a_divider_that_drops_or_adds_an_edge():
    table = read_table(CASES / "ring1_out_stopped.txt")
    t, ring, divided = table["time"], table["v(xvco.ring1)"], table["v(d2a)"]
    # d2a held low over one of its pulses drops an edge
    rises = crossings(t, divided, 0.35, "rise")
    falls = crossings(t, divided, 0.35, "fall")
    dropped = divided.copy()
    dropped[(t > rises[2] - 5e-12) & (t < falls[falls > rises[2]][0] + 5e-12)] = 0.0
    with pytest.raises(ValueError, match="divided: "):
        counted_frequency(t, ring, dropped, 0.35)
    # d2a that follows the ring rises twice as often
    with pytest.raises(ValueError, match="divided: .* rising edges over"):
        counted_frequency(t, ring, ring, 0.35)
    with pytest.raises(ValueError, match="samples against"):
        counted_frequency(t, ring, divided[:-3], 0.35)


def test_clearest_edges_takes_the_direction_away_from_the_divided_rises():
    # a duty bench run at the passives-low crossing (band 7, 11.4 GHz): the divided node rose
    # 0.2 ps after ring1's last falling edge, and its first period was still 8 ps long
    rises = np.array([190.5, 278.1, 365.8, 453.4, 541.1, 628.7, 716.4, 804.0]) * 1e-12
    falls = np.array([144.5, 232.1, 319.8, 407.4, 495.1, 582.7, 670.3, 758.0, 845.6]) * 1e-12
    divided = np.array([136.3, 319.5, 495.2, 670.2, 845.8]) * 1e-12
    with pytest.raises(ValueError, match="3 rising edges over 8 ring cycles"):
        check_divided(falls, divided)
    chosen = clearest_edges(rises, falls, divided)
    assert chosen is not falls and np.array_equal(chosen, rises)
    assert check_divided(chosen, divided) == 3
    # in the other order of arguments the same direction is taken
    assert np.array_equal(clearest_edges(falls, rises, divided), rises)
    # rises 0.05 ps before the divided rises lose to the falls, whose nearest is 0.1 ps away
    assert np.array_equal(clearest_edges(divided[1:] - 0.05e-12, falls, divided), falls)


def test_clearest_edges_takes_more_edges_with_no_divided_rise_and_fails_on_garbage():
    edges = np.arange(8) * 100e-12
    assert clearest_edges(edges[:5], edges, np.array([])).size == 8
    with pytest.raises(ValueError, match="finite"):
        clearest_edges(edges, edges, [np.nan])
    with pytest.raises(ValueError, match="rises: not strictly increasing"):
        clearest_edges(edges[::-1], edges, edges)
    # a short run with two rises and one fall takes the rises, in either order
    assert np.array_equal(clearest_edges(edges[:2], edges[1:2] + 50e-12, []), edges[:2])
    assert np.array_equal(clearest_edges(edges[1:2] + 50e-12, edges[:2], []), edges[:2])
    with pytest.raises(ValueError, match="neither direction has two edges"):
        clearest_edges(edges[:1], edges[1:2], [])


def test_check_divided_counts_half_the_cycles_either_way():
    edges = np.arange(8) * 100e-12
    # seven cycles: three or four rises of the divided node, each 20 ps after a ring edge
    assert check_divided(edges, edges[0::2] + 20e-12) == 4
    assert check_divided(edges, edges[1::2] + 20e-12) == 3
    with pytest.raises(ValueError, match="2 rising edges over 7 ring cycles"):
        check_divided(edges, edges[1:5:2] + 20e-12)
    # the right number of rises with one of them a cycle late
    with pytest.raises(ValueError, match=r"ring edges between its rises \[1, 3, 2, 1\]"):
        check_divided(edges, np.array([1, 4, 6]) * 100e-12 + 20e-12)
    with pytest.raises(ValueError, match="edges: not strictly increasing"):
        check_divided(edges[::-1], edges)
    with pytest.raises(ValueError, match="finite"):
        check_divided(edges, [np.nan])


# edges passed by a buffer

def delayed(t, v, delay):
    return np.interp(t - delay, t, v, left=v[0])


def test_missed_edges_of_a_delayed_clock_is_zero():
    t, v = square(7e9, 0.34)
    # a delay of 0.3 period and one of 1.4 periods both pass every edge
    assert missed_edges(t, v, delayed(t, v, 0.3 / 7e9), 0.5) == 0
    late = t >= 2 / 7e9
    assert missed_edges(t[late], v[late], delayed(t, v, 1.4 / 7e9)[late], 0.5) == 0


def test_missed_edges_counts_one_dropped_pulse_and_one_split_pulse():
    t, v = square(7e9, 0.5)
    out = delayed(t, v, 20e-12)
    period = 1 / 7e9
    dropped = out.copy()
    dropped[(t > 10 * period) & (t < 11 * period)] = 0.0
    assert missed_edges(t, v, dropped, 0.5) == 1

    # a notch in the middle of one high time splits its pulse in two
    split = out.copy()
    split[(t > 20 * period + 20e-12 + 0.2 * period) & (t < 20 * period + 20e-12 + 0.3 * period)] = 0.0
    assert missed_edges(t, v, split, 0.5) == 1
    assert missed_edges(t, v, np.minimum(dropped, split), 0.5) == 2


def test_missed_edges_of_a_stopped_or_doubled_output():
    t, v = square(4e9, 0.5, cycles=20)
    assert missed_edges(t, v, np.zeros_like(t), 0.5) == 19
    assert missed_edges(t, v, np.ones_like(t), 0.5) == 19
    _, doubled = square(8e9, 0.5, cycles=40)
    assert missed_edges(t, v, doubled[:t.size], 0.5) == 19


def test_missed_edges_of_an_output_at_half_the_rate():
    # 40 input rises make 39 periods, of which the 20 output rises fill 20 and leave 19 empty
    t, v = square(8e9, 0.5, cycles=40)
    _, half = square(4e9, 0.5, cycles=20)
    assert missed_edges(t, v, half[:t.size], 0.5) == 19


def test_missed_edges_rejects_bad_input():
    t, v = square(7e9, 0.5)
    with pytest.raises(ValueError):
        missed_edges(t, np.zeros_like(t), v, 0.5)
    with pytest.raises(ValueError):
        missed_edges(t, v, v[:-1], 0.5)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        missed_edges(t, v, bad, 0.5)
    with pytest.raises(ValueError):
        missed_edges(t[::-1], v, v, 0.5)
    with pytest.raises(ValueError):
        missed_edges(t, v, v, "mid")
