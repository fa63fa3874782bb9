import re

import blocks
import modelsim
from spice import ROOT, SimulationError, bench, cpu_seconds, environment

from measure.area import area_um2, cells, totals
from measure.fit import curve_point
from measure.loopgain import count_margins, lock_time, response
from measure.params import pump_current, pump_scale
from measure.search import band_tables, slope_count, slope_steps, trim_code, window_count
from measure.window import BOTTOM, window

FREF = 250e6
RATIOS = {16: 0, 20: 1, 24: 2, 28: 3}
TARGET_N = 28

# A fin of 20 nm gate is taken at 0.01 um2, 2.5 times its share of the kit's INVx3 cell
# (18 fins in 0.27 by 0.27 um), for dummies, taps and spacing. Capacitors are taken as
# thin-oxide MOS at 10 fF/um2, about a third of 34 fF/um2 of gate oxide at 1 nm EOT.
AREA_PER_FIN_UM2 = 0.01
AREA_PER_FARAD_UM2 = 1e14


def lock_vc(params, band, n):
    return params["knee"][band] + (n * FREF - params["f_min"]) / params["gain"][band]


def tap_count(params, band, n):
    """The band line's count at the preset tap for a ratio."""
    f = params["gain"][band] * (params["preset_v"] - params["knee"][band]) + params["f_min"]
    return window_count(f, n, FREF)


def line_slope_count(params, band, n):
    """The band line's slope count between the preset tap and the raised tap for a ratio."""
    return slope_count(0.0, params["gain"][band] * (params["preset_high_v"] - params["preset_v"]), n, FREF)


def loop_values(params, band, n, code=4):
    vc = lock_vc(params, band, n)
    return {
        "icp_a": pump_current(params, vc, code), "r_ohm": params["filter_r"], "c1_f": params["filter_c1"],
        "c2_f": params["filter_c2"], "kvco_hz_per_v": params["gain"][band], "n": n, "fref_hz": FREF,
        "band": band, "vc_v": vc,
    }


def controller_tables():
    """Each band's range-check bounds and the trim's slope steps, as the controller's generated tables state them."""
    path = ROOT / "rtl" / "adaslope_tables.sv"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        return band_tables(path.read_text()), slope_steps(path.read_text())
    except ValueError as error:
        raise SimulationError(f"rtl/adaslope_tables.sv: {error}") from error


def print_blocks(params, details):
    for band, line in enumerate(details["bands"]):
        print(f"gain_band{band}_ghz_per_v = {line['gain'] / 1e9:.4f}")
        print(f"knee_band{band}_v = {line['knee']:.4f}")
        print(f"v0_band{band}_v = {line['v0']:.4f}")
        print(f"line_residual_band{band}_mhz = {line['residual'] / 1e6:.2f}")
    print(f"f_min_ghz = {params['f_min'] / 1e9:.4f}")
    print(f"osc_supply_ma = {params['osc_supply'] * 1e3:.4f}")
    print(f"osc_supply_ma_per_ghz = {params['osc_supply_per_hz'] * 1e12:.4f}")
    print(f"pump_up_ua = {params['pump_up'] * 1e6:.3f}")
    print(f"pump_dn_ua = {params['pump_dn'] * 1e6:.3f}")
    print(f"pump_mismatch_pct = {100 * (params['pump_up'] / params['pump_dn'] - 1):.3f}")
    print(f"pump_up_slope_ua_per_v = {params['pump_up_slope'] * 1e6:.3f}")
    print(f"pump_dn_slope_ua_per_v = {params['pump_dn_slope'] * 1e6:.3f}")
    print(f"pump_leak_na = {params['pump_leak'] * 1e9:.3f}")
    print(f"preset_v = {params['preset_v']:.4f}")
    print(f"preset_ohm = {params['preset_r']:.1f}")
    print(f"preset_high_v = {params['preset_high_v']:.4f}")
    print(f"preset_high_ohm = {params['preset_high_r']:.1f}")
    print(f"slope_step_mv = {1e3 * (params['preset_high_v'] - params['preset_v']):.2f}")
    print(f"pfd_reset_up_ps = {params['pfd_reset_up'] * 1e12:.2f}")
    print(f"pfd_reset_dn_ps = {params['pfd_reset_dn'] * 1e12:.2f}")
    print(f"pfd_dn_skew_ps = {params['pfd_dn_skew'] * 1e12:.2f}")
    print(f"filter_r_ohm = {params['filter_r']:.2f}")
    print(f"filter_c1_pf = {params['filter_c1'] * 1e12:.4f}")
    print(f"filter_c2_pf = {params['filter_c2'] * 1e12:.4f}")
    print(f"filter_misfit_pct = {100 * details['filter']['misfit']:.4f}")
    print(f"icp_r_mv = {1e3 * pump_current(params, 0.35) * params['filter_r']:.3f}")
    print(f"divider_clock_ghz = {details['f_top'] / 1e9:.4f}")
    for code, counts in details["divider"]["counts"].items():
        print(f"divider_count_nsel{code} = {min(counts)}")
    print(f"divider_delay_ps = {params['divider_delay'] * 1e12:.2f}")


