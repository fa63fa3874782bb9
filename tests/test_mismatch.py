from pathlib import Path

import numpy as np
import pytest

from measure.mismatch import (devices, draw, farthest_from_one, lumped, merged_units, parameters, spread, subcircuit, unit_groups, with_offsets,
                              without_subcircuit)

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "mismatch_cells.sp").read_text()


# device list

def test_devices_keyed_by_subckt():
    assert devices(CELLS) == ["inv.nn", "inv.np", "pair.nn"]


def test_no_devices_fails():
    with pytest.raises(ValueError, match="no N device lines"):
        devices((CASES / "mismatch_no_devices.sp").read_text())


def test_existing_offset_fails():
    with pytest.raises(ValueError, match="Nn already has delvtrand"):
        devices((CASES / "mismatch_has_offset.sp").read_text())


def test_short_device_line_fails():
    with pytest.raises(ValueError, match="too short"):
        devices(".subckt a x y\nNbad x y\n.ends a\n")


def test_continued_device_line_fails():
    with pytest.raises(ValueError, match="continued"):
        devices(".subckt a d g s b\nNn d g s b nmos_rvt\n+ l=20n nfin=1\n.ends a\n")


def test_repeated_device_fails():
    with pytest.raises(ValueError, match="appears twice"):
        devices(".subckt a d g s b\nNn d g s b nmos_rvt l=20n nfin=1\nNn d g s b nmos_rvt l=20n nfin=1\n.ends a\n")


def test_netlist_not_text_fails():
    with pytest.raises(ValueError, match="expected text"):
        devices(None)


# draw

def test_draw_is_fixed_by_seed_and_key():
    keys = devices(CELLS)
    first = draw(keys, 7, 0.02)
    assert draw(list(reversed(keys)), 7, 0.02) == first
    assert draw(keys[:1], 7, 0.02)[keys[0]] == first[keys[0]]
    assert draw(keys, 8, 0.02) != first


def test_draw_has_the_given_sigma():
    keys = [f"cell.n{index}" for index in range(4000)]
    values = np.array(list(draw(keys, 1, 0.02).values()))
    assert values.std() == pytest.approx(0.02, rel=0.05)
    assert abs(values.mean()) < 0.002


def test_draw_scales_with_sigma():
    keys = devices(CELLS)
    small = draw(keys, 3, 0.01)
    large = draw(keys, 3, 0.02)
    for key in keys:
        assert large[key] == pytest.approx(2 * small[key])


@pytest.mark.parametrize("seed, sigma", [(0, 0.02), (1.5, 0.02), (1, 0.0), (1, -0.02), (1, "x")])
def test_bad_draw_arguments_fail(seed, sigma):
    with pytest.raises(ValueError):
        draw(["inv.nn"], seed, sigma)


# rewrite

def test_offsets_added_to_each_device():
    text = with_offsets(CELLS, {"inv.nn": 0.012, "inv.np": -0.005, "pair.nn": 0.0})
    lines = text.splitlines()
    assert lines[2] == "Nn out in vss vss nmos_rvt l=20n nfin=2 delvtrand=1.200000e-02 ; pull-down"
    assert lines[3] == "Np out in vdd vdd pmos_rvt l=20n nfin=2 delvtrand=-5.000000e-03"
    assert lines[9] == "Nn b mid vss vss nmos_lvt l=20n nfin=4 delvtrand=0.000000e+00"
    assert lines[4] == "Cw_out out vss {0.15f*cscale*wire}"
    assert devices(CELLS) == ["inv.nn", "inv.np", "pair.nn"]


def test_parameters_added_by_name():
    names = parameters(devices(CELLS))
    assert names == {"inv.nn": "dvt_inv_nn", "inv.np": "dvt_inv_np", "pair.nn": "dvt_pair_nn"}
    lines = with_offsets(CELLS, names).splitlines()
    assert lines[2] == "Nn out in vss vss nmos_rvt l=20n nfin=2 delvtrand={dvt_inv_nn} ; pull-down"
    assert lines[9] == "Nn b mid vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt_pair_nn}"


def test_garbled_parameter_name_fails():
    with pytest.raises(ValueError, match="not a parameter name"):
        with_offsets(CELLS, {"inv.nn": "dvt inv", "inv.np": 0.0, "pair.nn": 0.0})


def test_parameters_of_no_devices_fail():
    with pytest.raises(ValueError, match="no devices"):
        parameters([])


