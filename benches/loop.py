import os

import blocks
import modelsim
from spice import ROOT, SimulationError, bench, controls, cpu_seconds, environment, preamble, run, stage, wave
from oscillator import bits, frequencies

from measure.clock import frequency
from measure.fit import curve_point
from measure.phase import drift, phase_at, phase_errors, settling_cycle, static_phase
from measure.step import step_error_pct
from measure.power import average_power_mw
from measure.params import read_package
from measure.search import band_tables, search, slope_count, slope_steps, trim_code, window_count
from measure.spur import reference_spur_dbc
from measure.waveform import crossings

TARGET = 7e9
FREF = 250e6
NSEL = 3
RELEASE = 2e-9
START = 5e-9
MAX_STEP = 2.8e-12
LEAD = 200e-12
WINDOW = 20
SPUR_CYCLES = 40
SEARCH_STEPS = 4

# supply groups of adaslope_core_groups, in the order of its supply ports, each fed by its own
# bench source: ring, converter and bias, pump with PFD and dividers, and buffer
SUPPLIES = ("ring", "converter", "feedback", "buffer")

# the transistor run ends once the model's phase error has drifted by at most half of the lock
# row's 2 ps over a whole window. From a 200 ps step the model reaches it near 450 ns at tt and
# 520 ns at ss, against 560 and 670 ns for a quarter of the row from a 400 ps step.
MODEL_CYCLES = 200
SETTLED_DRIFT = 1.0e-12


def choose_band(env):
    """The band that the controller's search picks for the target, and the lock vc inside it.

    The search runs on the band lines of the corner's parameter file, which the model bench fits
    on the same netlist, so only the chosen band is run on transistors.
    """
    # a crossing's runs name its own parameter file, fitted at the crossing's conditions
    path = ROOT / os.environ.get("ADASLOPE_PARAMS", f"model/params/{env['corner']}.sv")
    package = read_package(path.read_text(), path.name)
    print(f"model_params = {path.relative_to(ROOT)}")
    tables = (ROOT / "rtl" / "adaslope_tables.sv").read_text()
    stage(f"search: the controller's band search on the band lines of {path.name}")
    counts = {code: window_count(package["band_gain"][code] * (package["preset_v"] - package["band_v0"][code]),
                                 4 * (4 + NSEL)) for code in range(8)}
    answer = search(counts, 64, band_tables(tables))
    if not answer["passes"]:
        raise SimulationError(f"the search on the model's lines ends in band {answer['band']} on a count of "
                              f"{answer['final']:.2f}, outside its bounds")
    band = answer["band"]
    stage(f"block runs: band {band} at 0.30 and 0.40 V, then up to {SEARCH_STEPS} runs toward {TARGET / 1e9:g} GHz")
    values = frequencies(env, [(band, 0.30), (band, 0.40)], "band")
    low, high = values
    vc = 0.30 + (TARGET - low) * 0.10 / (high - low)
    slope = (high - low) / 0.10

    # fixed-slope steps on the chosen band
    tuning = [(0.30, low), (0.40, high)]
    for step in range(SEARCH_STEPS):
        (measured,) = frequencies(env, [(band, vc)], f"search{step}")
        tuning.append((vc, measured))
        error = measured / TARGET - 1
        if abs(error) < 1e-3:
            break
        vc -= (measured - TARGET) / slope
    return band, vc, values, tuning, package


def controller_trim(params, band, values):
    """The pump trim that the controller takes from the band's slope count.

    The slope comes from a line through the band's runs at 0.30 and 0.40 V, and the tap's rise
    from the pump block.
    """
    steps = slope_steps((ROOT / "rtl" / "adaslope_tables.sv").read_text())
    gain = (values[1] - values[0]) / 0.10
    count = slope_count(0.0, gain * (params["preset_high_v"] - params["preset_v"]), 4 * (4 + NSEL), FREF)
    return count, trim_code(steps, int(count))


