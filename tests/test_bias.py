import pytest

from measure.bias import cell_devices, least, margins, printed_values

NETLIST = """* two cells
.subckt other a b vdd vss
Nsource a b vdd vdd pmos_rvt l=20n nfin=2
.ends other
.subckt chargepump pbias psource vc vdd vss
Nsource psource pbias vdd vdd pmos_slvt l=24n nfin=8 ; the source
Nsink nsink nbias vss vss nmos_slvt l=20n nfin=4
rload vc vss 1k
.ends chargepump
"""

NMOS = {"polarity": 1, "drain": "d", "gate": "g", "source": "vss"}
PMOS = {"polarity": -1, "drain": "d", "gate": "g", "source": "vdd"}


# devices of one cell

def test_devices_of_the_named_cell_only():
    devices = cell_devices(NETLIST, "chargepump")
    assert set(devices) == {"nsource", "nsink"}
    assert devices["nsource"] == {"polarity": -1, "drain": "psource", "gate": "pbias", "source": "vdd"}
    assert devices["nsink"]["polarity"] == 1
    assert cell_devices(NETLIST, "other")["nsource"]["drain"] == "a"


def test_devices_of_a_missing_cell_fail():
    with pytest.raises(ValueError, match="no N devices"):
        cell_devices(NETLIST, "viconv")


def test_garbled_device_lines_fail():
    with pytest.raises(ValueError, match="too short"):
        cell_devices(".subckt chargepump a\nNsource a b vdd\n.ends\n", "chargepump")
    with pytest.raises(ValueError, match="neither nmos nor pmos"):
        cell_devices(".subckt chargepump a\nNsource a b vdd vdd bsim l=20n\n.ends\n", "chargepump")
    with pytest.raises(ValueError, match="appears twice"):
        cell_devices(".subckt chargepump a\n" + "Nsink a b 0 0 nmos_rvt l=20n\n" * 2 + ".ends\n", "chargepump")
    with pytest.raises(ValueError, match="expected text"):
        cell_devices(None, "chargepump")


# printed values

def test_printed_values_by_lower_case_name():
    text = "Circuit: pump\nv(xcp.pbias) = 2.750000e-01\n@n.xcp.nsource[vth] = -2.3e-01\nnoise line\n"
    values = printed_values(text)
    assert values == {"v(xcp.pbias)": pytest.approx(0.275), "@n.xcp.nsource[vth]": pytest.approx(-0.23)}


def test_printed_values_that_disagree_fail():
    with pytest.raises(ValueError, match="given as"):
        printed_values("v(a) = 1.0\nv(a) = 2.0\n")


def test_garbled_value_is_left_out():
    assert "v(a)" not in printed_values("v(a) = nan-ish\n")


# overdrive and headroom

def test_nmos_margins():
    overdrive, headroom = margins(NMOS, {"d": 0.25, "g": 0.45, "vss": 0.0}, 0.30, 0.12)
    assert overdrive == pytest.approx(0.15)
    assert headroom == pytest.approx(0.13)


def test_pmos_margins_are_magnitudes():
    voltages = {"d": 0.45, "g": 0.30, "vdd": 0.665}
    overdrive, headroom = margins(PMOS, voltages, -0.23, 0.19)
    assert overdrive == pytest.approx(0.135)
    assert headroom == pytest.approx(0.025)

    # a device out of saturation reads negative
    _, headroom = margins(PMOS, voltages, -0.23, 0.30)
    assert headroom == pytest.approx(-0.085)


def test_gate_and_drain_are_not_swapped():
    voltages = {"d": 0.60, "g": 0.45, "vss": 0.0}
    overdrive, headroom = margins(NMOS, voltages, 0.30, 0.12)
    assert overdrive == pytest.approx(0.15)
    assert headroom == pytest.approx(0.48)


def test_missing_or_garbled_voltages_fail():
    with pytest.raises(ValueError, match="no voltage for net g"):
        margins(NMOS, {"d": 0.3}, 0.3, 0.1)
    with pytest.raises(ValueError, match="must be finite"):
        margins(NMOS, {"d": 0.3, "g": float("nan")}, 0.3, 0.1)
    with pytest.raises(ValueError, match="not a number"):
        margins(NMOS, {"d": 0.3, "g": 0.4, "vss": 0.0}, "low", 0.1)
    with pytest.raises(ValueError, match="polarity"):
        margins({**NMOS, "polarity": 0}, {"d": 0.3, "g": 0.4, "vss": 0.0}, 0.3, 0.1)
    with pytest.raises(ValueError, match="not a number"):
        margins(NMOS, {"d": 0.3, "g": 0.4, "vss": 0.0}, 0.3, None)
    with pytest.raises(ValueError, match="negative"):
        margins(PMOS, {"d": 0.45, "g": 0.30, "vdd": 0.665}, -0.23, -0.19)


# least of a set

def test_least_in_either_order():
    assert least({"nsource": 0.011, "nsink": 0.048}) == ("nsource", 0.011)
    assert least({"nsink": 0.048, "nsource": 0.011}) == ("nsource", 0.011)
    assert least({"nsource": -0.088, "nsink": 0.013}) == ("nsource", -0.088)


def test_least_of_nothing_or_garbage_fails():
    with pytest.raises(ValueError, match="no entries"):
        least({})
    with pytest.raises(ValueError, match="must be finite"):
        least({"nsource": float("nan"), "nsink": 0.1})