def test_rewrite_cannot_be_applied_twice():
    offsets = {"inv.nn": 0.01, "inv.np": 0.01, "pair.nn": 0.01}
    with pytest.raises(ValueError, match="already has delvtrand"):
        with_offsets(with_offsets(CELLS, offsets), offsets)


def test_missing_offset_fails():
    with pytest.raises(ValueError, match="none given for pair.nn"):
        with_offsets(CELLS, {"inv.nn": 0.01, "inv.np": 0.01})


def test_unknown_offset_fails():
    offsets = {"inv.nn": 0.01, "inv.np": 0.01, "pair.nn": 0.01, "pair.np": 0.01}
    with pytest.raises(ValueError, match="no device pair.np"):
        with_offsets(CELLS, offsets)


def test_garbled_offset_fails():
    with pytest.raises(ValueError, match="offset of inv.np"):
        with_offsets(CELLS, {"inv.nn": 0.01, "inv.np": None, "pair.nn": 0.01})


# spread

def test_spread_known_answer():
    result = spread([48.0, 50.0, 52.0])
    assert result == pytest.approx({"min": 48.0, "max": 52.0, "mean": 50.0, "sigma": 2.0})


def test_spread_picks_extremes_in_both_orders():
    assert spread([47.5, 53.0, 50.1]) == pytest.approx(spread([53.0, 50.1, 47.5]))
    assert spread([53.0, 47.5])["min"] == 47.5
    assert spread([47.5, 53.0])["max"] == 53.0


@pytest.mark.parametrize("values", [[], [50.0], [50.0, float("nan")], [50.0, None], "50"])
def test_spread_bad_input_fails(values):
    with pytest.raises(ValueError):
        spread(values)


# merged units

def test_parallel_units_merge_into_the_first():
    merged = merged_units((CASES / "mismatch_units.sp").read_text())
    assert devices(merged) == ["mirror.nref", "mirror.ncopy", "mirror.nlong", "mirror.nload", "mirror.nload2",
                               "other.nref"]
    lines = merged.splitlines()
    assert lines[1] == "Nref in in vss vss nmos_rvt l=40n nfin=12 ; reference unit"
    assert "Ncopy out in vss vss nmos_rvt l=40n nfin=4 ; other drain" in lines
    assert "Nlong in in vss vss nmos_rvt l=80n nfin=4 ; other length" in lines
    assert "Nload out out vdd vdd pmos_rvt l=40n nfin=2" in lines
    assert lines[-2] == "Nref in in vss vss nmos_rvt l=40n nfin=4 ; same line, other cell"


def test_merged_netlist_keeps_every_fin():
    text = (CASES / "mismatch_units.sp").read_text()
    fins = [sum(int(field[5:]) for field in netlist.split() if field.startswith("nfin="))
            for netlist in (text, merged_units(text))]
    assert fins[0] == fins[1] == 28


def test_units_with_offsets_fail_to_merge():
    text = with_offsets(CELLS, {key: 0.01 for key in devices(CELLS)})
    with pytest.raises(ValueError, match="already has delvtrand"):
        merged_units(text)


@pytest.mark.parametrize("size", ["", "nfin=0", "nfin=2.5", "nfin=2 nfin=2"])
def test_garbled_unit_size_fails(size):
    with pytest.raises(ValueError, match="nfin"):
        merged_units(f".subckt a d g s b\nNn d g s b nmos_rvt l=20n {size}\n.ends a\n")


TWO_CELLS = """.subckt a d g s
Nn1 d g s s nmos_rvt l=20n nfin=2
Nn2 d g s s nmos_rvt l=20n nfin=2
.ends a
.subckt b d g s
Nn1 d g s s nmos_rvt l=20n nfin=3
Nn2 d g s s nmos_rvt l=20n nfin=3
Nn3 d g s s nmos_rvt l=20n nfin=3
.ends b
"""


def test_only_the_named_cells_merge():
    merged = merged_units(TWO_CELLS, cells=["B"])
    assert devices(merged) == ["a.nn1", "a.nn2", "b.nn1"]
    assert "Nn1 d g s s nmos_rvt l=20n nfin=9" in merged.splitlines()
    assert merged.splitlines()[1] == "Nn1 d g s s nmos_rvt l=20n nfin=2"
    groups = unit_groups(TWO_CELLS, cells=["b"])
    assert groups == {"a.nn1": ["a.nn1"], "a.nn2": ["a.nn2"], "b.nn1": ["b.nn1", "b.nn2", "b.nn3"]}
    assert devices(merged_units(TWO_CELLS, cells=["a"])) == ["a.nn1", "b.nn1", "b.nn2", "b.nn3"]


