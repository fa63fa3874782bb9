from pathlib import Path

import pytest

from measure.search import count_bounds, count_margin, search, window_count

SEQUENCER = Path(__file__).parent.parent / "rtl" / "adaslope_sequencer.sv"
BOUNDS = """
  localparam int TARGET     = 64;
  localparam int COUNT_HIGH = 97;
  localparam int COUNT_LOW  = 53;
"""


# bounds from the sequencer

def test_bounds_of_a_known_text():
    assert count_bounds(BOUNDS) == {"target": 64, "count_low": 53, "count_high": 97}


def test_bounds_of_the_sequencer_enclose_its_target():
    bounds = count_bounds(SEQUENCER.read_text())
    assert bounds["target"] == 64
    assert bounds["count_low"] < 64 < bounds["count_high"]


def test_missing_bound_fails():
    with pytest.raises(ValueError, match="no localparam COUNT_LOW"):
        count_bounds(BOUNDS.replace("COUNT_LOW ", "COUNT_LEAST "))


def test_garbled_bound_fails():
    with pytest.raises(ValueError, match="not a plain integer"):
        count_bounds(BOUNDS.replace("= 97", "= 8'd97"))
    with pytest.raises(ValueError, match="expected text"):
        count_bounds(None)


def test_repeated_bound_fails():
    with pytest.raises(ValueError, match="declared twice"):
        count_bounds(BOUNDS + "  localparam int COUNT_HIGH = 90;\n")


def test_swapped_bounds_fail():
    swapped = BOUNDS.replace("= 97", "= 5x").replace("= 53", "= 97").replace("= 5x", "= 53")
    with pytest.raises(ValueError, match="do not enclose"):
        count_bounds(swapped)


# count from a frequency

def test_count_at_both_targets():
    assert window_count(7e9, 28) == pytest.approx(64.0)
    assert window_count(4e9, 16) == pytest.approx(64.0)
    assert window_count(4e9, 28) == pytest.approx(36.571, abs=1e-3)
    assert window_count(0.0, 16) == 0.0


def test_bad_count_input_fails():
    with pytest.raises(ValueError, match="negative"):
        window_count(-1e9, 16)
    with pytest.raises(ValueError, match="positive integer"):
        window_count(4e9, 0)
    with pytest.raises(ValueError, match="positive integer"):
        window_count(4e9, 16.0)
    with pytest.raises(ValueError, match="not a number"):
        window_count("fast", 16)


# search

RISING = {band: 30 * 1.17 ** band for band in range(8)}


def test_search_keeps_the_highest_band_at_or_below_target():
    # 56.2 at band 4, 77.0 at 6, 65.8 at 5
    result = search(RISING, 64)
    assert result["band"] == 4
    assert result["visited"] == [4, 6, 5, 4]
    assert result["final"] == pytest.approx(30 * 1.17 ** 4)


def test_search_moves_down_on_a_high_count():
    assert search({band: 100.0 for band in range(8)}, 64)["visited"] == [4, 2, 1, 0]
    assert search({band: 10.0 for band in range(8)}, 64)["visited"] == [4, 6, 7, 7]


def test_search_names_the_count_it_needs():
    assert search({}, 64) == {"need": 4}
    assert search({4: 56.2}, 64) == {"need": 6}
    assert search({4: 80.0}, 64) == {"need": 2}


def test_search_asks_for_the_final_band_when_uncounted():
    # 4, 2 and 1 all count high, so the search ends in band 0, which it has not counted
    assert search({4: 80.0, 2: 70.0, 1: 70.0}, 64) == {"need": 0}
    result = search({4: 80.0, 2: 70.0, 1: 70.0, 0: 58.0}, 64)
    assert result["band"] == 0
    assert result["visited"] == [4, 2, 1, 0]
    assert result["final"] == pytest.approx(58.0)


def test_search_rejects_bad_counts():
    with pytest.raises(ValueError, match="not a band code"):
        search({8: 50.0}, 64)
    with pytest.raises(ValueError, match="count of band 4"):
        search({4: float("nan")}, 64)


# margin to the bounds

def test_margin_takes_the_nearer_bound_in_both_orders():
    assert count_margin(60.0, 53, 97) == pytest.approx(7.0)
    assert count_margin(95.0, 53, 97) == pytest.approx(2.0)


def test_margin_outside_is_negative():
    assert count_margin(50.0, 53, 97) == pytest.approx(-3.0)
    assert count_margin(99.0, 53, 97) == pytest.approx(-2.0)


def test_margin_rejects_bad_input():
    with pytest.raises(ValueError, match="must lie above"):
        count_margin(60.0, 97, 53)
    with pytest.raises(ValueError, match="not a number"):
        count_margin(None, 53, 97)
