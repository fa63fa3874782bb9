import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import study  # noqa: E402
from spice import header_params  # noqa: E402

CASES = Path(__file__).parent / "cases" / "study"
ROWS = study.read_limits(ROOT / "signoff" / "adaslope.limits.toml")
CONFIGURATION_ROWS = study.read_limits(ROOT / "signoff" / "adaslope.toml")


def row(minimum=None, maximum=None):
    return {"min": minimum, "max": maximum, "unit": "GHz"}


# limits

def test_limits_map_rows_to_figures():
    bottom = next(item for item in ROWS if item["name"] == "range_bottom")
    assert (bottom["bench"], bottom["figure"], bottom["max"], bottom["min"]) == ("vco", "f_bottom_ghz", 4.0, None)
    assert bottom["corners"] == ["tt", "ss", "ff"]
    power = next(item for item in ROWS if item["name"] == "power")
    assert power["corners"] == ["tt"]


def test_gated_figures_skip_stretch_only_rows():
    assert study.figures_of(ROWS, "vco") == ["f_bottom_ghz", "f_top_ghz", "overlap_min_pct"]
    assert study.figures_of(CONFIGURATION_ROWS, "vco") == ["headroom_min_mv", "f_bottom_ghz", "f_top_ghz",
                                                           "overlap_min_pct"]
    assert "analog_area_um2" not in study.figures_of(ROWS, "model")
    assert study.figures_of(ROWS, "loop") == ["step_error_pct", "spur_dbc", "static_phase_ps",
                                              "phase_drift_ps", "power_mw"]
    assert study.gating_rows(ROWS, "loop", "power_mw", "ss") == []


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_limits(tmp_path / "none.toml")


# margins

def test_margin_of_a_maximum_and_a_minimum():
    assert study.margin(row(maximum=4.0), 2.5) == pytest.approx(1.5)
    assert study.margin(row(maximum=4.0), 5.0) == pytest.approx(-1.0)
    assert study.margin(row(minimum=7.0), 12.0) == pytest.approx(5.0)
    assert study.margin(row(minimum=7.0), 6.0) == pytest.approx(-1.0)


def test_margin_with_both_bounds_takes_the_nearer():
    assert study.margin(row(5.0, 14.0), 6.0) == pytest.approx(1.0)
    assert study.margin(row(5.0, 14.0), 13.0) == pytest.approx(1.0)


# values files

def test_values_file_is_read():
    values = study.read_values(CASES / "wires" / "vco-base-tt" / "spec" / "values.csv")
    assert values[0] == ("range_bottom", "tt", 2.4256)
    assert [name for name, _, _ in values] == ["range_bottom", "range_top", "band_overlap", "headroom"]


