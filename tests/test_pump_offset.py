import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pumpdc  # noqa: E402
from spice import SimulationError  # noqa: E402

from measure.mismatch import devices, subcircuit  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

# one of the 13 one-fin source units at code 4 carries 1/13 of the source current, so +20 mV on
# it moves the source by gm/Id x 20 mV / 13, about +1.7% with gm/Id near 11 per volt at tt, and
# leaves the sink as it was
PLANTED = "chargepump.nsource1"
OFFSET = 0.02
EXPECTED = 0.0171
POINTS = [(4, 0.33)]


@pytest.fixture
def pump(tmp_path, monkeypatch):
    for path in (KIT / "models" / "osdi" / "bsimcmg.osdi", KIT / "models" / "ngspice" / "7nm_TT.pm"):
        if not path.exists():
            raise FileNotFoundError(f"the kit has no {path}")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {KIT / 'models' / 'osdi' / 'bsimcmg.osdi'}\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {KIT / 'models' / 'ngspice' / '7nm_TT.pm'}\n.temp 25\n"
                      ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    cell = subcircuit((ROOT / "circuits" / "chargepump.sp").read_text(), "chargepump")
    env = {"header": header, "folder": tmp_path, "vdd": 0.7}
    return env, cell, {key: 0.0 for key in devices(cell)}


def test_planted_offset_moves_the_source_by_its_share(pump):
    env, cell, zero = pump
    (nominal,) = pumpdc.currents(env, cell, zero, POINTS, "nominal")
    (planted,) = pumpdc.currents(env, cell, dict(zero, **{PLANTED: OFFSET}), POINTS, "planted")
    assert planted["up"] / nominal["up"] - 1 == pytest.approx(EXPECTED, abs=0.003)
    assert planted["down"] / nominal["down"] - 1 == pytest.approx(0.0, abs=0.0005)


def test_planted_offset_of_the_other_sign_lowers_the_source(pump):
    env, cell, zero = pump
    (nominal,) = pumpdc.currents(env, cell, zero, POINTS, "nominal")
    (planted,) = pumpdc.currents(env, cell, dict(zero, **{PLANTED: -OFFSET}), POINTS, "planted")
    assert planted["up"] / nominal["up"] - 1 == pytest.approx(-EXPECTED, abs=0.003)


def test_offset_on_no_device_or_garbled_fails(pump):
    env, cell, zero = pump
    with pytest.raises(ValueError, match="no device"):
        pumpdc.currents(env, cell, dict(zero, **{"chargepump.nsource99": OFFSET}), POINTS, "unknown")
    with pytest.raises(ValueError, match="not a parameter name"):
        pumpdc.currents(env, cell, dict(zero, **{PLANTED: "20 mV"}), POINTS, "garbled")
    with pytest.raises(SimulationError, match="not a code"):
        pumpdc.currents(env, cell, zero, [(8, 0.33)], "code")
