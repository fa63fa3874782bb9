from pathlib import Path

import pytest

from measure.params import pump_current, pump_scale, read_package

ROOT = Path(__file__).parent.parent


def package(v0_band3="7.270029e-02", preset="3.514946e-01"):
    cases = "\n".join(f"      {band}: return {0.1 - 0.01 * band:.6e};" for band in range(7))
    gains = "\n".join(f"      {band}: return {1.5e10 + 1e9 * band:.6e};" for band in range(7))
    return f"""package adaslope_params;
  localparam real PRESET_V = {preset};
  localparam real PRESET_HIGH_V = 0.41;
  localparam real PUMP_VC = 0.35;
  localparam real PUMP_UP = 6.0e-05;
  localparam real PUMP_UP_SLOPE = -2.0e-05;
  localparam real PUMP_DN = 6.2e-05;
  localparam real PUMP_DN_SLOPE = 2.0e-05;
  localparam real FILTER_R = 600;
  localparam real FILTER_C1 = 2e-10;
  localparam real FILTER_C2 = 6.6e-12;
  function automatic real band_gain(input integer band);
    case (band)
{gains}
      default: return 2.2e10;
    endcase
  endfunction
  function automatic real band_v0(input integer band);
    case (band)
{cases.replace("7.000000e-02", v0_band3)}
      default: return 3.0e-02;
    endcase
  endfunction
endpackage
"""


def test_known_package():
    params = read_package(package())
    assert params["preset_v"] == pytest.approx(0.3514946)
    assert params["preset_high_v"] == pytest.approx(0.41)
    assert params["band_v0"][0] == pytest.approx(0.1)
    assert params["band_v0"][3] == pytest.approx(0.07270029)
    assert params["band_v0"][7] == pytest.approx(0.03)
    assert params["band_gain"][7] == pytest.approx(2.2e10)
    assert params["filter_c1"] == pytest.approx(2e-10)


def test_committed_packages_read():
    for corner in ("tt", "ss", "ff"):
        params = read_package((ROOT / "model" / "params" / f"{corner}.sv").read_text(), corner)
        assert len(params["band_v0"]) == 8
        assert 0.3 < params["preset_v"] < 0.4


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="PRESET_V.*not a number"):
        read_package(package(preset="0.35x"))
    with pytest.raises(ValueError, match="band_v0 band 3.*not a number"):
        read_package(package(v0_band3="seven"))
    with pytest.raises(ValueError, match="expected text"):
        read_package(None)


def test_missing_parts_fail():
    with pytest.raises(ValueError, match="no localparam real PRESET_HIGH_V"):
        read_package(package().replace("PRESET_HIGH_V", "PRESET_TOP_V"))
    with pytest.raises(ValueError, match="no localparam real FILTER_R"):
        read_package(package().replace("FILTER_R", "FILTER_RR"))
    with pytest.raises(ValueError, match="no function band_v0"):
        read_package(package().replace("band_v0", "band_vzero"))
    text = "\n".join(line for line in package().splitlines() if "default: return 3.0e-02" not in line)
    with pytest.raises(ValueError, match="does not give all 8 bands"):
        read_package(text)


def test_pump_scale_of_each_end_and_the_reset_code():
    assert pump_scale(0) == pytest.approx(0.68)
    assert pump_scale(4) == pytest.approx(1.0)
    assert pump_scale(7) == pytest.approx(1.24)
    for code in (-1, 8, 4.0, True, None):
        with pytest.raises(ValueError, match="not a code"):
            pump_scale(code)


def test_pump_current_is_the_mean_at_vc_scaled_by_the_trim():
    params = read_package(package())
    assert pump_current(params, 0.35) == pytest.approx(61e-6)
    # up falls and down rises by 2 uA over 0.1 V, so the mean holds
    assert pump_current(params, 0.45) == pytest.approx(61e-6)
    assert pump_current(params, 0.35, 0) == pytest.approx(0.68 * 61e-6)
    assert pump_current(params, 0.35, 7) == pytest.approx(1.24 * 61e-6)
