import re

import numpy as np

import blocks
import modelsim
import oscillator
from spice import SimulationError, bench, cpu_seconds, environment, run

from measure.drift import pin_drift, worst_drift
from measure.window import BOTTOM, window

COLD = -40
HOT = 125
PIN_VC = 0.35
RATIOS = {16: 0, 20: 1, 24: 2, 28: 3}


KICK = ".ic v(xvco.ring1)={0.1*vdd} v(xvco.ring2)={0.9*vdd}"
KICK_SWAPPED = ".ic v(xvco.ring1)={0.9*vdd} v(xvco.ring2)={0.1*vdd}"

# The oscillator model's lines move from the cold fit to the hot fit in one step a few
# microseconds after lock. A step is harsher than any ramp of a heating die to the same end.
RAMP = 0.0
SETTLE = 2e-6
DWELL = 4e-6

# the model case takes only the divider's delay, which is the same at every code within 0.1 ps
# (tt), so one code is run; the model bench counts the chain at all four
DIVIDER_CODES = (0,)


def temperature_env(env, temperature, name):
    """A run folder whose header includes the corner's own and then sets the temperature.

    ngspice takes the last .temp line, so this one overrides the corner's.
    """
    folder = env["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(f'.include "{env["header"]}"\n.temp {temperature}\n')
    return {**env, "folder": folder, "header": header, "temperature": temperature}


def point_deck(env, points, title, kick):
    deck = oscillator.deck(env, points, title)
    if deck.count(KICK) != 1:
        raise SimulationError("oscillator deck: its ring kick line has changed")
    deck = deck.replace(KICK, kick)
    deck, replaced = re.subn(r"(wrdata point\d+\.data) " + re.escape(oscillator.PROBES), r"\1 " + oscillator.PROBES + " i(vsupply)", deck)
    if replaced != len(points):
        raise SimulationError(f"oscillator deck: {replaced} wrdata lines of {len(points)} extended")
    return deck


def check_temperature(env, name):
    """Every analysis in the log must have run at the bench's temperature."""
    log = (env["folder"] / f"{name}.log").read_text()
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not found or any(abs(value - env["temperature"]) > 1e-6 for value in found):
        raise SimulationError(f"{name}: analyses at {sorted(set(found))} C, expected {env['temperature']} C")


def tuning(env, temperature):
    """Every fit point at one temperature.

    At 125 C an operating point can fail to solve (seen at tt and ff). Such a point is run again
    alone with the ring's start kick reversed, which starts the same oscillation from the other
    side and gives the same settled frequency. A point that fails twice fails the bench.
    """
    name = "oscillator"
    points = blocks.oscillator_points_of(env["vdd"])
    local = temperature_env(env, temperature, f"temp{temperature}")
    error = None
    deck = point_deck(local, points, f"adaslope oscillator at {temperature} C", KICK)
    try:
        run(deck, local["folder"], name)
    except SimulationError as failure:
        error = failure
    check_temperature(local, name)

    measured, failed = [], []
    for index, (band, vc) in enumerate(points):
        try:
            measured.append(blocks.oscillator_point(local, index, band, vc))
        except (SimulationError, OSError, ValueError):
            failed.append(index)
            measured.append(None)
    if error is not None and not failed:
        raise SimulationError(f"{error}, and no point can be named as the failed one")

    for index in failed:
        band, vc = points[index]
        again = temperature_env(env, temperature, f"temp{temperature}_point{index}")
        run(point_deck(again, [points[index]], f"adaslope oscillator point {index} at {temperature} C",
                       KICK_SWAPPED), again["folder"], name)
        check_temperature(again, name)
        measured[index] = blocks.oscillator_point(again, 0, band, vc)
    return measured, [points[index] for index in failed]


def band_points(measured, band):
    inside = [point for point in measured if point["band"] == band and point["vc"] >= BOTTOM]
    return [point["vc"] for point in inside], [point["f"] for point in inside]


def print_drift(cold, hot, retried):
    drifts = pin_drift([band_points(cold, band) for band in range(8)],
                       [band_points(hot, band) for band in range(8)], PIN_VC)
    print(f"pin_temp_cold_c = {COLD}")
    print(f"pin_temp_hot_c = {HOT}")
    for band, drift in enumerate(drifts):
        print(f"pin_drift_band{band}_mv = {1e3 * drift:.2f}")
    print(f"pin_drift_mv = {1e3 * worst_drift(drifts):.2f}")
    for temperature, points in retried.items():
        print(f"pin_points_rerun_{'cold' if temperature == COLD else 'hot'} = {len(points)}")
        for band, vc in points:
            print(f"point run again with the ring kick reversed: band {band}, vc {vc} V, {temperature} C")


def fits(env, cold, hot):
    """Model parameters with the cold and the hot oscillator fits, the other blocks at the corner."""
    cold_fit = blocks.fit_oscillator(cold)
    hot_fit = blocks.fit_oscillator(hot)
    for label, fit in (("cold", cold_fit), ("hot", hot_fit)):
        for band, line in enumerate(fit["bands"]):
            print(f"v0_band{band}_{label}_v = {line['v0']:.4f}")
            print(f"gain_band{band}_{label}_ghz_per_v = {line['gain'] / 1e9:.4f}")
        print(f"f_min_{label}_ghz = {fit['f_min'] / 1e9:.4f}")

    # the divider counts at the fastest top of either temperature
    top = max(p["f"] for p in cold + hot if p["band"] == 7 and p["vc"] == blocks.fit_controls(env["vdd"])[-1])
    pump = blocks.pump_block(env)
    pfd = blocks.pfd_block(env)
    lf = blocks.filter_block(env)
    divider = blocks.divider_block(env, top, DIVIDER_CODES)
    bad = {code: counts for code, counts in divider["counts"].items() if any(c != 4 * (4 + code) for c in counts)}
    if bad:
        raise SimulationError(f"divider chain at {top / 1e9:.3f} GHz miscounts at codes {sorted(bad)}")
    delay = float(np.mean(divider["delay"]))
    print(f"divider_clock_ghz = {top / 1e9:.4f}")
    return (blocks.model_params(env, pfd, pump, lf, cold_fit, delay),
            blocks.model_params(env, pfd, pump, lf, hot_fit, delay))


def print_case(env, cold, hot):
    """Lock with the cold fit at every ratio, then the hot fit without a new calibration.

    A model assertion while heating (a stopped ring, vc beyond the rails) counts as a lost lock.
    A case whose start never locks cannot be judged, so it fails the bench after the figures of
    the other ratios are printed.
    """
    cases, problems = {}, []
    for n, nsel in RATIOS.items():
        result = modelsim.heating(env["folder"], cold, hot, nsel, f"heat_n{n}", RAMP, SETTLE, DWELL)
        if "heat_end" not in result:
            reason = result["assertions"][0] if result["assertions"] else "no lock with the cold fit"
            problems.append(f"N = {n}: {reason} by {result['end'] * 1e6:.2f} us")
            continue
        if result.get("heat") != 1.0:
            problems.append(f"N = {n}: the oscillator did not reach its hot fit")
            continue
        for assertion in result["assertions"]:
            print(f"temperature case N = {n}: {assertion}")
        lost = int(bool(result["assertions"]) or result["lock_lost"] != 0 or result["lock_drops"] != 0
                   or result["lock_end"] != 1)
        low, high = window(env["vdd"])
        margin = min(result["vc_low_v"] - low, high - result["vc_high_v"])
        cases[n] = {"lost": lost, "margin": margin, "start": result["vc_start_v"], "end": result["vc_end_v"],
                    "band": int(result["band_start"])}
        if result["band_end"] != result["band_start"]:
            problems.append(f"N = {n}: the band changed while locked")
        print(f"temp_case_n{n}_band = {cases[n]['band']}")
        print(f"temp_case_n{n}_vc_start_v = {result['vc_start_v']:.4f}")
        print(f"temp_case_n{n}_vc_end_v = {result['vc_end_v']:.4f}")
        print(f"temp_case_n{n}_vc_low_v = {result['vc_low_v']:.4f}")
        print(f"temp_case_n{n}_vc_high_v = {result['vc_high_v']:.4f}")
        print(f"temp_case_n{n}_lock_drops = {result['lock_drops']:.0f}")
        print(f"temp_case_n{n}_lock_lost = {lost}")
    if cases:
        worst = min(cases, key=lambda n: (-cases[n]["lost"], cases[n]["margin"]))
        case = cases[worst]
        print(f"temp_case_ratio = {worst}")
        print(f"temp_case_band = {case['band']}")
        print(f"temp_case_vc_start_v = {case['start']:.4f}")
        print(f"temp_case_vc_end_v = {case['end']:.4f}")
        print(f"temp_case_vc_margin_mv = {1e3 * min(c['margin'] for c in cases.values()):.2f}")
        print(f"temp_case_lock_lost = {max(c['lost'] for c in cases.values())}")
    return problems


def main():
    env = environment()
    cold, cold_retried = tuning(env, COLD)
    hot, hot_retried = tuning(env, HOT)
    print_drift(cold, hot, {COLD: cold_retried, HOT: hot_retried})
    cold_params, hot_params = fits(env, cold, hot)
    problems = print_case(env, cold_params, hot_params)
    print(f"cpu_s = {cpu_seconds():.1f}")
    if problems:
        raise SimulationError(" | ".join(problems))


if __name__ == "__main__":
    bench(main, "pin")