def test_merge_of_an_unknown_cell_fails():
    with pytest.raises(ValueError, match="no devices in subcircuit nocell"):
        merged_units(TWO_CELLS, cells=["nocell"])


# unit groups and their lumped offsets

def test_unit_groups_follow_the_merge():
    text = (CASES / "mismatch_units.sp").read_text()
    groups = unit_groups(text)
    assert list(groups) == devices(merged_units(text))
    assert groups["mirror.nref"] == ["mirror.nref", "mirror.nref2", "mirror.nref3"]
    assert groups["other.nref"] == ["other.nref"]


def test_lumped_offset_is_the_mean_of_its_units():
    groups = unit_groups((CASES / "mismatch_units.sp").read_text())
    offsets = {key: 0.0 for members in groups.values() for key in members}
    offsets.update({"mirror.nref": 0.01, "mirror.nref2": 0.02, "mirror.nref3": 0.06, "mirror.ncopy": -0.02})
    result = lumped(groups, offsets)
    assert result["mirror.nref"] == pytest.approx(0.03)
    assert result["mirror.ncopy"] == pytest.approx(-0.02)
    assert result["mirror.nload"] == 0.0


def test_lumped_sigma_falls_as_root_n():
    groups = {"cell.n1": [f"cell.n{index}" for index in range(1, 26)]}
    values = [lumped(groups, draw(groups["cell.n1"], seed, 0.02))["cell.n1"] for seed in range(1, 401)]
    assert np.std(values, ddof=1) == pytest.approx(0.004, rel=0.1)


def test_lumped_missing_or_garbled_offset_fails():
    groups = unit_groups((CASES / "mismatch_units.sp").read_text())
    offsets = {key: 0.0 for members in groups.values() for key in members}
    del offsets["mirror.nref2"]
    with pytest.raises(ValueError, match="none given for mirror.nref2"):
        lumped(groups, offsets)
    offsets["mirror.nref2"] = "twenty"
    with pytest.raises(ValueError, match="not a number"):
        lumped(groups, offsets)


# one subcircuit of a netlist

def test_subcircuit_taken_out_and_kept():
    text = CELLS
    pair = subcircuit(text, "pair")
    assert pair.splitlines()[0] == ".subckt pair a b vdd vss" and pair.splitlines()[-1] == ".ends pair"
    assert devices(pair) == ["pair.nn"]
    rest = without_subcircuit(text, "PAIR")
    assert devices(rest) == ["inv.nn", "inv.np"]
    assert ".subckt pair" not in rest and ".ends inv" in rest


def test_missing_or_open_subcircuit_fails():
    text = CELLS
    with pytest.raises(ValueError, match="no subckt"):
        subcircuit(text, "nand")
    with pytest.raises(ValueError, match="more than one"):
        subcircuit(text + text, "inv")
    with pytest.raises(ValueError, match="has no .ends"):
        without_subcircuit(text.replace(".ends pair", ""), "pair")
    with pytest.raises(ValueError, match="expected text"):
        subcircuit(None, "inv")


# farthest ratio

def test_farthest_ratio_on_a_log_scale():
    # 0.8 lies farther from 1 than 1.2 on a log scale, and 1.3 farther than both
    assert farthest_from_one({"a": 1.2, "b": 0.8}) == ("b", 0.8)
    assert farthest_from_one({"b": 0.8, "a": 1.2}) == ("b", 0.8)
    assert farthest_from_one({(3, 1): 0.8, (7, 2): 1.3, (9, 0): 1.0}) == ((7, 2), 1.3)
    assert farthest_from_one({(7, 2): 1.3, (3, 1): 0.8}) == ((7, 2), 1.3)
    assert farthest_from_one({"a": 1.01}) == ("a", 1.01)


def test_equally_far_ratios_fail():
    with pytest.raises(ValueError, match="more than one key"):
        farthest_from_one({"a": 2.0, "b": 0.5})


@pytest.mark.parametrize("ratios", [{}, [1.1, 0.9], {"a": 0.0}, {"a": -1.2}, {"a": float("nan")}, {"a": "x"}])
def test_garbled_ratios_fail(ratios):
    with pytest.raises(ValueError):
        farthest_from_one(ratios)
