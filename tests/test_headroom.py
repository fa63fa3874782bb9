from pathlib import Path

import pytest

from measure.headroom import device, expand, headroom, least, printed

CASES = Path(__file__).parent / "cases"
TOP = ["xtop in out vdd 0 pair"]


def netlist():
    return (CASES / "headroom_cells.sp").read_text()


def test_terminals_follow_ports_and_local_nets():
    copy = device(netlist(), TOP, "xtop.xleft.ncopy")
    assert copy == {"drain": "xtop.mid", "source": "0", "polarity": 1}
    unit = device(netlist(), TOP, "XTOP.Nunit_2")
    assert unit == {"drain": "out", "source": "vdd", "polarity": -1}
    load = device(netlist(), TOP, "xtop.xleft.nload")
    assert load == {"drain": "xtop.mid", "source": "vdd", "polarity": -1}


def test_patterns_expand_in_order():
    assert expand(netlist(), TOP, ["xtop.nunit_*", "xtop.xleft.nref"]) == [
        "xtop.nunit_1", "xtop.nunit_2", "xtop.xleft.nref"]


def test_missing_device_or_instance_fails():
    with pytest.raises(ValueError, match="no device nunit_3"):
        device(netlist(), TOP, "xtop.nunit_3")
    with pytest.raises(ValueError, match="no device rload"):
        device(netlist(), TOP, "xtop.rload")
    with pytest.raises(ValueError, match="no instance xright"):
        device(netlist(), TOP, "xtop.xright.ncopy")
    with pytest.raises(ValueError, match="no instance xother"):
        device(netlist(), TOP, "xother.nunit_1")
    with pytest.raises(ValueError, match="no device of pair matches"):
        expand(netlist(), TOP, ["xtop.nsource*"])
    with pytest.raises(ValueError, match="not in the netlist"):
        device(netlist(), ["xtop in out vdd 0 pairs"], "xtop.nunit_1")
    with pytest.raises(ValueError, match="3 nodes against 4 ports"):
        device(netlist(), ["xtop in out 0 pair"], "xtop.nunit_1")


def test_known_headroom_both_polarities():
    # nmos: drain 0.4 V over a grounded source with 80 mV of vdssat
    assert headroom(0.4, 0.0, 0.08, 1) == pytest.approx(0.32)
    # pmos: drain 0.3 V under a 0.7 V source with 120 mV of vdssat
    assert headroom(0.3, 0.7, 0.12, -1) == pytest.approx(0.28)
    # a swapped polarity turns the margin negative
    assert headroom(0.3, 0.7, 0.12, 1) == pytest.approx(-0.52)
    with pytest.raises(ValueError, match="polarity"):
        headroom(0.3, 0.7, 0.12, 0)
    with pytest.raises(ValueError, match="negative"):
        headroom(0.3, 0.7, -0.12, -1)


def test_printed_values_read_from_op_output():
    names = ["@n.xtop.xleft.ncopy[vdssat]", "@n.xtop.nunit_1[vdssat]", "v(xtop.mid)", "v(vdd)", "v(out)"]
    values = printed((CASES / "headroom_op.txt").read_text(), names)
    assert values["v(xtop.mid)"] == pytest.approx(0.4)
    assert values["@n.xtop.nunit_1[vdssat]"] == pytest.approx(0.12)
    copy = headroom(values["v(xtop.mid)"], 0.0, values["@n.xtop.xleft.ncopy[vdssat]"], 1)
    assert copy == pytest.approx(0.32)


def test_missing_or_garbled_value_fails():
    text = (CASES / "headroom_op.txt").read_text()
    with pytest.raises(ValueError, match="not printed, first v\\(xtop.out\\)"):
        printed(text, ["v(vdd)", "v(xtop.out)"])
    with pytest.raises(ValueError, match="not a number"):
        printed(text.replace("4.000000e-01", "4.0e-01x"), ["v(xtop.mid)"])
    with pytest.raises(ValueError, match="not finite"):
        printed(text.replace("4.000000e-01", "nan"), ["v(xtop.mid)"])
    with pytest.raises(ValueError, match="printed twice"):
        printed(text + "v(vdd) = 6.9e-01\n", ["v(vdd)"])
    with pytest.raises(ValueError, match="not printed"):
        printed("", ["v(vdd)"])


def test_least_in_both_orders():
    assert least({"a": 0.05, "b": -0.02, "c": 0.1}) == ("b", -0.02)
    assert least({"c": 0.1, "b": -0.02, "a": 0.05}) == ("b", -0.02)
    assert least({"a": 0.02, "b": 0.03}) == ("a", 0.02)
    assert least({"b": 0.03, "a": 0.02}) == ("a", 0.02)
    with pytest.raises(ValueError, match="no headroom"):
        least({})
    with pytest.raises(ValueError, match="not finite"):
        least({"a": float("nan"), "b": 0.1})
