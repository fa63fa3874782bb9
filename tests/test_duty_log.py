import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from duty import failed_points, first_row  # noqa: E402
from spice import SimulationError  # noqa: E402

# ngspice -b -o of a search deck at slow and cold: seed 3 fails its operating point, seed 30 runs
RECORDED = (ROOT / "tests" / "cases" / "duty_points_log.txt").read_text()

CONSOLE = "******\n** ngspice-45 : Circuit level simulation program\n******\n\nBatch mode\n\nComments and warnings go to log-file: deck.log\n"


def point(index, rows=428, extra=""):
    return f"point_start {index}\nReset re-loads circuit deck\n{extra}No. of Data Rows : {rows}\n"


# known answers

def test_recorded_log_blames_only_the_failing_point():
    assert failed_points(RECORDED, CONSOLE, [3, 30], "search0_start2") == {3}


def test_clean_log_has_no_failure():
    log = "Circuit: deck\n" + point(0) + point(1) + point(2)
    assert failed_points(log, CONSOLE, [0, 1, 2], "deck") == set()


def test_error_lines_belong_to_the_point_before_them():
    log = point(4) + point(5, 0, "Error: Transient op failed, timestep too small\ntran simulation(s) aborted\n") + point(6)
    assert failed_points(log, CONSOLE, [4, 5, 6], "deck") == {5}


def test_nan_node_voltage_fails_its_point():
    log = point(1, 0, "Transient solution failed -\nxvco.ring1      -nan      -nan\n") + point(2)
    assert failed_points(log, CONSOLE, [1, 2], "deck") == {1}


def test_model_warnings_before_the_first_mark_pass():
    log = "Warning: Model issue on line 35 :\nunrecognized parameter (version) - ignored\n" + point(0)
    assert failed_points(log, CONSOLE, [0], "deck") == set()


# garbled or unplaceable logs

def test_error_before_the_first_mark_fails_the_deck():
    log = "Error: unknown subckt: xvco\n" + point(0)
    with pytest.raises(SimulationError, match="unknown subckt"):
        failed_points(log, CONSOLE, [0], "deck")


def test_error_on_the_console_fails_the_deck():
    with pytest.raises(SimulationError, match="console"):
        failed_points(point(0), CONSOLE + "Error: no such vector v(out)\n", [0], "deck")


def test_missing_mark_fails_the_deck():
    with pytest.raises(SimulationError, match="no mark for point 2"):
        failed_points(point(1), CONSOLE, [1, 2], "deck")


def test_empty_log_fails_the_deck():
    with pytest.raises(SimulationError, match="no mark"):
        failed_points("", CONSOLE, [0], "deck")


@pytest.mark.parametrize("mark", ["point_start 7", "point_start x", "point_start 1 2", "point_start"])
def test_unknown_or_garbled_mark_fails_the_deck(mark):
    with pytest.raises(SimulationError, match="unknown mark"):
        failed_points(point(1) + mark + "\n", CONSOLE, [1], "deck")


def test_repeated_mark_fails_the_deck():
    with pytest.raises(SimulationError, match="marked twice"):
        failed_points(point(1) + point(1), CONSOLE, [1], "deck")


# first row of an operating-point guess

def test_guess_row_known_answer(tmp_path):
    path = tmp_path / "guess.data"
    path.write_text(" time  vc  time  xvco.d2a\n 0.0  0.35  0.0  0.68\n 2e-12  0.36  2e-12  0.10\n")
    assert first_row(path) == {"vc": 0.35, "xvco.d2a": 0.68}


def test_guess_row_of_a_diverged_run_is_none(tmp_path):
    path = tmp_path / "guess.data"
    path.write_text(" time  vc\n")
    assert first_row(path) is None
    path.write_text(" time  vc\n 0.0  nan\n")
    assert first_row(path) is None


@pytest.mark.parametrize("text", [
    " time  vc  time\n 0.0  0.35  1e-12\n",
    " time  vc\n 0.0  0.3x5\n",
    " time  vc\n 0.0\n",
    " vc  time\n 0.35  0.0\n",
])
def test_garbled_guess_row_fails(tmp_path, text):
    path = tmp_path / "guess.data"
    path.write_text(text)
    with pytest.raises(SimulationError):
        first_row(path)


def test_missing_guess_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        first_row(tmp_path / "none.data")
