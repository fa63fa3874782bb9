from pathlib import Path

import pytest

from measure.search import (band_tables, count_margin, reachable_codes, reachable_slope_counts, search, slope_count, slope_steps,
                            target_count, trim_code, window_count)

ROOT = Path(__file__).parent.parent
SEQUENCER = ROOT / "rtl" / "adaslope_sequencer.sv"
TABLES = ROOT / "rtl" / "adaslope_tables.sv"


def table_text(rows, steps):
    lines = [f"  localparam int SLOPE_STEP{code} = {step};" for code, step in enumerate(steps, 1)]
    lines += ["  always_comb", "    case (band)"]
    for band, (low, high) in enumerate(rows):
        key = "default" if band == 7 else f"3'd{band}"
        lines.append(f"      {key}: begin count_low = WIDTH'({low}); count_high = WIDTH'({high}); end")
    return "\n".join(lines + ["    endcase"])


STEPS = [84, 75, 69, 63, 58, 54, 50]
ROWS = [(51 + band // 4, 101 - 3 * band) for band in range(8)]
KNOWN = table_text(ROWS, STEPS)


# target and tables from the controller

def test_target_of_the_sequencer():
    assert target_count(SEQUENCER.read_text()) == 64
    assert target_count("  localparam int TARGET = 60;\n") == 60


def test_missing_or_repeated_target_fails():
    with pytest.raises(ValueError, match="no localparam int TARGET"):
        target_count("  localparam int TARGETS = 64;\n")
    with pytest.raises(ValueError, match="more than one"):
        target_count("  localparam int TARGET = 64;\n  localparam int TARGET = 60;\n")
    with pytest.raises(ValueError, match="expected text"):
        target_count(None)


def test_tables_of_a_known_text():
    rows = band_tables(KNOWN)
    assert [row["low"] for row in rows] == [51, 51, 51, 51, 52, 52, 52, 52]
    assert [row["high"] for row in rows] == [101, 98, 95, 92, 89, 86, 83, 80]
    assert slope_steps(KNOWN) == STEPS


def test_tables_of_the_controller_enclose_the_target():
    rows = band_tables(TABLES.read_text())
    assert len(rows) == 8
    assert all(row["low"] < 64 < row["high"] for row in rows)
    steps = slope_steps(TABLES.read_text())
    assert steps == sorted(steps, reverse=True)


def test_missing_band_fails():
    text = "\n".join(line for line in KNOWN.splitlines() if "3'd3" not in line)
    with pytest.raises(ValueError, match="no row for band 3"):
        band_tables(text)


def test_repeated_band_fails():
    line = next(line for line in KNOWN.splitlines() if "3'd2" in line)
    with pytest.raises(ValueError, match="band 2 is given twice"):
        band_tables(KNOWN + "\n" + line)


def test_garbled_row_fails():
    with pytest.raises(ValueError, match="no row for band 0"):
        band_tables(KNOWN.replace("count_low = WIDTH'(51); count_high = WIDTH'(101)", "count_low = 51; count_high = 101"))
    with pytest.raises(ValueError, match="SLOPE_STEP1 to SLOPE_STEP7"):
        slope_steps(KNOWN.replace("SLOPE_STEP7", "SLOPE_STEP8"))
    with pytest.raises(ValueError, match="SLOPE_STEP3 is given twice"):
        slope_steps(KNOWN + "\n  localparam int SLOPE_STEP3 = 60;")
    with pytest.raises(ValueError, match="expected text"):
        band_tables(None)
    with pytest.raises(ValueError, match="expected text"):
        slope_steps(None)


def test_swapped_bounds_fail():
    swapped = KNOWN.replace("count_low = WIDTH'(51); count_high = WIDTH'(101)", "count_low = WIDTH'(101); count_high = WIDTH'(51)")
    with pytest.raises(ValueError, match="do not enclose"):
        band_tables(swapped)


def test_steps_that_rise_fail():
    with pytest.raises(ValueError, match="steps rise"):
        slope_steps(KNOWN.replace("SLOPE_STEP1 = 84", "SLOPE_STEP1 = 40"))


# trim

def test_trim_counts_the_steps_not_exceeded():
    assert trim_code(STEPS, 100) == 0
    assert trim_code(STEPS, 84) == 1
    assert trim_code(STEPS, 64) == 3
    assert trim_code(STEPS, 63) == 4
    assert trim_code(STEPS, 50) == 7
    assert trim_code(STEPS, 20) == 7


def test_trim_falls_as_the_count_rises():
    codes = [trim_code(STEPS, count) for count in range(45, 105)]
    assert codes == sorted(codes, reverse=True)
    with pytest.raises(ValueError, match="not a number"):
        trim_code(STEPS, None)
    with pytest.raises(ValueError, match="expected 7"):
        trim_code(STEPS[:6], 60)


# slope count

def test_slope_count_of_a_known_ring():
    # 1.0 GHz more at the raised tap, N = 16: 256 * 1e9 / (16 * 250e6) = 64
    assert slope_count(4.0e9, 5.0e9, 16) == pytest.approx(64.0)
    assert slope_count(7.0e9, 7.7e9, 28) == pytest.approx(25.6)


def test_slope_count_keeps_the_sign_of_the_difference():
    assert slope_count(5.0e9, 4.0e9, 16) == pytest.approx(-64.0)


def test_bad_slope_input_fails():
    with pytest.raises(ValueError, match="not a number"):
        slope_count(None, 5e9, 16)
    with pytest.raises(ValueError, match="positive integer"):
        slope_count(4e9, 5e9, 0)


# slope counts that the sequencer can read

def frequency_of_sum(total, ratio=16):
    """The ring frequency whose four-window sum is total edges at a ratio."""
    return total * ratio * 250e6 / 256


def test_reachable_slope_counts_of_known_sums():
    # sums of 99.65 and 140.30 edges: 140 - 100 = 40 up to 141 - 99 = 42
    assert reachable_slope_counts(frequency_of_sum(99.65), frequency_of_sum(140.30), 16) == [40, 41, 42]
    assert reachable_slope_counts(frequency_of_sum(99.65, 28), frequency_of_sum(140.30, 28), 28) == [40, 41, 42]


def test_whole_sums_read_one_count():
    assert reachable_slope_counts(frequency_of_sum(100.0), frequency_of_sum(140.0), 16) == [40]
    assert reachable_slope_counts(frequency_of_sum(100.0), frequency_of_sum(140.5), 16) == [40, 41]
    assert reachable_slope_counts(frequency_of_sum(99.5), frequency_of_sum(140.0), 16) == [40, 41]


def test_reachable_slope_counts_keep_the_sign():
    assert reachable_slope_counts(frequency_of_sum(140.30), frequency_of_sum(99.65), 16) == [-42, -41, -40]


def test_reachable_codes_near_a_step():
    # counts 57 to 59 straddle SLOPE_STEP5 = 58: 57 and 58 give code 5, 59 gives code 4
    assert reachable_codes(STEPS, frequency_of_sum(99.65), frequency_of_sum(157.30), 16) == [4, 5]
    # counts 40 to 42 all lie under the last step, 50
    assert reachable_codes(STEPS, frequency_of_sum(99.65), frequency_of_sum(140.30), 16) == [7]
    assert reachable_codes(STEPS, frequency_of_sum(10.5), frequency_of_sum(110.5), 16) == [0]


def test_bad_reachable_input_fails():
    with pytest.raises(ValueError, match="not a number"):
        reachable_slope_counts(None, 5e9, 16)
    with pytest.raises(ValueError, match="not a number"):
        reachable_slope_counts(4e9, "fast", 16)
    with pytest.raises(ValueError, match="positive integer"):
        reachable_slope_counts(4e9, 5e9, 0)
    with pytest.raises(ValueError, match="negative"):
        reachable_slope_counts(-4e9, 5e9, 16)
    with pytest.raises(ValueError, match="expected 7"):
        reachable_codes(STEPS[:6], 4e9, 5e9, 16)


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


# final count against its band's bounds

PASSING = {band: 40 * 1.15 ** band for band in range(8)}


def test_search_keeps_a_final_count_inside_its_bounds():
    rows = band_tables(KNOWN)
    # 60.8 at band 3, 70.0 at band 4
    result = search(PASSING, 64, rows)
    assert result["band"] == 3
    assert result["visited"] == [4, 2, 3, 3]
    assert result["passes"] is True
    assert (result["low"], result["high"]) == (51, 92)


def test_search_steps_up_from_a_count_under_the_low_bound():
    rows = band_tables(KNOWN)
    # band 2 ends on 60, inside its bounds, and no step is taken
    assert search({4: 80.0, 2: 60.0, 3: 70.0}, 64, rows)["visited"] == [4, 2, 3, 2]
    # band 2 ends on 50, under its low bound of 51, so band 3 is counted again and kept
    result = search({4: 80.0, 2: 50.0, 3: 70.0}, 64, rows)
    assert result["band"] == 3
    assert result["visited"] == [4, 2, 3, 2, 3]
    assert result["final"] == pytest.approx(70.0)
    assert result["passes"] is True


def test_search_over_the_high_bound_at_band_0_fails():
    rows = band_tables(KNOWN)
    result = search({4: 200.0, 2: 150.0, 1: 120.0, 0: 104.0}, 64, rows)
    assert result["band"] == 0
    assert result["visited"] == [4, 2, 1, 0]
    assert result["passes"] is False
    assert count_margin(result["final"], result["low"], result["high"]) == pytest.approx(-3.0)


def test_search_under_the_low_bound_at_band_7_fails():
    rows = band_tables(KNOWN)
    result = search({4: 30.0, 6: 40.0, 7: 45.0}, 64, rows)
    assert result["band"] == 7
    assert result["visited"] == [4, 6, 7, 7]
    assert result["passes"] is False


def test_search_fails_when_the_neighbour_fails_too():
    rows = band_tables(KNOWN)
    # band 6 ends on 50, under its bound of 52, and band 7 counts 85, over its bound of 80
    result = search({4: 40.0, 6: 50.0, 7: 85.0}, 64, rows)
    assert result["visited"] == [4, 6, 7, 6, 7]
    assert result["band"] == 7
    assert result["passes"] is False


def test_search_names_the_neighbour_it_needs():
    rows = band_tables(KNOWN)
    # the steps 4, 2 and 1 leave band 0, whose 50 is under its bound, and band 1 is then needed
    assert search({4: 80.0, 2: 70.0, 1: 66.0}, 64, rows) == {"need": 0}
    result = search({4: 80.0, 2: 70.0, 1: 66.0, 0: 50.0}, 64, rows)
    assert result["visited"] == [4, 2, 1, 0, 1]
    assert result["band"] == 1
    # band 6 ends on 40 and band 7, counted in the search already, is counted again and kept
    result = search({4: 30.0, 6: 40.0, 7: 70.0}, 64, rows)
    assert result["visited"] == [4, 6, 7, 6, 7]
    assert result["band"] == 7


def test_search_takes_ordered_counts_in_their_turn():
    rows = band_tables(KNOWN)
    # band 2 counts 64 on its step and 65 when counted again at the end: the step keeps bit 1 on
    # the first count, and the second is the one judged against band 2's bounds
    steps = [(4, 109.0), (2, 64.0), (3, 87.0), (2, 65.0)]
    result = search(steps, 64, rows)
    assert result["visited"] == [4, 2, 3, 2]
    assert result["band"] == 2
    assert result["final"] == pytest.approx(65.0)
    assert result["passes"] is True
    # the same counts with the later count of band 2 in every turn send the search to band 1
    assert search(dict(steps), 64, rows) == {"need": 1}
    # in the other order the 65 sends the step down and band 1 comes next
    assert search([(4, 109.0), (2, 65.0), (3, 87.0), (2, 64.0)], 64, rows) == {"need": 1}


def test_search_names_the_band_where_an_ordered_count_departs():
    rows = band_tables(KNOWN)
    # the rule counts band 2 after 80 at band 4; a run that counted band 6 there departs from it
    assert search([(4, 80.0), (6, 60.0)], 64, rows) == {"need": 2}
    # a run that stopped after three counts lacks the fourth
    assert search([(4, 80.0), (2, 60.0), (3, 70.0)], 64, rows) == {"need": 2}


def test_search_rejects_garbled_ordered_counts():
    with pytest.raises(ValueError, match="not a .band, count. pair"):
        search([(4, 80.0, 1)], 64)
    with pytest.raises(ValueError, match="not a band code"):
        search([(9, 80.0)], 64)
    with pytest.raises(ValueError, match="count of band 2"):
        search([(4, 80.0), (2, "x")], 64)


def test_search_rejects_bad_rows():
    with pytest.raises(ValueError, match="expected 8 bands"):
        search(PASSING, 64, band_tables(KNOWN)[:7])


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