def print_loop(params):
    """Bandwidth and margin in every band at the lock vc of each ratio that the band serves.

    A point counts when its lock vc lies inside the window and its count at the preset tap passes
    the band's bounds, so that the search can end there; its pump runs at the trim that the
    controller takes from the band's slope count.
    """
    rows, steps = controller_tables()
    low, high = window(params["vdd"])
    bandwidths, margins, outside = [], [], 0
    for band in range(8):
        for n in RATIOS:
            vc = lock_vc(params, band, n)
            if not low <= vc <= high:
                continue
            count = tap_count(params, band, n)
            name = f"band{band}_n{n}"
            if not rows[band]["low"] <= count <= rows[band]["high"]:
                print(f"count_{name} = {count:.2f} outside the bounds {rows[band]['low']} to {rows[band]['high']}")
                outside += 1
                continue
            slope = line_slope_count(params, band, n)
            code = trim_code(steps, int(slope))
            result = response(loop_values(params, band, n, code))
            print(f"lock_vc_{name}_v = {vc:.4f}")
            print(f"count_{name} = {count:.2f}")
            print(f"slope_count_{name} = {slope:.2f}")
            print(f"trim_{name} = {code}")
            print(f"gain_{name}_mhz_per_v = {pump_scale(code) * params['gain'][band] / n / 1e6:.2f}")
            print(f"bw_{name}_mhz = {result['bw_hz'] / 1e6:.3f}")
            print(f"crossover_{name}_mhz = {result['crossover_hz'] / 1e6:.3f}")
            print(f"pm_{name}_deg = {result['pm_deg']:.2f}")
            bandwidths.append(result["bw_hz"])
            margins.append(result["pm_deg"])
    if not bandwidths:
        raise SimulationError("no band serves any ratio inside the lock window")
    print(f"loop_points = {len(bandwidths)}")
    print(f"loop_points_outside_bounds = {outside}")
    print(f"bw_min_mhz = {min(bandwidths) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(bandwidths) / 1e6:.3f}")
    print(f"pm_min_deg = {min(margins):.2f}")


def print_cold_starts(env, params):
    """Reset release to lock around the controller at every ratio, and the final search counts.

    A start that ends unlocked, in cal_fail or with a model assertion is a result of the design,
    so it is printed and leaves lock_time_us unprinted. Only a run that fails to simulate raises.
    """
    rows, steps = controller_tables()
    times, margins, bands, failures = [], [], {}, []
    for n, nsel in RATIOS.items():
        result = modelsim.cold_start(env["folder"], params, nsel, f"cold_n{n}")
        if result["assertions"]:
            failures.append(f"N = {n}: {result['assertions'][0]}")
            continue
        count = result.get("final_count")
        if count is None:
            failures.append(f"N = {n}: the search reported no final count")
            continue
        if result.get("band") is None:
            failures.append(f"N = {n}: the band in use is unknown")
            continue
        row = rows[int(result["band"])]
        below, above = count_margins(count, row["low"], row["high"])
        print(f"final_count_n{n} = {count:.0f}")
        print(f"band_n{n} = {result['band']:.0f}")
        print(f"count_limit_low_n{n} = {row['low']}")
        print(f"count_limit_high_n{n} = {row['high']}")
        print(f"count_margin_low_n{n} = {below:.0f}")
        print(f"count_margin_high_n{n} = {above:.0f}")
        margins += [below, above]
        if result.get("cal_fail"):
            failures.append(f"N = {n}: cal_fail set")
            continue
        if result.get("slope_count") is None or result.get("trim") is None:
            failures.append(f"N = {n}: the slope count or the trim in use is unknown")
            continue
        print(f"slope_count_n{n} = {result['slope_count']:.0f}")
        print(f"trim_n{n} = {result['trim']:.0f}")
        if result["trim"] != trim_code(steps, result["slope_count"]):
            failures.append(f"N = {n}: trim {result['trim']:.0f} against {trim_code(steps, result['slope_count'])} from the tables")
        bands[n] = int(result["band"])
        try:
            elapsed = lock_time([t for t, _ in result["lock"]], [v for _, v in result["lock"]], result["release"])
        except ValueError as error:
            failures.append(f"N = {n}: {error}")
            continue
        print(f"lock_time_n{n}_us = {elapsed * 1e6:.3f}")
        print(f"vc_lock_n{n}_v = {result['vc_end_v']:.4f}")
        times.append(elapsed)
    if margins:
        print(f"count_margin_min = {min(margins):.0f}")

    # the search from vc = 0 must choose the band that a start at the preset voltage chooses
    precharged = modelsim.cold_start(env["folder"], params, RATIOS[TARGET_N], f"precharged_n{TARGET_N}",
                                     params["preset_v"])
    if precharged["assertions"]:
        failures.append(f"N = {TARGET_N} from the preset voltage: {precharged['assertions'][0]}")
    elif precharged.get("band") is None:
        failures.append(f"N = {TARGET_N}: the band in use after a start at the preset voltage is unknown")
    else:
        print(f"band_precharged_n{TARGET_N} = {precharged['band']:.0f}")
        if TARGET_N in bands and precharged["band"] != bands[TARGET_N]:
            failures.append(f"N = {TARGET_N}: band {bands[TARGET_N]} from vc = 0 against "
                            f"{precharged['band']:.0f} from the preset voltage")
    print(f"cold_start_failures = {len(failures)}")
    for failure in failures:
        print(f"cold start failed: {failure}")
    if not failures:
        print(f"lock_time_us = {max(times) * 1e6:.3f}")
    return bands