def model_params(env, band, package, tuning):
    """The model of this corner from its pump, PFD and filter benches and the band choice's runs.

    The searched band takes its gain at the target from a quadratic through its runs, the other
    bands, which the phase step never runs, the lines of the corner's parameter file. The ring
    supply and the divider delay do not enter the phase-step response, so they are left at zero.
    """
    stage("block runs: phase detector, pump and loop filter benches")
    lines = [{"gain": package["band_gain"][code], "knee": package["band_v0"][code], "v0": package["band_v0"][code]}
             for code in range(8)]
    vc, gain = curve_point([point[0] for point in tuning], [point[1] for point in tuning], TARGET)
    lines[band] = {"gain": gain, "knee": vc - TARGET / gain, "v0": vc - TARGET / gain}
    oscillator = {"f_min": 0.0, "osc_supply": 0.0, "osc_supply_per_hz": 0.0, "bands": lines}
    pfd, pump, loopfilter = blocks.pfd_block(env), blocks.pump_block(env), blocks.filter_block(env)
    stage(f"fit: model of band {band} from the block runs, {gain / 1e9:.2f} GHz/V at {TARGET / 1e9:g} GHz")
    return blocks.model_params(env, pfd, pump, loopfilter, oscillator, 0.0)


def loop_deck(env, band, vc, trim, ref_delay, stop, title):
    code = bits(band)
    trim_bits = bits(trim)
    vdd = env["vdd"]
    ref = f"pulse(0 {{vdd}} {ref_delay - 10e-12:.6e} 20p 20p 1.98n 4n)" if ref_delay else "0"
    currents = " ".join(f"i(vsupply_{group})" for group in SUPPLIES)
    # the start run, which sets the model's initial frequency error, also keeps ring1, where the
    # product counts the oscillator
    probes = f"v(ref) v(fb) v(vc) v(out) {currents}" + ("" if ref_delay else " v(xcore.xvco.ring1)")
    lines = [preamble(env, title)]
    lines += [f"vsupply_{group} vdd_{group} 0 {{vdd}}" for group in SUPPLIES]
    lines += [
        "ven ensource 0 {vdd}",
        "ren ensource en 1k",
        f"vrefclock refclock 0 {ref}",
        "rref refclock ref 50",
        "vrstb rstbsource 0 pwl(0 0 2n 0 2.02n {vdd})",
        "rrstb rstbsource rstb 1k",
    ]
    lines += controls([
        ("preset", 0),
        ("band0", code[0] * vdd),
        ("band1", code[1] * vdd),
        ("band2", code[2] * vdd),
        ("nsel0", (NSEL & 1) * vdd),
        ("nsel1", (NSEL >> 1) * vdd),
        ("slope", 0),
        ("trim0", trim_bits[0] * vdd),
        ("trim1", trim_bits[1] * vdd),
        ("trim2", trim_bits[2] * vdd),
        ("bypass", 0),
    ])
    lines += [
        "xcore ref en rstb preset slope band0 band1 band2 nsel0 nsel1 trim0 trim1 trim2 bypass vc fb out "
        + " ".join(f"vdd_{group}" for group in SUPPLIES) + " 0 adaslope_core_groups",
        "cload out 0 {20f*cscale}",
        f".ic v(vc)={vc:.6f} v(xcore.xlf.c1)={vc:.6f} v(xcore.xvco.ring1)=0 v(xcore.xvco.ring2)={{vdd}}",
        ".ic v(xcore.xvco.xbuf.trim)={vdd/2} v(xcore.xvco.xbuf.average)={vdd/2}",
        ".options method=trap rshunt=1e9",
        f".save {probes}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop} 0 {MAX_STEP}",
        f"wrdata loop.data {probes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    env = environment()
    vdd = env["vdd"]
    half = vdd / 2
    band, vc, values, tuning, package = choose_band(env)
    print(f"band = {band}")
    print(f"lock_vc_v = {vc:.4f}")
    params = model_params(env, band, package, tuning)
    count, trim = controller_trim(params, band, values)
    print(f"slope_count = {count:.2f}")
    print(f"trim = {trim}")

    # first feedback edge without a reference
    stage(f"transistor loop: first feedback edge, 0 to {1e9 * START:g} ns")
    run(loop_deck(env, band, vc, trim, None, START, "adaslope loop start"), env["folder"], "start")
    table = wave(env["folder"] / "loop.data", START)
    fb = crossings(table["time"], table["v(fb)"], half, "rise")
    fb = fb[fb > RELEASE]
    if fb.size == 0:
        raise SimulationError("no feedback edge after the divider reset is released")
    # read at ring1, not at out: out's rising edges move while clkbuf's corrector settles from
    # its reset state over the same few nanoseconds (at tt -0.243% read there against -0.102% at ring1)
    ring = crossings(table["time"], table["v(xcore.xvco.ring1)"], half, "rise")
    initial = frequency(ring[(ring > 1e-9) & (ring < fb[0])]) / TARGET - 1
    print(f"init_freq_error_pct = {100 * initial:.3f}")

    # model from the same start, which also sets the run length
    stage(f"model: phase step of {1e12 * LEAD:g} ps over {MODEL_CYCLES} reference cycles, which sets the run's length")
    model_edges, model_phase = modelsim.phase_step(env["folder"], params, band, vc, LEAD, initial, MODEL_CYCLES,
                                                      trim=trim)
    settle = settling_cycle(model_phase, WINDOW, SETTLED_DRIFT)
    first = fb[0] - LEAD
    stop = first + (settle + WINDOW) / FREF + 1e-9
    print(f"model_gain_ghz_per_v = {params['gain'][band] / 1e9:.3f}")
    print(f"model_settled_cycle = {settle}")
    print(f"stop_ns = {1e9 * stop:.1f}")

    # closed loop, reference leading
    stage(f"transistor loop: phase step of {1e12 * LEAD:g} ps, 0 to {1e9 * stop:.0f} ns of simulated time")
    run(loop_deck(env, band, vc, trim, first, stop, "adaslope loop"), env["folder"], "loop")
    table = wave(env["folder"] / "loop.data", stop)
    time = table["time"]
    ref = crossings(time, table["v(ref)"], half, "rise")
    fb = crossings(time, table["v(fb)"], half, "rise")
    edges, phase = phase_errors(ref[ref < stop - 1e-9], fb)
    print(f"initial_phase_ps = {1e12 * phase[0]:.2f}")
    print(f"phase_window_ps = {1e12 * phase_at(edges, phase, edges[-WINDOW]):.3f}")
    print(f"phase_stop_ps = {1e12 * phase[-1]:.3f}")
    print(f"phase_drift_ps = {1e12 * drift(phase, WINDOW):.3f}")
    static = static_phase(phase, WINDOW)
    print(f"static_phase_ps = {1e12 * abs(static):.3f}")
    print(f"static_phase_signed_ps = {1e12 * static:.3f}")
    print(f"vc_final_v = {table['v(vc)'][-1]:.4f}")

    # model against transistors, cycle by cycle
    if model_phase.size < phase.size:
        raise SimulationError(f"model ran {model_phase.size} cycles, the transistor loop {phase.size}")
    print(f"model_static_phase_ps = {1e12 * static_phase(model_phase[:phase.size], WINDOW):.3f}")
    print(f"step_error_pct = {step_error_pct(phase, model_phase[:phase.size], LEAD):.3f}")

    settled = edges[-WINDOW - 1]
    for group in SUPPLIES:
        current = average_power_mw(time, table[f"i(vsupply_{group})"], vdd, settled, edges[-1]) / vdd
        print(f"supply_{group}_ma = {current:.4f}")
    total = sum(table[f"i(vsupply_{group})"] for group in SUPPLIES)
    power = average_power_mw(time, total, vdd, settled, edges[-1])
    print(f"supply_total_ma = {power / vdd:.4f}")
    print(f"power_mw = {power:.3f}")
    out = crossings(time, table["v(out)"], half, "rise")
    out = out[out > edges[-1] - SPUR_CYCLES / FREF]
    print(f"spur_dbc = {reference_spur_dbc(out, FREF):.2f}")
    print(f"f_out_ghz = {frequency(out) / 1e9:.5f}")

    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench(main, "loop")