@pytest.mark.parametrize("name, message", [
    ("values_missing.csv", "values file missing"),
    ("values_empty.csv", "header"),
    ("values_bad_header.csv", "header"),
    ("values_short_line.csv", "line 2 has 4 fields"),
    ("values_not_number.csv", "not a number"),
])
def test_bad_values_file_fails(name, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_values(CASES / name)


def test_header_is_read():
    header = study.read_header(CASES / "wires" / "vco-all-tt" / "spec" / "vco" / "tt_wire_2.0" / "header.spice")
    assert header["corner"] == "tt"
    assert header["temp"] == 25
    assert header["params"] == {"vdd": 0.7, "rscale": 1.0, "cscale": 1.0, "wire": 2.0}


def test_header_without_corner_line_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 25\n.param vdd=0.7\n")
    with pytest.raises(study.StudyError, match="no corner line"):
        study.read_header(path)


def test_header_with_a_garbled_value_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 25\n.param vdd={supply}\n")
    with pytest.raises(study.StudyError, match="line 3 not understood"):
        study.read_header(path)


def test_preamble_keeps_the_header_wire_factors():
    given = header_params("* tt wire=2.0\n.temp 25\n.param vdd=0.7\n.PARAM Wire_Ring=2 wire_vi = 2\n")
    assert {"vdd", "wire_ring", "wire_vi"} <= given
    assert "wire" not in given
    assert "wire_tspc" not in given


# runs

def test_good_run():
    run = study.read_run(CASES / "wires" / "vco-base-tt", "vco", CONFIGURATION_ROWS)
    assert "failed" not in run
    assert run["figures"] == {"f_bottom_ghz": 2.4256, "f_top_ghz": 12.1561, "overlap_min_pct": 66.71,
                              "headroom_min_mv": 12.5}
    assert run["cpu_s"] == 90.3
    assert run["command"].startswith("signoff sim signoff/adaslope.toml vco")


def test_failed_run_keeps_the_bench_message():
    run = study.read_run(CASES / "wires" / "vco-named-tt", "vco", CONFIGURATION_ROWS)
    assert run["failed"].startswith("vco bench failed: point3.data")
    assert study.cell(run, "f_bottom_ghz", "tt", ROWS) == ("failed", "failed")


def test_missing_run_fails(tmp_path):
    run = study.read_run(tmp_path / "vco-base-ss", "vco", ROWS)
    assert "values file missing" in run["failed"]


def test_missed_row_shows_negative_margin():
    run = study.read_run(CASES / "wires" / "vco-all-tt", "vco", CONFIGURATION_ROWS)
    assert study.cell(run, "f_bottom_ghz", "tt", ROWS) == ("4.5", "-0.5, missed")
    assert study.cell(run, "f_top_ghz", "tt", ROWS) == ("6.5", "-0.5, missed")
    assert study.cell(run, "overlap_min_pct", "tt", ROWS) == ("30", "+15")


def test_run_that_signoff_refused_names_the_reason():
    run = study.read_run(CASES / "crossings" / "duty-slow_cold", "duty", ROWS)
    assert "values file missing" in run["failed"]
    assert run["failed"].endswith("signoff said: SIGNOFF ERROR: there is no bench duty; there are: vco, model, loop, logic")
    assert study.cell(run, "duty_min_pct", None, ROWS) == ("failed", "failed")


def test_bench_without_rows_lists_what_it_printed():
    run = study.read_run(CASES / "crossings" / "preset-slow_cold", "preset", ROWS)
    assert run["figures"] == {"preset_error_mv": 12.5, "settle_ns": 3.25}
    assert study.cell(run, "settle_ns", "ss", ROWS) == ("3.25", "no limit")
    assert study.bench_figures(ROWS, "preset", [run]) == ["preset_error_mv", "settle_ns"]


# documents

def test_wire_document(tmp_path):
    target = tmp_path / "wire_loads.md"
    code = study.main(["wires", str(target), "--runs", str(CASES / "wires"), "--benches", "vco",
                       "--corners", "tt", "ss"])
    text = target.read_text()
    assert code == 1
    assert "generated by `make wires`" in text
    assert "| f_bottom_ghz | vco, schematic | at most 4 GHz | 2.4256 | +1.5744 | failed | failed | 4.5 | -0.5, missed |" in text
    ss = text.split("## Corner ss")[1].split("## Runs")[0]
    assert ss.count("| failed | failed | failed | failed | failed | failed |") == 4
    assert "| headroom_min_mv | vco, schematic | at least 0 mV | 12.5 | +12.5 | failed | failed | -20 | -20, missed |" in text
    assert "| vco-named-tt | `signoff sim" in text
    assert "failed: vco bench failed: point3.data" in text


def test_wire_document_with_every_run_complete(tmp_path):
    target = tmp_path / "wire_loads.md"
    assert study.main(["wires", str(target), "--runs", str(CASES / "wires"), "--benches", "vco",
                       "--cases", "base", "all", "--corners", "tt",
                       "--causes", str(CASES / "wire_causes.toml")]) == 0
    losses = target.read_text().split("## Margins that fall by more than a tenth")[1].split("## Runs")[0]
    assert "| f_bottom_ghz | vco | tt | every wire load doubled | +1.574 | -0.5 | 132% |" in losses
    assert "| f_top_ghz | vco | tt | every wire load doubled | +5.156 | -0.5 | 110% |" in losses
    assert "| overlap_min_pct | vco | tt | every wire load doubled | +51.71 | +15 | 71% |" in losses
    assert "vco.f_bottom_ghz: a made-up cause of the test case." in losses


def test_wire_document_without_a_cause_fails(tmp_path, capsys):
    target = tmp_path / "wire_loads.md"
    assert study.main(["wires", str(target), "--runs", str(CASES / "wires"), "--benches", "vco",
                       "--cases", "base", "all", "--corners", "tt"]) == 1
    assert "vco.f_bottom_ghz: no cause written yet." in target.read_text()
    assert "vco.f_bottom_ghz: loses more than a tenth of its margin and has no cause written" in capsys.readouterr().err


def test_share_lost():
    assert study.share_lost(1.0, 0.85) == pytest.approx(0.15)
    assert study.share_lost(0.85, 1.0) == pytest.approx(-0.15 / 0.85)
    assert study.share_lost(2.0, -1.0) == pytest.approx(1.5)
    assert study.share_lost(-1.0, -1.2) == math.inf
    assert study.share_lost(-1.2, -1.0) == 0.0
    with pytest.raises(study.StudyError):
        study.share_lost(math.nan, 1.0)


def test_losses_pick_the_tenth_in_either_case_order():
    runs = {("vco", case, "tt"): {"bench": "vco", "figures": {"f_top_ghz": value}, "missing": {}}
            for case, value in (("base", 8.0), ("named", 7.85), ("all", 7.95))}
    found = study.losses(runs, ROWS, ["vco"], ["base", "named", "all"], ["tt"])
    assert [(item["figure"], item["case"]) for item in found] == [("f_top_ghz", "named")]
    assert found[0]["share"] == pytest.approx(0.15)
    found = study.losses(runs, ROWS, ["vco"], ["base", "all", "named"], ["tt"])
    assert [(item["figure"], item["case"]) for item in found] == [("f_top_ghz", "named")]


def test_causes_file_must_map_names_to_texts(tmp_path):
    path = tmp_path / "causes.toml"
    path.write_text("[cause]\n\"vco.f_top_ghz\" = 3\n")
    with pytest.raises(study.StudyError, match="must map"):
        study.read_causes(path)
    with pytest.raises(study.StudyError):
        study.read_causes(tmp_path / "absent.toml")


def test_crossing_document(tmp_path):
    target = tmp_path / "crossings.md"
    code = study.main(["crossings", str(target), "--runs", str(CASES / "crossings"), "--benches", "preset", "vco", "duty",
                       "pump", "--crossings", "slow_cold", "--limits", str(ROOT / "signoff" / "adaslope.limits.toml")])
    text = target.read_text()
    assert code == 1
    assert "generated by `make crossings`" in text
    assert "| slow, cold | ss, 0.665 V, -40 C, rscale 1.2, cscale 1.1 |" in text
    assert "| settle_ns | preset, schematic | 3.25 | none at ss | no limit |" in text
    assert "| f_bottom_ghz | vco, schematic | failed | unknown | failed |" in text
    assert "| tail_margin_4ghz | duty, schematic | failed | unknown | failed |" in text
    assert "| no figure printed | pump, schematic | failed | unknown | failed |" in text


def test_rows_of_the_configuration_include_its_own_and_the_locked_ones():
    rows = study.read_limits(ROOT / "signoff" / "adaslope.toml")
    names = [row["name"] for row in rows]
    assert "range_top" in names and "preset_leakage" in names


def test_record_keeps_summary_figures():
    assert study.summary("tail_log_sigma_band7") and study.summary("count_margin_4ghz_min")
    assert study.summary("seeds_bw_min_mhz")
    assert not study.summary("duty_ring_seed12_4ghz_pct") and not study.summary("f_band3_top_ghz")
    assert not study.summary("nominal_up_code0_vc250_ua")


def test_record_of_a_crossing_run_reads_back(tmp_path):
    runs = [study.read_run(CASES / "crossings" / "preset-slow_cold", "preset", ROWS),
            study.read_run(CASES / "crossings" / "vco-slow_cold", "vco", ROWS)]
    path = tmp_path / "crossings.csv"
    path.write_text(study.record(runs, "make crossings", "abc1234"))
    figures, conditions = study.read_record(path)
    assert path.read_text().startswith("# generated by make crossings from runs on the tree of abc1234")
    assert figures[("preset", "slow_cold")]["settle_ns"] == 3.25
    assert ("vco", "slow_cold") not in figures
    assert conditions["slow_cold"] == "ss, 0.665 V, -40 C, rscale 1.2, cscale 1.1"


@pytest.mark.parametrize("text, message", [
    ("run,bench,place,figure,value\n", "header"),
    ("run,bench,place,conditions,figure,value\nx,preset,slow_cold,ss,settle_ns\n", "5 fields"),
    ("run,bench,place,conditions,figure,value\nx,preset,slow_cold,ss,settle_ns,fast\n", "not a number"),
    ("run,bench,place,conditions,figure,value\nx,preset,slow_cold,ss,settle_ns,nan\n", "not finite"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "crossings.csv"
    path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(study.StudyError, match="record missing"):
        study.read_record(tmp_path / "crossings.csv")
