from pathlib import Path

import pytest

from measure.logic_output import figure, parse_run

CASES = Path(__file__).parent / "cases"


def run(name):
    return parse_run((CASES / name).read_text(), name)


def test_passing_run():
    figures, failures = run("logic_pass.txt")
    assert failures == []
    assert figures["lock_cycles"] == 1069
    assert figures["lock_us"] == pytest.approx(4.276)
    assert figure(figures, "lock_band", "logic_pass.txt") == 3


def test_failed_checks_are_kept_in_order():
    figures, failures = run("logic_failed.txt")
    assert failures == ["cal_fail not set", "band 3, STATUS band 3, against 7"]
    assert figures["unreachable_reported"] == 0


def test_garbled_line():
    with pytest.raises(ValueError, match=r"line 2 is neither a figure nor a failed check"):
        run("logic_garbled.txt")


def test_run_that_ended_early():
    with pytest.raises(ValueError, match=r"no 'finished = 1' line"):
        run("logic_unfinished.txt")


def test_time_out():
    with pytest.raises(ValueError, match=r"did not finish within its cycle bound"):
        run("logic_timed_out.txt")


def test_lost_failure_line():
    with pytest.raises(ValueError, match=r"checks_failed = 2 against 1 failed lines"):
        run("logic_lost_failure.txt")


def test_value_that_is_not_a_number():
    with pytest.raises(ValueError, match=r"band: 'x' is not a number"):
        parse_run("band = x\nchecks_failed = 0\nfinished = 1\n", "text")


def test_unknown_value_from_the_simulator():
    with pytest.raises(ValueError, match=r"band is nan"):
        parse_run("band = nan\nchecks_failed = 0\nfinished = 1\n", "text")


def test_figure_printed_twice():
    with pytest.raises(ValueError, match=r"band is printed twice"):
        parse_run("band = 1\nband = 2\nchecks_failed = 0\nfinished = 1\n", "text")


def test_missing_figure():
    figures, _ = run("logic_pass.txt")
    with pytest.raises(ValueError, match=r"no 'unknown_outputs' line"):
        figure(figures, "unknown_outputs", "reset")


def test_empty_output():
    with pytest.raises(ValueError, match=r"no 'finished = 1' line"):
        parse_run("", "text")
