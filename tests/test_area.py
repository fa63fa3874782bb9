import pytest

from measure.area import area_um2, cells, totals

NETLIST = """
.subckt leaf a b vdd vss
Nn1 a b vss vss nmos_rvt l=20n nfin=4 ; comment
Np1 a b vdd vdd pmos_rvt l=40n nfin=1
cload a vss {100f*cscale}
cw_a a vss {0.15f*cscale*wire}
.ends leaf
.subckt top a b vdd vss
xone a b vdd vss leaf
xtwo b a vdd vss leaf scale={wire_tspc}
cbig a vss {2p*cscale}
.ends top
"""


def test_leaf_counts():
    library = cells(NETLIST)
    assert library["leaf"]["fins"] == 6
    assert library["leaf"]["capacitance"] == pytest.approx(100e-15)


def test_repeated_instances_add():
    fins, capacitance = totals(cells(NETLIST), "top")
    assert fins == 12
    assert capacitance == pytest.approx(2.2e-12)


def test_area_rule():
    assert area_um2(12, 2.2e-12, 0.015, 1e14) == pytest.approx(12 * 0.015 + 220.0)


def test_missing_length_fails():
    with pytest.raises(ValueError, match="has no length"):
        cells(".subckt bad a vss\nNn1 a a vss vss nmos_rvt nfin=2\n.ends bad\n")


def test_missing_nfin_fails():
    with pytest.raises(ValueError, match="has no whole nfin"):
        cells(".subckt bad a vss\nNn1 a a vss vss nmos_rvt l=20n nfin=x\n.ends bad\n")


def test_unknown_capacitor_value_fails():
    with pytest.raises(ValueError, match="not understood"):
        cells(".subckt bad a vss\ncx a vss {cunit*3}\n.ends bad\n")


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit nope"):
        totals(cells(NETLIST), "nope")
