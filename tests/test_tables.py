import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from preset import sweep  # noqa: E402
from spice import SimulationError, table  # noqa: E402

NAMES = ["v-sweep", "i(vvc)"]


def write(tmp_path, text):
    path = tmp_path / "tie_off.data"
    path.write_text(text)
    return path


def sweep_text(first, last, step):
    count = int(round((last - first) / step)) + 1
    rows = [f" {first + index * step:.6e} {1e-6 * (0.35 - first - index * step):.6e}" for index in range(count)]
    return " v-sweep i(vvc)\n" + "\n".join(rows) + "\n"


def test_table_by_column(tmp_path):
    data = table(write(tmp_path, sweep_text(0.25, 0.45, 0.05)), NAMES, 5)
    assert data["v-sweep"] == pytest.approx([0.25, 0.30, 0.35, 0.40, 0.45])
    assert data["i(vvc)"][0] == pytest.approx(1e-7)
    assert data["i(vvc)"][-1] == pytest.approx(-1e-7)


def test_table_with_other_rows_or_header_fails(tmp_path):
    path = write(tmp_path, sweep_text(0.25, 0.45, 0.05))
    with pytest.raises(SimulationError, match="expected \\(6, 2\\)"):
        table(path, NAMES, 6)
    with pytest.raises(SimulationError, match="header"):
        table(path, ["i(vvc)", "v-sweep"], 5)
    with pytest.raises(SimulationError, match="header missing"):
        table(write(tmp_path, "\n"), NAMES, 5)
    with pytest.raises(SimulationError, match="cannot read"):
        table(tmp_path / "absent.data", NAMES, 5)


def test_garbled_table_fails(tmp_path):
    text = sweep_text(0.25, 0.45, 0.05)
    with pytest.raises(SimulationError, match="unparsed row"):
        table(write(tmp_path, text.replace("3.000000e-01", "3.0e-01x")), NAMES, 5)
    with pytest.raises(SimulationError, match="finite"):
        table(write(tmp_path, text.replace("3.000000e-01", "nan")), NAMES, 5)


def test_sweep_checks_both_ends(tmp_path):
    data = sweep(write(tmp_path, sweep_text(0.25, 0.45, 0.005)), NAMES, 0.25, 0.45, 0.005)
    assert data["v-sweep"].size == 41
    with pytest.raises(SimulationError, match="sweep runs 0.26 to 0.46 V"):
        sweep(write(tmp_path, sweep_text(0.26, 0.46, 0.005)), NAMES, 0.25, 0.45, 0.005)
    with pytest.raises(SimulationError, match="expected \\(41, 2\\)"):
        sweep(write(tmp_path, sweep_text(0.25, 0.40, 0.005)), NAMES, 0.25, 0.45, 0.005)
