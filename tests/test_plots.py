import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import plots  # noqa: E402
from spice import SimulationError  # noqa: E402

TRACE = """release 1.000000000000000e-07
cycle 1.000000000000000e-07 0.000001 OFF 0 0 0 0 0 0.000000e+00
cycle 1.040000000000000e-07 0.010000 BIAS 0 0 0 0 0 1.000000e+08
cycle 1.080000000000000e-07 0.300000 PRESET 0 1 0 0 0 2.400000e+09
cycle 1.120000000000000e-07 0.351000 SEARCH 4 1 0 0 1 8.700000e+09
cycle 1.160000000000000e-07 0.351000 SLOPE 3 1 0 0 1 6.600000e+09
cycle 1.200000000000000e-07 0.390000 SLOPE 3 1 1 0 0 7.400000e+09
cycle 1.240000000000000e-07 0.399000 CLOSE 3 1 1 0 0 7.700000e+09
cycle 1.280000000000000e-07 0.380000 TRACK 3 0 0 0 1 7.100000e+09
cycle 1.320000000000000e-07 0.369000 TRACK 3 0 0 1 0 7.000000e+09
end 1.340000000000000e-07 0.369000
"""


def written(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return path


def test_trace_columns(tmp_path):
    trace = plots.read_trace(written(tmp_path, TRACE))
    assert trace["release"] == pytest.approx(100e-9)
    assert trace["end"] == pytest.approx(134e-9)
    assert trace["state"][3] == "SEARCH"
    assert list(trace["band"]) == [0, 0, 0, 4, 3, 3, 3, 3, 3]
    assert list(trace["done"]) == [0, 0, 0, 1, 1, 0, 0, 1, 0]
    assert trace["vc"][-1] == pytest.approx(0.369)
    assert trace["frequency"][3] == pytest.approx(8.7e9)


def test_phases_split_the_slope_count_and_take_close_into_track(tmp_path):
    trace = plots.read_trace(written(tmp_path, TRACE))
    spans = plots.phases(trace)
    assert [name for name, _, _ in spans] == ["OFF", "BIAS", "PRESET", "SEARCH", "SLOPE", "SLOPE, tie raised",
                                              "TRACK"]
    name, start, stop = spans[5]
    assert (start, stop) == pytest.approx((120e-9, 124e-9))
    assert spans[-1][2] == pytest.approx(134e-9)
    assert plots.lock_time(trace) == pytest.approx(132e-9)


def test_no_lock_gives_none(tmp_path):
    text = TRACE.replace("TRACK 3 0 0 1 0", "TRACK 3 0 0 0 0")
    assert plots.lock_time(plots.read_trace(written(tmp_path, text))) is None


@pytest.mark.parametrize("old, new", [
    ("SEARCH 4 1 0 0 1", "SEARCH x 1 0 0 1"),
    ("SEARCH 4 1 0 0 1", "HUNT 4 1 0 0 1"),
    ("TRACK 3 0 0 1 0", "TRACK 3 0 0 z 0"),
    ("0.351000 SLOPE", "nan SLOPE"),
    ("6.600000e+09\n", "\n"),
    ("end 1.340000000000000e-07 0.369000\n", "end 1.340000000000000e-07 0.369000\ncycle 1.36e-07\n"),
])
def test_garbled_line_fails(tmp_path, old, new):
    assert old in TRACE
    with pytest.raises(SimulationError):
        plots.read_trace(written(tmp_path, TRACE.replace(old, new)))


def test_cycle_times_must_rise(tmp_path):
    text = TRACE.replace("cycle 1.160000000000000e-07", "cycle 1.100000000000000e-07")
    with pytest.raises(SimulationError, match="do not rise"):
        plots.read_trace(written(tmp_path, text))


@pytest.mark.parametrize("text, message", [
    ("", "no release line"),
    ("release 1e-07\n", "no cycle lines"),
    ("".join(TRACE.splitlines(keepends=True)[:-1]), "no end line"),
])
def test_short_trace_fails(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        plots.read_trace(written(tmp_path, text))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        plots.read_trace(tmp_path / "none.txt")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ValueError, match="no routed layout"):
        plots.layout(tmp_path / "routed.png", tmp_path)
    assert not (tmp_path / "routed.png").exists()


def test_phases_cover_the_trace(tmp_path):
    trace = plots.read_trace(written(tmp_path, TRACE))
    spans = plots.phases(trace)
    assert spans[0][1] == trace["time"][0]
    assert np.all(np.diff([start for _, start, _ in spans]) > 0)
    assert all(spans[index][2] == spans[index + 1][1] for index in range(len(spans) - 1))
