import numpy as np
import pytest

from measure.clock import cycle_duties
from measure.settle import NotSettled, settling_time

FREQUENCY = 4e9
TAU = 4e-9
START = 1e-9


def clock(duties, step=0.25e-12, edge=10e-12):
    """Trapezoid clock between 0 and 1, one cycle for each duty, whose 0.5 crossings give it exactly."""
    period = 1 / FREQUENCY
    t = np.arange(0, len(duties) * period, step)
    cycle = np.minimum((t * FREQUENCY).astype(int), len(duties) - 1)
    x = t - cycle * period
    high = np.asarray(duties)[cycle] * period
    v = np.clip(np.minimum(x / edge, (high + edge - x) / edge), 0, 1)
    return t, v


def approach(begin, end=0.5, cycles=160):
    """Cycle end times and duties that move from begin toward end with time constant TAU after START."""
    times = START + np.arange(1, cycles + 1) / FREQUENCY
    return times, end + (begin - end) * np.exp(-(times - START) / TAU)


# duty of each cycle

def test_cycle_duties_follow_a_step():
    t, v = clock([0.4] * 6 + [0.5] * 6)
    ends, duties = cycle_duties(t, v, 0.5)
    assert duties[:5] == pytest.approx([0.4] * 5, abs=0.002)
    assert duties[6:] == pytest.approx([0.5] * (duties.size - 6), abs=0.002)
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, 1 / FREQUENCY), rel=1e-3)


def test_cycle_duties_of_the_inverted_clock():
    t, v = clock([0.3] * 8)
    duties = cycle_duties(t, 1 - v, 0.5)[1]
    assert duties.size == 7
    assert duties == pytest.approx([0.7] * 7, abs=0.002)


def test_cycle_duties_reject_missing_or_garbled_input():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="need at least 2 rising edges, found 1"):
        cycle_duties(t, (t > 0.5e-9).astype(float), 0.5)
    with pytest.raises(ValueError, match="NaN or inf"):
        cycle_duties(t, np.where(t > 0.5e-9, np.nan, 0.0), 0.5)
    with pytest.raises(ValueError, match="not a number"):
        cycle_duties(t, t, "half")


# settling time

def test_settling_time_of_an_exponential_from_either_side():
    expected = TAU * np.log(10)
    for begin in (0.40, 0.60):
        times, duties = approach(begin)
        assert settling_time(times, duties, 0.5, 0.01, START) == pytest.approx(expected, abs=1 / FREQUENCY)


def test_settling_time_counts_from_the_last_exit():
    times, duties = approach(0.40)
    duties[times > 20e-9] = np.where(times[times > 20e-9] < 21e-9, 0.52, duties[times > 20e-9])
    settle = settling_time(times, duties, 0.5, 0.01, START)
    assert settle == pytest.approx(21e-9 - START, abs=1 / FREQUENCY)


def test_settling_time_ignores_samples_before_start():
    times, duties = approach(0.40)
    early = np.concatenate([[0.2e-9, 0.5e-9], times])
    values = np.concatenate([[0.9, 0.1], duties])
    assert settling_time(early, values, 0.5, 0.01, START) == pytest.approx(TAU * np.log(10), abs=1 / FREQUENCY)


def test_settling_time_already_inside_the_band():
    times, duties = approach(0.505)
    assert settling_time(times, duties, 0.5, 0.01, START) == pytest.approx(1 / FREQUENCY)


def test_settling_time_fails_when_never_settled():
    times, duties = approach(0.40, end=0.45)
    with pytest.raises(NotSettled, match="still"):
        settling_time(times, duties, 0.5, 0.01, START)


def test_settling_time_rejects_missing_or_garbled_input():
    times, duties = approach(0.40)

    # garbled input is never read as a record that did not settle
    with pytest.raises(ValueError) as error:
        settling_time(times, np.where(times > 30e-9, np.nan, duties), 0.5, 0.01, START)
    assert not isinstance(error.value, NotSettled)
    with pytest.raises(ValueError, match="must be positive"):
        settling_time(times, duties, 0.5, 0.0, START)
    with pytest.raises(ValueError, match="not before the last sample"):
        settling_time(times, duties, 0.5, 0.01, times[-1])
    with pytest.raises(ValueError, match="NaN or inf"):
        settling_time(times, np.where(times > 10e-9, np.nan, duties), 0.5, 0.01, START)
    with pytest.raises(ValueError, match="samples against"):
        settling_time(times, duties[:-1], 0.5, 0.01, START)
    with pytest.raises(ValueError, match="need at least 2"):
        settling_time([], [], 0.5, 0.01, START)