def print_jitter(env, params, details, band):
    """Noise budget at the 7 GHz lock point of the searched band.

    The budget runs the transistor ring, so the point and its gain come from a quadratic through
    the band's measured points rather than from the model's line.
    """
    try:
        import noise
    except ImportError as error:
        raise SimulationError(f"benches/noise.py cannot be imported ({error}), so rj_ps is not estimated") from error
    points = [point for point in details["oscillator"] if point["band"] == band and point["vc"] >= BOTTOM]
    vc, gain = curve_point([p["vc"] for p in points], [p["f"] for p in points], TARGET_N * FREF)
    code = trim_code(controller_tables()[1], int(line_slope_count(params, band, TARGET_N)))
    loop = {**loop_values(params, band, TARGET_N, code), "vc_v": vc, "kvco_hz_per_v": gain,
            "icp_a": pump_current(params, vc, code)}
    print(f"rj_trim = {code}")
    print(f"rj_band = {band}")
    print(f"rj_vc_v = {vc:.4f}")
    print(f"rj_kvco_ghz_per_v = {gain / 1e9:.3f}")
    sources = noise.jitter_budget(env, loop)
    if "total" not in sources:
        raise SimulationError("noise budget returned no total")
    print(f"rj_ps = {sources['total'] * 1e12:.3f}")
    for name, value in sources.items():
        if name != "total":
            print(f"rj_{name}_ps = {value * 1e12:.3f}")


def print_area(env):
    text = env["netlist"].read_text() + (ROOT / "circuits" / "adaslope_core.sp").read_text()
    fins, capacitance = totals(cells(text), "adaslope_core")
    print(f"analog_fins = {fins:.0f}")
    print(f"analog_capacitance_pf = {capacitance * 1e12:.2f}")
    print(f"area_per_fin_um2 = {AREA_PER_FIN_UM2}")
    print(f"area_per_pf_um2 = {AREA_PER_FARAD_UM2 * 1e-12:.1f}")
    print(f"area_fins_um2 = {fins * AREA_PER_FIN_UM2:.0f}")
    print(f"area_capacitors_um2 = {capacitance * AREA_PER_FARAD_UM2:.0f}")
    print(f"analog_area_um2 = {area_um2(fins, capacitance, AREA_PER_FIN_UM2, AREA_PER_FARAD_UM2):.0f}")


def main():
    env = environment()
    params, details = blocks.measure_blocks(env)
    (env["folder"] / f"{env['corner']}.sv").write_text(blocks.params_text(params))
    print_blocks(params, details)
    print_loop(params)
    print_area(env)

    # failures of the later steps are reported after every figure that could be printed
    problems = []
    bands = {}
    try:
        bands = print_cold_starts(env, params)
    except SimulationError as error:
        problems.append(str(error))
    band = bands.get(TARGET_N)
    if band is None:
        print("no searched band at 7 GHz, so the noise budget is not run")
    else:
        try:
            print_jitter(env, params, details, band)
        except (SimulationError, ValueError) as error:
            problems.append(str(error))

    print(f"cpu_s = {cpu_seconds():.1f}")
    if problems:
        raise SimulationError(" | ".join(problems))


if __name__ == "__main__":
    bench(main, "model")
