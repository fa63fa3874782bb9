import os

import numpy as np

import pumpdc
from spice import (SimulationError, bench, charge_path, conditions_package, controls, cpu_seconds, environment,
                   preamble, run, wave)

from measure.bias import printed_values
from measure.charge import net_charge, next_offset, zero_offset
from measure.mismatch import (devices, draw, farthest_from_one, lumped, merged_units, subcircuit, unit_groups,
                              with_offsets)
from measure.params import read_package
from measure.phase import phase_errors
from measure.spur import ripple_amplitude, ripple_spur_dbc
from measure.tails import log_spread
from measure.waveform import crossings
from measure.window import window

SEEDS = range(1, 31)
SIGMA = 0.02
CODES = (0, 4, 7)

# charge path transient
FREF = 250e6
PERIOD = 1 / FREF
FIRST_EDGE = 1e-9
EDGE = 20e-12
SETTLE_CYCLES = 2
CYCLES = 3
SAMPLE_LEAD = 1e-9
END = 0.1e-9
STEP = "1p"
# at the slow-cold crossing a 20 ps limit stopped on a time step too small at ref's second edge
MAX_STEP = "10p"

# One picosecond of offset is about 0.06 fC a cycle, 0.3 uV on C1, so the run tightens vntol,
# abstol and chgtol; with the defaults the first ref edge also stopped on a time step too small.
# At the worst seed's point at tt, reltol 1e-3 read each run's net charge within 0.006 fC of
# reltol 1e-5, the static phase within 0.03 ps and the spur within 0.02 dB, at a quarter of its
# CPU time. Eight cycles after three settling ones read the static phase as these three after
# two, within 0.01 ps.
TOLERANCES = "reltol=1e-3 vntol=1e-8 abstol=1e-14 chgtol=1e-18"

# offset search, fb against ref
# the spur is read on the last run, and at the worst seed's point at tt half a picosecond from
# zero charge moved the ripple at fref from 4.0 to 4.4 uV, so the search stops only within 0.1 ps
REACH = 2e-12
OFFSET_RUNS = 6
RESIDUAL_PS = 0.1

# Each unit group of the pump runs the transient as one device at the mean of its units'
# offsets. At tt the worst seed read 9.661 ps and -71.24 dBc so, and 9.575 ps and -71.21 dBc
# with every unit at its own offset (ADASLOPE_PUMP_UNITS=1), whose transient took about three
# times the CPU time (210 against 166 CPU-s for the whole bench).
UNITS = os.environ.get("ADASLOPE_PUMP_UNITS") == "1"
CAPACITORS = ("xlf.cint", "xlf.cripple", "cw_vc", "xlf.cw_c1")


def point_name(point):
    code, vc = point
    return f"code{code}_vc{round(vc * 1000)}"


def pump_spreads(env, cell, keys, points):
    """Source and sink currents of the nominal pump and of every seed's at each point."""
    nominal = pumpdc.currents(env, cell, {key: 0.0 for key in keys}, points, "nominal")
    seeds = {seed: pumpdc.currents(env, cell, draw(keys, seed, SIGMA), points, f"seed{seed}") for seed in SEEDS}
    return nominal, seeds


def figures(nominal, seeds, points):
    """Each seed's currents against the nominal's at the same point, by figure and point."""
    measures = {
        "source": lambda value: value["up"],
        "sink": lambda value: value["down"],
        "updown": lambda value: value["up"] / value["down"],
        "icp": lambda value: 0.5 * (value["up"] + value["down"]),
    }
    return {name: {(seed, index): measure(values[index]) / measure(nominal[index])
                   for seed, values in seeds.items() for index in range(len(points))}
            for name, measure in measures.items()}


def print_spreads(ratios, points):
    for name, values in ratios.items():
        groups = [("", list(values.values()))]
        groups += [(f"_code{code}", [value for (_, index), value in values.items() if points[index][0] == code])
                   for code in CODES]
        for suffix, group in groups:
            _, sigma, _ = log_spread(group, 1.0)
            print(f"{name}_ratio{suffix}_min = {min(group):.4f}")
            print(f"{name}_ratio{suffix}_max = {max(group):.4f}")
            print(f"{name}{suffix}_log_sigma = {sigma:.4f}")


