import re

import numpy as np

from spice import (SimulationError, bench, charge_path, controls, cpu_seconds, environment, preamble, pump_sweep_deck,
                   run, table, wave)

from measure.fit import line
from measure.settle import value_at, worst_abs, worst_error_pct

TREF = 4e-9
FIRST_EDGE = 2e-9
CLOCK_TO_Q = 50e-12
EDGE = 20e-12

EN_RISE = 0.5e-9

# the kit's devices lose convergence on steps of 10 ps through a PFD edge at ff, so every edge
# carries a point every 1 ps for 300 ps after it, and the step is long elsewhere
HOLD_STEP = 1e-12
HOLD = 300e-12
MAX_STEP = "200p"

# sequencer and window counter, in reference cycles from the edge that enters PRESET
PRESET_CYCLES = 256
SETTLE = 16
LENGTH = 64
TIMEOUT = 16
WINDOWS = 4
SYNC_DELAY = 3.5

LEAK_TEMP = 125.0
THERMOMETER_TC = 1e-3
LEAK_SWEEP = (0.25, 0.45, 0.01)
TIE_SWEEP = (0.25, 0.45, 0.005)
TIE_SPAN = 0.025


def edge(cycle):
    return FIRST_EDGE + cycle * TREF


def timing():
    """Edges of PRESET and of each search window's count, as the controller's registers place them."""
    # state PRESET from edge 0 to edge 256, and the preset and rstb flops follow one edge later
    preset_rise = 1
    search = PRESET_CYCLES

    # the window sees its start one edge after the sequencer sets it, and the next start comes
    # two edges after done
    period = 1 + SETTLE + LENGTH + TIMEOUT + 1
    windows = []
    for index in range(WINDOWS):
        start = search + 1 + index * period
        opened = start + SETTLE

        # the count is of fb edges up to the synchroniser's falling-edge capture, 3.5 cycles
        # before the window's own sample
        windows.append((opened - SYNC_DELAY, opened + LENGTH - SYNC_DELAY))
    return {"preset_rise": preset_rise, "search": search, "rstb": search + 1, "windows": windows}


def rising(when):
    """A rising logic edge as PWL points, with a point every HOLD_STEP for HOLD after it."""
    points = [(0.0, "0"), (when, "0"), (when + EDGE, "{vdd}")]
    points += [(when + EDGE + HOLD_STEP * (index + 1), "{vdd}") for index in range(int(round(HOLD / HOLD_STEP)))]
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def transient_deck(env, stop):
    """PFD, pump and filter through PRESET and the search windows, as the controller leaves them."""
    steps = timing()
    lines = [preamble(env, "adaslope preset settling"), "vsupply vdd 0 {vdd}"]
    lines += [
        # en rises at BIAS, and the PFD is held in reset until then
        f"vensource ensource 0 {rising(EN_RISE)}",
        "ren ensource en 1k",

        # ref sets up on the edge that enters PRESET. With fb held low by the divider's reset
        # no later ref edge changes the PFD's outputs, so ref is held high from then on
        f"vrefclock refclock 0 {rising(edge(0))}",
        "rref refclock ref 50",

        # the first fb edge of a trial band on target resets the PFD, which afterwards adds only
        # reset pulses of matched up and down, so fb is held high from then on too
        f"vfbclock fbclock 0 {rising(edge(steps['rstb'] + 1))}",
        "rfb fbclock fb 50",
        f"vpresetsource presetsource 0 {rising(edge(steps['preset_rise']) + CLOCK_TO_Q)}",
        "rpreset presetsource preset 1k",
    ]
    lines += controls([("slope", 0), ("trim0", 0), ("trim1", 0), ("trim2", "{vdd}")])
    lines += charge_path(["preset"])
    lines += [
        ".ic v(vc)=0 v(xlf.c1)=0",
        ".options method=trap rshunt=1e9",
        ".save v(vc) v(xlf.c1) v(up) v(dn)",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.6e} 0 {MAX_STEP}",
        "wrdata settle.data v(vc) v(xlf.c1) v(up) v(dn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tie_deck(env):
    """The tie closed with the pump off, then with up and with down steering, vc forced."""
    states = {f"tie_{state}": {"upon": up, "dnon": down}
              for state, (up, down) in {"off": (0, 0), "up": (1, 0), "down": (0, 1)}.items()}
    return pump_sweep_deck(env, "adaslope preset tie", "{vdd}", states, TIE_SWEEP)


