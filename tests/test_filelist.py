import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import filelist  # noqa: E402


def test_package_order():
    names = [path.name for path in filelist.listed()]
    assert names[0] == "adaslope_params.sv"
    assert names[-1] == "adaslope.sv"
    assert names.index("adaslope_core_model.sv") < names.index("adaslope_ctrl.sv")
    assert names.index("adaslope_tables.sv") < names.index("adaslope_sequencer.sv")


def test_block_models_leave_out_the_wrappers():
    names = [path.name for path in filelist.block_models()]
    assert "adaslope_params.sv" not in names and "adaslope.sv" not in names
    assert names[-1] == "adaslope_core_model.sv"
    assert "adaslope_ctrl.sv" not in names


def test_home_is_substituted(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "adaslope_core_model.sv").write_text("")
    (tmp_path / "model" / "pfd.sv").write_text("")
    listing = tmp_path / "list.f"
    listing.write_text("// comment\n+incdir+${ADASLOPE_HOME}/model\n${ADASLOPE_HOME}/model/pfd.sv\n"
                       "${ADASLOPE_HOME}/model/adaslope_core_model.sv  // core\n")
    assert filelist.block_models(listing, tmp_path) == [tmp_path / "model" / "pfd.sv",
                                                         tmp_path / "model" / "adaslope_core_model.sv"]


@pytest.mark.parametrize("text, message", [
    ("${OTHER_HOME}/model/pfd.sv\n", "unknown variable"),
    ("${ADASLOPE_HOME}/model/nothing.sv\n", "no file"),
    ("+define+ADASLOPE_SS\n", "option"),
    ("// only a comment\n", "no source files"),
])
def test_garbled_lists_fail(tmp_path, text, message):
    listing = tmp_path / "list.f"
    listing.write_text(text)
    with pytest.raises(ValueError, match=message):
        filelist.listed(listing, tmp_path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(ValueError):
        filelist.listed(tmp_path / "absent.f", tmp_path)


def test_core_model_must_be_listed(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "pfd.sv").write_text("")
    listing = tmp_path / "list.f"
    listing.write_text("${ADASLOPE_HOME}/model/pfd.sv\n")
    with pytest.raises(ValueError, match="adaslope_core_model"):
        filelist.block_models(listing, tmp_path)


def test_choices_of_the_chooser():
    found = filelist.choices()
    assert found["tt"] == ("params/tt.sv", None)
    assert found["ss"] == ("params/ss.sv", "ADASLOPE_SS")
    assert found["passives_low"] == ("params/crossings/passives_low.sv", "ADASLOPE_PASSIVES_LOW")
    assert len(found) == 7
    for file, _ in found.values():
        assert (ROOT / "model" / file).is_file()


CHOICE_SS = '`ifdef ADASLOPE_SS\n`define ADASLOPE_CHOICE "ss"\n`include "params/ss.sv"\n'
CHOICE_TT = '`else\n`define ADASLOPE_CHOICE "tt"\n`include "params/tt.sv"\n`endif\n'


@pytest.mark.parametrize("text, message", [
    (CHOICE_SS + '`elsif ADASLOPE_FF\n`include "params/ff.sv"\n' + CHOICE_TT, "includes"),
    (CHOICE_SS + CHOICE_SS.replace("`ifdef", "`elsif") + CHOICE_TT, "twice"),
    (CHOICE_SS + "`endif\n", "without a define"),
    ("", "without a define"),
])
def test_garbled_choosers_fail(tmp_path, text, message):
    chooser = tmp_path / "chooser.sv"
    chooser.write_text(text)
    with pytest.raises(ValueError, match=message):
        filelist.choices(chooser)


def test_chooser_read_in_order(tmp_path):
    chooser = tmp_path / "chooser.sv"
    chooser.write_text(CHOICE_SS + CHOICE_TT)
    assert filelist.choices(chooser) == {"ss": ("params/ss.sv", "ADASLOPE_SS"), "tt": ("params/tt.sv", None)}


def test_missing_chooser_fails(tmp_path):
    with pytest.raises(ValueError):
        filelist.choices(tmp_path / "absent.sv")
