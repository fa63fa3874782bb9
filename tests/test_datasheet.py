import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import datasheet  # noqa: E402
import study  # noqa: E402

ROWS = study.read_limits(ROOT / "signoff" / "adaslope.toml")


def report_folder(tmp_path, items, values, verdict="OPEN", release=False):
    folder = tmp_path / "adaslope"
    (folder / "spec").mkdir(parents=True)
    checks = {"spec": {"status": "open", "items": items, "notes": ["stretch row power_stretch, met on the schematic"]}}
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "release": release, "checks": checks}))
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{name},{where},{value},GHz,schematic\n" for name, where, value in values))
    return folder


def test_every_row_has_a_label_and_a_source():
    for row in ROWS:
        assert datasheet.label(row)
        assert datasheet.ROW_SOURCES.get(row["name"], datasheet.SOURCES.get(row["bench"]))


def test_row_without_a_label_fails():
    with pytest.raises(study.StudyError, match="no label"):
        datasheet.label({"name": "new_row"})


def test_report_statuses_and_values(tmp_path):
    folder = report_folder(tmp_path, [{"name": "range_top", "status": "pass"},
                                      {"name": "gain_ratio_max", "status": "error", "pending": "missed"}],
                           [("range_top", "tt", 6.5), ("range_top", "ss", 9.65)])
    report = datasheet.read_report(folder)
    rows = {row["name"]: row for row in ROWS}
    assert report["values"]["range_top", "ss"] == 9.65
    assert datasheet.status_text(rows["range_top"], report["status"]) == "met"
    assert datasheet.status_text(rows["gain_ratio_max"], report["status"]).startswith("missed, pending")
    assert datasheet.status_text(rows["power_stretch"], report["status"]) == "stretch met"
    assert datasheet.corner_cell(rows["range_top"], report, "ss") == "9.65"
    assert datasheet.corner_cell(rows["range_top"], report, "tt") == "6.5 (missed)"
    with pytest.raises(study.StudyError, match="no value at ff"):
        datasheet.corner_cell(rows["range_top"], report, "ff")
    with pytest.raises(study.StudyError, match="no status"):
        datasheet.status_text(rows["range_bottom"], report["status"])


@pytest.mark.parametrize("text, message", [("{", "not JSON"), ('{"checks": {}}', "no verdict"),
                                           ('{"verdict": "OPEN", "checks": {}}', "no spec check")])
def test_garbled_report_fails(tmp_path, text, message):
    folder = report_folder(tmp_path, [], [])
    (folder / "report.json").write_text(text)
    with pytest.raises(study.StudyError, match=message):
        datasheet.read_report(folder)


def test_missing_report_fails(tmp_path):
    with pytest.raises(study.StudyError, match="report.json missing"):
        datasheet.read_report(tmp_path)


def test_crossing_cell_marks_a_miss_on_either_bound():
    rows = {row["name"]: row for row in ROWS}
    crossings = {("vco", "slow_cold"): {"f_top_ghz": 6.5, "f_bottom_ghz": 3.5}}
    assert datasheet.crossing_cell(rows["range_top"], crossings, "slow_cold") == "6.5 (missed)"
    assert datasheet.crossing_cell(rows["range_bottom"], crossings, "slow_cold") == "3.5"
    assert datasheet.crossing_cell(rows["range_top"], crossings, "fast_hot") == "not run"
    assert datasheet.crossing_cell(rows["power"], crossings, "slow_cold") == "tt only"


def test_tail_margin_with_its_error():
    figures = {"tail_margin_4ghz": -10.68, "tail_count_4ghz": 103.68, "tail_log_sigma_band0": 0.196,
               "tail_seeds_band0": 30.0}
    # 103.68 x 0.196 x 0.4342
    assert datasheet.tail("4ghz", 0)(figures) == "-10.68 ± 8.82"


def test_figure_table_names_a_missing_figure():
    columns = [("tt", lambda bench: {"seeds_unserved": 0.0})]
    assert datasheet.figure_table("Figure", datasheet.DIES[:1], columns)[2] == "| seeds that no band serves, of 30 | 0 |"
    with pytest.raises(study.StudyError, match="duty printed no count_margin_min"):
        datasheet.figure_table("Figure", datasheet.DIES[1:2], columns)


def test_pending_line_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("adaslope:spec:lock    missed\nwire_loads_doubled\n")
    with pytest.raises(study.StudyError, match="line 2 has no reason"):
        datasheet.read_pending(path)


def test_readme_block_is_replaced_and_must_exist():
    readme = f"# adaslope\n\n{datasheet.README_START}\nold\n{datasheet.README_END}\n\n## Use\n"
    text = datasheet.readme_text(readme, ["| a |"], "run of abc1234")
    assert "old" not in text and "| a |" in text and text.endswith("## Use\n")
    with pytest.raises(study.StudyError, match="no generated results block"):
        datasheet.readme_text("# adaslope\n", ["| a |"], "run")


def test_release_section_lists_what_holds_the_release(tmp_path):
    folder = report_folder(tmp_path, [{"name": "range_top", "status": "pass"},
                                      {"name": "gain_ratio_max", "status": "error", "text": "no file", "pending": "x"}],
                           [], verdict="FAIL", release=True)
    lines = datasheet.release_section(datasheet.read_report(folder), "release run of abc1234",
                                      [("adaslope:spec:gain_ratio_max", "missed"), ("wire_loads_doubled", "missed")])
    assert "**SIGNOFF FAIL**" in lines[0]
    assert "| spec | gain_ratio_max | error | no file | yes |" in lines
    assert not any("range_top" in line for line in lines)
    assert lines[-1].endswith("stands there: wire_loads_doubled.")