def leak_deck(env):
    """The open tie at 125 C, the corner's process and supply, vc forced over the window."""
    lines = [preamble(env, "adaslope preset leakage")]

    # this line follows the corner's header, and the last .temp wins
    lines += [f".temp {LEAK_TEMP:g}", "vsupply vdd 0 {vdd}"]
    lines += controls([
        ("up", 0), ("upb", "{vdd}"), ("dn", 0), ("dnb", "{vdd}"),
        ("preset", 0),
        ("slope", 0), ("trim0", 0), ("trim1", 0), ("trim2", "{vdd}"),
    ])
    lines += [
        "vvc vc 0 0.35",
        "xcp up upb dn dnb preset slope trim0 trim1 trim2 vc vdd 0 chargepump",

        # thermometer: a resistor with a temperature coefficient against one without
        "vthermometer thermometer 0 1",
        f"rwarm thermometer 0 {{1k*rscale}} tc1={THERMOMETER_TC:g}",
        "rflat thermometer 0 {1k*rscale}",
        ".save @r.xcp.rpresethigh[i] @r.xcp.rpresetlow[i] @rwarm[i] @rflat[i]",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vvc {LEAK_SWEEP[0]} {LEAK_SWEEP[1]} {LEAK_SWEEP[2]}",
        "let leak = @r.xcp.rpresethigh[i] - @r.xcp.rpresetlow[i]",
        "let ratio = @rflat[i] / @rwarm[i]",
        "wrdata leak.data leak ratio",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sweep(path, names, first, last, step):
    """Read a DC sweep table and check that it holds every point of the sweep."""
    data = table(path, names, int(round((last - first) / step)) + 1)
    volts = data[names[0]]
    if abs(volts[0] - first) > step / 100 or abs(volts[-1] - last) > step / 100:
        raise SimulationError(f"{path}: sweep runs {volts[0]:.4g} to {volts[-1]:.4g} V, not {first} to {last} V")
    return data


def tie(env):
    """Tap voltage and source resistance of the closed tie, and the tap with either pump side on."""
    run(tie_deck(env), env["folder"], "tie")
    result = {}
    for state in ("off", "up", "down"):
        data = sweep(env["folder"] / f"tie_{state}.data", ["v-sweep", "i(vvc)"], *TIE_SWEEP)
        volts, current = data["v-sweep"], data["i(vvc)"]

        # i(vvc) is the current that the pump drives out of vc into the source, and it falls
        # through zero at the tap
        if not current[0] > 0 > current[-1]:
            raise SimulationError(f"tie, pump {state}: no tap inside {TIE_SWEEP[0]} to {TIE_SWEEP[1]} V")
        tap = float(np.interp(0.0, current[::-1], volts[::-1]))
        near = np.abs(volts - tap) <= TIE_SPAN
        _, slope, _ = line(volts[near], current[near], tap)
        if slope >= 0:
            raise SimulationError(f"tie, pump {state}: current into vc does not fall with vc")
        result[state] = {"tap": tap, "r": -1.0 / slope}
    return result


def leakage(env):
    """Worst current of the open tie into vc over the window, and the temperature it ran at."""
    log = run(leak_deck(env), env["folder"], "leak")
    data = sweep(env["folder"] / "leak.data", ["v-sweep", "leak", "ratio"], *LEAK_SWEEP)

    # the override must reach the analysis and the elements, not only the deck
    reported = re.findall(r"analysis at TEMP = ([-+0-9.eE]+) and TNOM = ([-+0-9.eE]+)", log)
    if len(reported) != 1:
        raise SimulationError(f"leakage run: {len(reported)} analysis temperature lines in the log, expected 1")
    temp, nominal = (float(value) for value in reported[0])
    measured = nominal + (data["ratio"] - 1) / THERMOMETER_TC
    if abs(temp - LEAK_TEMP) > 1e-6 or np.max(np.abs(measured - LEAK_TEMP)) > 0.01:
        raise SimulationError(
            f"leakage run at {temp} C by the log and {measured.min():.3f} to {measured.max():.3f} C "
            f"by the thermometer, not {LEAK_TEMP} C"
        )
    return worst_abs(data["leak"]), float(np.mean(measured))


def settling(env, final):
    steps = timing()
    stop = edge(steps["windows"][-1][1] + 1)
    run(transient_deck(env, stop), env["folder"], "settle")
    data = wave(env["folder"] / "settle.data", stop)
    t, vc, c1 = data["time"], data["v(vc)"], data["v(xlf.c1)"]

    # the PFD must hold up through PRESET and neither output through the windows
    half = env["vdd"] / 2
    preset = (t > edge(1)) & (t < edge(steps["search"]))
    search = t > edge(steps["windows"][0][0])
    if np.any(data["v(up)"][preset] < half) or np.any(data["v(dn)"][preset] > half):
        raise SimulationError("PFD outputs other than up alone during PRESET")
    if np.any(data["v(up)"][search] > half) or np.any(data["v(dn)"][search] > half):
        raise SimulationError("PFD output still on in the search windows")

    points = [("preset", edge(steps["search"]))]
    points += [(f"window{index}", edge(close)) for index, (_, close) in enumerate(steps["windows"])]
    values = {name: (value_at(t, vc, when), value_at(t, c1, when)) for name, when in points}
    intervals = [(edge(opened), edge(close)) for opened, close in steps["windows"]]
    return values, worst_error_pct(t, vc, final, intervals)


def main():
    env = environment()
    closed = tie(env)
    values, error = settling(env, closed["off"]["tap"])
    leak, temp = leakage(env)

    for name, (vc, c1) in values.items():
        print(f"{name}_vc_v = {vc:.5f}")
        print(f"{name}_c1_v = {c1:.5f}")
    print(f"preset_tap_v = {closed['off']['tap']:.5f}")
    print(f"window_error_pct = {error:.3f}")
    print(f"preset_r_ohm = {closed['off']['r']:.1f}")
    print(f"preset_up_shift_mv = {1e3 * (closed['up']['tap'] - closed['off']['tap']):.2f}")
    print(f"preset_down_shift_mv = {1e3 * (closed['down']['tap'] - closed['off']['tap']):.2f}")
    print(f"leak_temp_c = {temp:.2f}")
    print(f"preset_leak_ua = {1e6 * leak:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench(main, "preset")