def vector(name):
    path, _, device = name.rpartition(".")
    return f"@{device[0]}.{path}.{device}[capacitance]" if path else f"@{device}[capacitance]"


def capacitances(text):
    """The capacitance of each of CAPACITORS that a run printed."""
    values = printed_values(text)
    found = {}
    for name in CAPACITORS:
        key = vector(name)
        if key not in values or not values[key] > 0:
            raise SimulationError(f"charge path: no capacitance printed for {name}")
        found[name] = values[key]
    return found


def transient_deck(env, netlist, point, offset, stop, name):
    """PFD, pump and filter with their wire loads, ref and fb from 50 ohm, fb offset by offset, vc free."""
    code, vc = point
    lines = [preamble(dict(env, netlist=netlist), f"adaslope pump mismatch {name}"), "vsupply vdd 0 {vdd}"]
    for net, delay in (("ref", FIRST_EDGE), ("fb", FIRST_EDGE + offset)):
        lines += [f"v{net}clock {net}clock 0 pulse(0 {{vdd}} {delay - EDGE / 2:.6e} {EDGE:.0e} {EDGE:.0e} "
                  f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
                  f"r{net} {net}clock {net} 50"]
    lines += controls([("en", "{vdd}"), ("preset", 0), ("slope", 0)]
                      + [(f"trim{bit}", "{vdd}" if code >> bit & 1 else 0) for bit in range(3)])
    lines += charge_path()
    lines += [
        f".ic v(vc)={vc:.6f} v(xlf.c1)={vc:.6f}",
        f".options method=trap rshunt=1e9 {TOLERANCES}",
        ".save v(ref) v(fb) v(up) v(dn) v(vc) v(xlf.c1)",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP} {stop:.6e} 0 {MAX_STEP}",
        f"wrdata {name}.data v(ref) v(fb) v(up) v(dn) v(vc) v(xlf.c1)",
        "print " + " ".join(vector(item) for item in CAPACITORS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def charge_run(env, netlist, point, offset, name):
    """Net charge per reference cycle into the filter, and the measured fb offset at the PFD's pins."""
    # one sample a cycle, in the quiet part before each reference edge
    samples = FIRST_EDGE + PERIOD * np.arange(SETTLE_CYCLES, SETTLE_CYCLES + CYCLES + 1) - SAMPLE_LEAD
    stop = samples[-1] + END
    caps = capacitances(run(transient_deck(env, netlist, point, offset, stop, name), env["folder"], name))
    data = wave(env["folder"] / f"{name}.data", stop)
    t = data["time"]
    half = env["vdd"] / 2

    inside = (t >= samples[0]) & (t <= samples[-1])
    for net in ("up", "dn"):
        pulses = crossings(t[inside], data[f"v({net})"][inside], half, "rise")
        if pulses.size != CYCLES:
            raise SimulationError(f"{name}: {net} rises {pulses.size} times in {CYCLES} reference cycles")
    ref = crossings(t, data["v(ref)"], half, "rise")
    fb = crossings(t, data["v(fb)"], half, "rise")
    _, phase = phase_errors(ref[(ref > samples[0]) & (ref < samples[-1])], fb)
    nodes = [(data["v(vc)"], caps["xlf.cripple"] + caps["cw_vc"]),
             (data["v(xlf.c1)"], caps["xlf.cint"] + caps["xlf.cw_c1"])]
    return {"charge": net_charge(t, nodes, samples), "offset": float(np.mean(phase)), "data": data,
            "start": float(samples[0])}


def static_phase(env, netlist, point, currents):
    """Runs from zero offset until one lies within RESIDUAL_PS of zero net charge with zero bracketed.

    The first step follows the pump current that it lengthens, up for a later fb and down for an
    earlier one. The answer is the root over the offsets measured at the PFD's pins, and the runs.
    """
    runs = []
    offset = 0.0
    for index in range(OFFSET_RUNS):
        result = dict(charge_run(env, netlist, point, offset, f"offset{index}"), source=offset)
        runs.append(result)
        print(f"offset{index}_ps = {1e12 * result['offset']:.3f}")
        print(f"offset{index}_charge_fc = {1e15 * result['charge']:.4f}")
        charges = [item["charge"] for item in runs]
        if min(charges) <= 0 <= max(charges) and abs(result["charge"]) <= RESIDUAL_PS * 1e-12 * currents["mean"]:
            break
        slope = currents["up"] if charges[0] < 0 else currents["down"]
        offset = next_offset([item["source"] for item in runs], charges, slope, REACH)
    else:
        raise SimulationError(f"no run within {RESIDUAL_PS} ps of zero net charge in {OFFSET_RUNS} offsets")
    return zero_offset([item["offset"] for item in runs], [item["charge"] for item in runs]), runs


def main():
    env = environment(merge=False)
    vdd = env["vdd"]
    text = env["netlist"].read_text()
    cell = subcircuit(text, "chargepump")
    pump_keys = devices(cell)
    pfd_keys = devices(subcircuit(text, "pfd"))
    points = [(code, vc) for code in CODES for vc in window(vdd)]

    # the spur grows with Kvco and the band of lock is not known here, so the greatest band gain
    # of the corner's model stands for the worst case
    package = read_package(*conditions_package(env))
    kvco = max(package["band_gain"])
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")

    # pump currents at every point
    nominal, seeds = pump_spreads(env, cell, pump_keys, points)
    for point, value in zip(points, nominal):
        print(f"nominal_up_{point_name(point)}_ua = {1e6 * value['up']:.3f}")
        print(f"nominal_down_{point_name(point)}_ua = {1e6 * value['down']:.3f}")
    ratios = figures(nominal, seeds, points)
    print_spreads(ratios, points)

    # seed of the greatest up/down mismatch, at its own worst point
    (seed, _), against = farthest_from_one(ratios["updown"])
    index, own = farthest_from_one({index: value["up"] / value["down"] for index, value in enumerate(seeds[seed])})
    point = points[index]
    print(f"worst_seed = {seed}")
    print(f"worst_seed_updown_ratio = {against:.4f}")
    print(f"worst_code = {point[0]}")
    print(f"worst_vc_v = {point[1]:.4f}")
    print(f"worst_updown = {own:.4f}")
    print(f"worst_up_ua = {1e6 * seeds[seed][index]['up']:.3f}")
    print(f"worst_down_ua = {1e6 * seeds[seed][index]['down']:.3f}")

    # that seed's PFD and pump
    offsets = {**draw(pump_keys, seed, SIGMA), **draw(pfd_keys, seed, SIGMA)}
    if UNITS:
        circuit = with_offsets(text, offsets)
    else:
        groups = unit_groups(text, ("chargepump",))
        circuit = with_offsets(merged_units(text, ("chargepump",)), lumped(groups, offsets))
    netlist = env["folder"] / "charge_path.spice"
    netlist.write_text(circuit)
    print(f"unit_netlist = {int(UNITS)}")

    currents = dict(seeds[seed][index], mean=0.5 * (seeds[seed][index]["up"] + seeds[seed][index]["down"]))
    root, runs = static_phase(env, netlist, point, currents)
    print(f"offset_runs = {len(runs)}")
    print(f"residual_ps = {1e12 * runs[-1]['charge'] / currents['mean']:.4f}")
    print(f"static_phase_ps = {1e12 * abs(root):.3f}")
    print(f"static_phase_signed_ps = {1e12 * root:.3f}")

    # ripple at zero net charge
    last = runs[-1]
    amplitude = ripple_amplitude(last["data"]["time"], last["data"]["v(vc)"], FREF, last["start"], CYCLES)
    print(f"ripple_uv = {1e6 * amplitude:.4f}")
    print(f"spur_dbc = {ripple_spur_dbc(amplitude, kvco, FREF):.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench(main, "pump_mismatch")
