import resource

from spice import SimulationError, bench, controls, environment, preamble, run, wave
from oscillator import bits, frequencies

from measure.clock import frequency
from measure.phase import drift, phase_at, phase_errors, static_phase
from measure.power import average_power_mw
from measure.spur import reference_spur_dbc
from measure.waveform import crossings

TARGET = 7e9
FREF = 250e6
NSEL = 3
RELEASE = 2e-9
START = 10e-9
STOP = 800e-9
LEAD = 400e-12
WINDOW = 20
SPUR_CYCLES = 40
SEARCH_STEPS = 4


def choose_band(env):
    """Band that puts the target nearest the window centre, and the lock vc inside it."""
    points = [(band, vc) for band in range(8) for vc in (0.30, 0.40)]
    values = frequencies(env, points, "bands")
    best = None
    for band in range(8):
        low, high = values[2 * band], values[2 * band + 1]
        vc = 0.30 + (TARGET - low) * 0.10 / (high - low)
        if best is None or abs(vc - 0.35) < abs(best[1] - 0.35):
            best = (band, vc, (high - low) / 0.10)
    band, vc, slope = best

    # fixed-slope steps on the chosen band
    for step in range(SEARCH_STEPS):
        (measured,) = frequencies(env, [(band, vc)], f"search{step}")
        error = measured / TARGET - 1
        if abs(error) < 1e-3:
            break
        vc -= (measured - TARGET) / slope
    return band, vc


def loop_deck(env, band, vc, ref_delay, stop, title):
    code = bits(band)
    vdd = env["vdd"]
    ref = f"pulse(0 {{vdd}} {ref_delay - 10e-12:.6e} 20p 20p 1.98n 4n)" if ref_delay else "0"
    lines = [preamble(env, title)]
    lines += [
        "vsupply vdd 0 {vdd}",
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
        ("trim0", 0),
        ("trim1", 0),
        ("trim2", "{vdd}"),
        ("bypass", 0),
    ])
    lines += [
        "xcore ref en rstb preset band0 band1 band2 nsel0 nsel1 trim0 trim1 trim2 bypass vc fb out vdd 0 adaslope_core",
        "cload out 0 {20f*cscale}",
        f".ic v(vc)={vc:.6f} v(xcore.xlf.c1)={vc:.6f} v(xcore.xvco.ring1)=0 v(xcore.xvco.ring2)={{vdd}}",
        ".options method=trap rshunt=1e9",
        ".save v(ref) v(fb) v(vc) v(out) i(vsupply)",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop} 0 2.8p",
        "wrdata loop.data v(ref) v(fb) v(vc) v(out) i(vsupply)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    env = environment()
    vdd = env["vdd"]
    half = vdd / 2
    band, vc = choose_band(env)
    print(f"band = {band}")
    print(f"lock_vc_v = {vc:.4f}")

    # first feedback edge without a reference
    run(loop_deck(env, band, vc, None, START, "adaslope loop start"), env["folder"], "start")
    table = wave(env["folder"] / "loop.data", START)
    fb = crossings(table["time"], table["v(fb)"], half, "rise")
    fb = fb[fb > RELEASE]
    if fb.size == 0:
        raise SimulationError("no feedback edge after the divider reset is released")
    out = crossings(table["time"], table["v(out)"], half, "rise")
    initial = frequency(out[(out > 1e-9) & (out < fb[0])]) / TARGET - 1
    print(f"init_freq_error_pct = {100 * initial:.3f}")

    # closed loop, reference leading
    run(loop_deck(env, band, vc, fb[0] - LEAD, STOP, "adaslope loop"), env["folder"], "loop")
    table = wave(env["folder"] / "loop.data", STOP)
    time = table["time"]
    ref = crossings(time, table["v(ref)"], half, "rise")
    fb = crossings(time, table["v(fb)"], half, "rise")
    edges, phase = phase_errors(ref[ref < STOP - 1e-9], fb)
    print(f"initial_phase_ps = {1e12 * phase[0]:.2f}")
    print(f"phase_720ns_ps = {1e12 * phase_at(edges, phase, 720e-9):.3f}")
    print(f"phase_800ns_ps = {1e12 * phase_at(edges, phase, STOP):.3f}")
    print(f"phase_drift_ps = {1e12 * drift(phase, WINDOW):.3f}")
    static = static_phase(phase, WINDOW)
    print(f"static_phase_ps = {1e12 * abs(static):.3f}")
    print(f"static_phase_signed_ps = {1e12 * static:.3f}")
    print(f"vc_final_v = {table['v(vc)'][-1]:.4f}")

    settled = edges[-WINDOW - 1]
    print(f"power_mw = {average_power_mw(time, table['i(vsupply)'], vdd, settled, edges[-1]):.3f}")
    out = crossings(time, table["v(out)"], half, "rise")
    out = out[out > edges[-1] - SPUR_CYCLES / FREF]
    print(f"spur_dbc = {reference_spur_dbc(out, FREF):.2f}")
    print(f"f_out_ghz = {frequency(out) / 1e9:.5f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    bench(main, "loop")
