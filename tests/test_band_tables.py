import importlib.util
import math
from pathlib import Path

import pytest

from measure.search import band_tables, slope_steps, trim_code

ROOT = Path(__file__).parent.parent

spec = importlib.util.spec_from_file_location("band_table_generator", ROOT / "model" / "tables.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def params(name, preset_v, v0, gain=2e10, rise=0.06, vdd=0.735):
    # at 0.735 V the window is 0.25 to 0.45 V
    return {"name": name, "preset_v": preset_v, "preset_high_v": preset_v + rise, "v0": [v0] * 8, "gain": [gain] * 8,
            "window": generator.window(vdd)}


def test_committed_tables_match_the_generator():
    assert generator.main(["--check"]) == 0


def test_bounds_of_one_file():
    # 64 (0.35 - 0.05)/(0.45 - 0.05) = 48 and 64 (0.35 - 0.05)/(0.25 - 0.05) = 96
    low, high = generator.bounds([params("a", 0.35, 0.05)])[0]
    assert (low, high) == (48, 96)


def test_bounds_follow_the_window_at_the_file_supply():
    # at 0.665 V the top is 0.38 V: 64 (0.35 - 0.05)/(0.38 - 0.05) = 58.18, and the bottom holds
    low, high = generator.bounds([params("a", 0.35, 0.05, vdd=0.665)])[0]
    assert (low, high) == (59, 96)


def test_bounds_take_the_tightest_file_in_both_orders():
    lower = params("a", 0.35, 0.05)
    # 64 (0.36 - 0.0)/0.45 = 51.2 and 64 (0.36 - 0.0)/0.25 = 92.16
    higher = params("b", 0.36, 0.0)
    for files in ([lower, higher], [higher, lower]):
        assert generator.bounds(files)[3] == (52, 92)


def test_a_file_that_misses_the_window_fails():
    with pytest.raises(ValueError, match="do not straddle"):
        generator.bounds([params("a", 0.35, 0.30)])


def test_trim_reset_code_at_the_centre_gain():
    nominal = params("tt.sv", 0.35, 0.05)
    gain = 1e9
    steps = generator.thresholds(nominal, gain)
    # a slope count whose estimate is the centre gain wants ratio 1.0, the reset code 4:
    # 256 * 0.06 V * 1 GHz/V / 250 MHz = 61.44
    count = gain * 256 * 0.06 / 250e6
    assert count == pytest.approx(61.44)
    assert generator.trim_code(steps, math.floor(count)) == 4
    # a count 24% lower wants 1.24 (code 7) and one 32% higher wants 0.76 (code 1)
    assert generator.trim_code(steps, math.floor(count / 1.24)) == 7
    assert generator.trim_code(steps, math.floor(count / 0.76)) == 1


def test_slope_count_ignores_v0():
    low, high = params("a", 0.35, 0.05), params("b", 0.35, 0.10)
    assert generator.line_slope_count(low, 3, 28) == pytest.approx(generator.line_slope_count(high, 3, 28))
    # 256 * 2e10 * 0.06 / (28 * 250e6) = 43.89
    assert generator.line_slope_count(low, 3, 28) == pytest.approx(43.886, abs=1e-3)


def test_a_tap_that_does_not_rise_fails():
    with pytest.raises(ValueError, match="does not lie above"):
        generator.step(params("a", 0.35, 0.05, rise=0.0))


def test_generated_text_reads_back():
    files = [params("tt.sv", 0.35, 0.05), params("ss.sv", 0.33, 0.08), params("ff.sv", 0.37, 0.02)]
    table = generator.tables(files)
    rows = band_tables(generator.verilog(table))
    assert [(row["low"], row["high"]) for row in rows] == table["bounds"]
    assert slope_steps(generator.verilog(table)) == table["thresholds"]
    assert trim_code(table["thresholds"], 60) == generator.trim_code(table["thresholds"], 60)


def test_the_first_file_must_be_tt():
    with pytest.raises(ValueError, match="must be tt.sv"):
        generator.tables([params("ss.sv", 0.33, 0.08)])
