import os
import re

import numpy as np

import oscillator
from spice import SimulationError, charge_path, controls, preamble, pump_sweep_deck, run, table, wave

from measure.clock import frequency
from measure.fit import band_line, edge_counts, filter_rc, line, pfd_timing, pulse_width, stage_delay
from measure.power import average_power_mw
from measure.waveform import crossings
from measure.window import BOTTOM, middle, window

PUMP_STEP = 0.01
PUMP_VC = 0.35
PFD_LEAD = 200e-12
PFD_RELEASE = 0.2e-9
DIVIDER_RELEASE = 0.3e-9
DIVIDER_POWER_UP = 0.1e-9
DIVIDER_INTERVALS = 3


# oscillator

def oscillator_points(env, points, name="oscillator"):
    """Frequency and supply current at each (band, vc) point, from the vco bench's own deck."""
    deck = oscillator.deck(env, points, f"adaslope oscillator {name}")
    deck, replaced = re.subn(r"(wrdata point\d+\.data) " + re.escape(oscillator.PROBES), r"\1 " + oscillator.PROBES + " i(vsupply)", deck)
    if replaced != len(points):
        raise SimulationError(f"oscillator deck: {replaced} wrdata lines of {len(points)} extended")
    run(deck, env["folder"], name)
    return [oscillator_point(env, index, band, vc) for index, (band, vc) in enumerate(points)]


def oscillator_point(env, index, band, vc):
    """Frequency and supply current of one numbered point of an oscillator run."""
    data = wave(env["folder"] / f"point{index}.data", oscillator.STOP)
    edges = oscillator.ring_edges(env, data, f"oscillator point {index} (band {band}, vc {vc} V)")

    # a stopped ring reads 0 Hz, as in the vco bench, and its current is taken after the settling time
    running = edges.size >= 2
    start, stop = (edges[0], edges[-1]) if running else (oscillator.SETTLE, oscillator.STOP)
    supply = 1e-3 * average_power_mw(data["time"], data["i(vsupply)"], env["vdd"], start, stop) / env["vdd"]
    return {"band": band, "vc": vc, "f": frequency(edges) if running else 0.0, "supply": supply}


def fit_oscillator(measured):
    """Band lines through the window points, F_MIN from the point below the pin (0 for a stopped ring)."""
    below = [point for point in measured if point["vc"] < 0.1]
    if len(below) != 1:
        raise SimulationError("oscillator: no point below the pinned point for F_MIN")
    f_min = below[0]["f"]
    bands = []
    for band in range(8):
        inside = [point for point in measured if point["band"] == band and point["vc"] >= BOTTOM]
        if len(inside) < 3 or min(point["f"] for point in inside) <= 0:
            raise SimulationError(f"oscillator: band {band} has a stopped or missing window point")
        bands.append(band_line([p["vc"] for p in inside], [p["f"] for p in inside], f_min))
    inside = [point for point in measured if point["vc"] >= BOTTOM]
    supply, per_hz, _ = line([p["f"] for p in inside], [p["supply"] for p in inside], 0.0)
    return {"f_min": f_min, "bands": bands, "osc_supply": supply, "osc_supply_per_hz": per_hz}


def fit_controls(vdd):
    """The control voltages of every band's fit: the window's ends and centre."""
    low, high = window(vdd)
    return (low, middle(vdd), high)


def oscillator_points_of(vdd):
    """One point below the pin for F_MIN and every band at its fit controls."""
    return [(0, 0.0)] + [(band, vc) for band in range(8) for vc in fit_controls(vdd)]


def oscillator_block(env):
    measured = oscillator_points(env, oscillator_points_of(env["vdd"]))
    fit = fit_oscillator(measured)
    top = [p["f"] for p in measured if p["band"] == 7 and p["vc"] == fit_controls(env["vdd"])[-1]][0]
    return measured, fit, top


# pump

PUMP_STATES = {"up": (1, 0, 0, 0), "down": (0, 1, 0, 0), "off": (0, 0, 0, 0), "preset": (0, 0, 1, 0),
               "slope": (0, 0, 1, 1)}


def pump_deck(env):
    states = {f"pump_{state}": {"upon": up, "dnon": down, "tie": tie, "slopeon": slope}
              for state, (up, down, tie, slope) in PUMP_STATES.items()}
    return pump_sweep_deck(env, "adaslope pump currents", "{tie*vdd}", states, pump_sweep(env["vdd"]))


def pump_sweep(vdd):
    """The pump's sweep over the window, from its bottom in whole steps."""
    low, high = window(vdd)
    steps = int((high - low) / PUMP_STEP + 1e-9)
    return (low, round(low + steps * PUMP_STEP, 6), PUMP_STEP)


def pump_block(env):
    """Currents into vc over the window for each switch state, as lines about PUMP_VC."""
    run(pump_deck(env), env["folder"], "pump")
    low, high, step = pump_sweep(env["vdd"])
    points = int(round((high - low) / step)) + 1
    result = {}
    for state in PUMP_STATES:
        data = table(env["folder"] / f"pump_{state}.data", ["v-sweep", "i(vvc)"], points)
        value, slope, _ = line(data["v-sweep"], data["i(vvc)"], PUMP_VC)
        result[state] = {"current": value, "slope": slope}

    # up and down are taken against the off state, which carries the leakage and the shunt
    off = result["off"]
    up = result["up"]["current"] - off["current"]
    down = off["current"] - result["down"]["current"]
    if up <= 0 or down <= 0:
        raise SimulationError(f"pump: up {up:.4g} A and down {down:.4g} A must both be positive")
    tie = result["preset"]
    slope = tie["slope"] - off["slope"]
    if slope >= 0:
        raise SimulationError("pump: the preset tie does not pull vc toward a fixed voltage")
    high = result["slope"]
    high_slope = high["slope"] - off["slope"]
    if high_slope >= 0:
        raise SimulationError("pump: the slope tap does not pull vc toward a fixed voltage")
    preset_v = PUMP_VC + (tie["current"] - off["current"]) / -slope
    preset_high_v = PUMP_VC + (high["current"] - off["current"]) / -high_slope
    if preset_high_v <= preset_v:
        raise SimulationError(f"pump: the slope tap at {preset_high_v:.4f} V does not lie above the preset tap at {preset_v:.4f} V")
    return {
        "up": up, "up_slope": result["up"]["slope"] - off["slope"],
        "down": down, "down_slope": off["slope"] - result["down"]["slope"],
        "leak": off["current"], "leak_slope": off["slope"],
        "preset_r": -1.0 / slope,
        "preset_v": preset_v,
        "preset_high_r": -1.0 / high_slope,
        "preset_high_v": preset_high_v,
    }


# phase detector

def pfd_deck(env, stop):
    # en is released after the operating point so that each run starts from the PFD's own reset.
    # With en high at DC both output latches solve near mid-supply, and one that resolves set is
    # cleared by the other input's first edge, which leaves the run a cycle out of step.
    lines = [preamble(env, "adaslope pfd reset pulse")]
    lines += [
        ".param tref=1n tfb=1.2n",
        "vsupply vdd 0 {vdd}",
        f"ven ensource 0 pwl(0 0 {PFD_RELEASE:.3e} 0 {PFD_RELEASE + 20e-12:.3e} {{vdd}})",
        "ren ensource en 1k",
        "vrefclock refclock 0 pulse(0 {vdd} {tref-10p} 20p 20p 1.98n 4n)",
        "rref refclock ref 50",
        "vfbclock fbclock 0 pulse(0 {vdd} {tfb-10p} 20p 20p 1.98n 4n)",
        "rfb fbclock fb 50",
    ]
    lines += controls([("preset", 0), ("slope", 0), ("trim0", 0), ("trim1", 0), ("trim2", "{vdd}")])
    lines += charge_path()
    lines += [
        f".ic v(vc)={PUMP_VC} v(xlf.c1)={PUMP_VC}",
        ".options method=trap rshunt=1e9",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, (tref, tfb) in {"ref_leads": (0.5e-9, 0.5e-9 + PFD_LEAD), "fb_leads": (0.5e-9 + PFD_LEAD, 0.5e-9)}.items():
        lines += [
            f"alterparam tref={tref:.4e}", f"alterparam tfb={tfb:.4e}",
            "reset",
            f"tran 1p {stop} 0 2p",
            f"wrdata pfd_{name}.data v(up) v(dn)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pfd_block(env):
    """Reset pulse of each output, taken in the second cycle as the width of the later output."""
    stop = 5.2e-9
    run(pfd_deck(env, stop), env["folder"], "pfd")
    half = env["vdd"] / 2
    widths = {}
    for name in ("ref_leads", "fb_leads"):
        data = wave(env["folder"] / f"pfd_{name}.data", stop)
        for output in ("up", "dn"):
            v = data[f"v({output})"]
            widths[(name, output)] = pulse_width(
                crossings(data["time"], v, half, "rise"), crossings(data["time"], v, half, "fall"),
                4.2e-9, 5e-9,
            )
    timing = pfd_timing(PFD_LEAD, widths[("ref_leads", "up")], widths[("fb_leads", "dn")],
                        widths[("fb_leads", "up")], widths[("ref_leads", "dn")])
    return {**timing, "up_lead_width": widths[("ref_leads", "up")], "dn_lead_width": widths[("fb_leads", "dn")]}


# loop filter

def filter_deck(env):
    lines = [preamble(env, "adaslope loop filter impedance")]
    lines += [
        "vdrive drive 0 dc 0 ac 1",
        "rdrive drive vc 50",
        "cw_vc vc 0 {2f*cscale*wire}",
        "xlf vc 0 loopfilter",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 10 10k 10g",
        "let zr = real(v(vc) / ((v(drive) - v(vc)) / 50))",
        "let zi = imag(v(vc) / ((v(drive) - v(vc)) / 50))",
        "wrdata filter.data zr zi",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def filter_block(env):
    """R, C1 and C2 fitted to the impedance at vc, the vc wire load included."""
    run(filter_deck(env), env["folder"], "filter")
    data = table(env["folder"] / "filter.data", ["frequency", "zr", "zi"], 61)
    return filter_rc(data["frequency"], data["zr"] + 1j * data["zi"])


# divider chain

def divider_deck(env, clock, stop, codes):
    period = 1.0 / clock

    def ramped(value):
        return f"pwl(0 0 {DIVIDER_POWER_UP:.3e} {{{value}}})"

    lines = [preamble(env, "adaslope divider chain")]
    lines += [
        ".param select0=0 select1=0",
        # the supply and the controls ramp up from 0 V before the first clock edge, so that the
        # operating point is solved with every node at 0 V. With the clock held, the floating div2
        # nodes settle on their leakage near mid-supply at ff and 125 C, and no operating point is
        # found from there at 0.665 V.
        f"vsupply vdd 0 {ramped('vdd')}",
        f"vclock clocksource 0 pulse(0 {{vdd}} {DIVIDER_POWER_UP:.3e} {0.3 * period:.4e} {0.3 * period:.4e} "
        f"{0.2 * period:.4e} {period:.6e})",
        "rclock clocksource clk 1k",
        "cw_clk clk 0 {2f*cscale*wire*wire_ring}",
        f"vrstb rstbsource 0 pwl(0 0 {DIVIDER_RELEASE:.3e} 0 {DIVIDER_RELEASE + 20e-12:.3e} {{vdd}})",
        "rrstb rstbsource rstb 1k",
    ]
    lines += controls([
        ("nsel0", ramped("select0*vdd")), ("nsel1", ramped("select1*vdd")), ("en", ramped("vdd")), ("refload", 0),
    ])
    lines += [
        "xd2a clk d2a d2ab vdd 0 div2 stage_wire={wire_tspc}",
        "xd2b d2a d2b d2bb vdd 0 div2",
        "xdm d2b nsel0 nsel1 rstb fb vdd 0 divm",
        "xpfd refload fb en up upb dn dnb vdd 0 pfd",
    ]
    lines += [f"cw_{net} {net} 0 {{1f*cscale*wire*wire_tspc}}" for net in ("d2a", "d2ab")]
    lines += [f"cw_{net} {net} 0 {{1f*cscale*wire}}" for net in ("d2b", "d2bb", "fb")]
    lines += [
        ".options method=trap rshunt=1e9",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in codes:
        lines += [
            f"alterparam select0={code & 1}", f"alterparam select1={code >> 1}",
            "reset",
            f"tran 1p {stop[code]:.4e} 0 1p",
            f"wrdata divider{code}.data v(clk) v(d2a) v(d2b) v(fb)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def divider_block(env, clock, codes=range(4)):
    """Clock edges counted between fb edges at each code, and the chain's delay, at a given clock."""
    period = 1.0 / clock
    stop = {code: float(f"{DIVIDER_RELEASE + (14 + 4 * (4 + code) * DIVIDER_INTERVALS) * period:.4e}")
            for code in codes}
    run(divider_deck(env, clock, stop, codes), env["folder"], "divider")
    half = env["vdd"] / 2
    result = {"counts": {}, "delay": []}
    for code in codes:
        data = wave(env["folder"] / f"divider{code}.data", stop[code])
        edges = {
            net: crossings(data["time"], data[f"v({net})"], half, "rise")
            for net in ("clk", "d2a", "d2b", "fb")
        }
        fb = edges["fb"][edges["fb"] > DIVIDER_RELEASE]
        if fb.size < DIVIDER_INTERVALS + 1:
            raise SimulationError(f"divider code {code}: {fb.size} fb edges, need {DIVIDER_INTERVALS + 1}")
        result["counts"][code] = [int(count) for count in edge_counts(edges["clk"], fb)]

        # the supply ramp moves d2a and d2b before the first clock edge, so every stage is timed
        # from its input edges after the release
        clk, d2a = (edges[net][edges[net] > DIVIDER_RELEASE] for net in ("clk", "d2a"))
        result["delay"].append(
            stage_delay(clk, edges["d2a"][edges["d2a"] > clk[0]])
            + stage_delay(d2a, edges["d2b"][edges["d2b"] > d2a[0]])
            + stage_delay(edges["d2b"], fb)
        )
    return result


# fit

def measure_blocks(env):
    """Every block bench at the corner, and the model's parameters fitted from them."""
    measured, osc, top = oscillator_block(env)
    pump = pump_block(env)
    pfd = pfd_block(env)
    lf = filter_block(env)
    divider = divider_block(env, top)
    bad = {code: counts for code, counts in divider["counts"].items() if any(c != 4 * (4 + code) for c in counts)}
    if bad:
        raise SimulationError(
            f"divider chain at {top / 1e9:.3f} GHz miscounts: "
            + ", ".join(f"code {code} counted {counts} against {4 * (4 + code)}" for code, counts in bad.items())
        )
    params = model_params(env, pfd, pump, lf, osc, float(np.mean(divider["delay"])))
    details = {"oscillator": measured, "bands": osc["bands"], "pump": pump, "pfd": pfd, "filter": lf,
               "divider": divider, "f_top": top}
    return params, details


def model_params(env, pfd, pump, lf, osc, divider_delay):
    """The model's parameters from the PFD, pump, filter and oscillator fits of one corner."""
    return {
        "corner": env["corner"], "vdd": env["vdd"],
        "pfd_reset_up": pfd["reset_up"], "pfd_reset_dn": pfd["reset_dn"], "pfd_dn_skew": pfd["dn_skew"],
        "pump_vc": PUMP_VC,
        "pump_up": pump["up"], "pump_up_slope": pump["up_slope"],
        "pump_dn": pump["down"], "pump_dn_slope": pump["down_slope"],
        "pump_leak": pump["leak"], "pump_leak_slope": pump["leak_slope"],
        "preset_v": pump["preset_v"], "preset_r": pump["preset_r"],
        "preset_high_v": pump["preset_high_v"], "preset_high_r": pump["preset_high_r"],
        "filter_r": lf["r"], "filter_c1": lf["c1"], "filter_c2": lf["c2"],
        "f_min": osc["f_min"],
        "osc_supply": osc["osc_supply"], "osc_supply_per_hz": osc["osc_supply_per_hz"],
        "gain": [band["gain"] for band in osc["bands"]],
        "knee": [band["knee"] for band in osc["bands"]],
        "v0": [band["v0"] for band in osc["bands"]],
        "divider_delay": divider_delay,
    }


def band_function(name, values):
    cases = [f"      {band}: return {value:.6e};" for band, value in enumerate(values[:-1])]
    cases.append(f"      default: return {values[-1]:.6e};")
    return "\n".join([
        f"  function automatic real {name}(input integer band);",
        "    case (band)",
        *cases,
        "    endcase",
        "  endfunction",
    ])


def conditions(params):
    """The corner and the conditions that signoff set for the run."""
    parts = [f"the {params['corner']} corner", f"{params['vdd']:g} V"]
    for name, unit in (("temp", " C"), ("rscale", ""), ("cscale", "")):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            parts.append(f"{float(value):g}{unit}" if unit else f"{name} {float(value):g}")
    return ", ".join(parts)


def params_text(params):
    """The model's parameter package for one corner."""
    p = params
    return "\n".join([
        f"// generated by the model bench (make params, make params-crossings) at {conditions(p)}, do not edit",
        "`timescale 1s/1fs",
        "",
        "package adaslope_params;",
        "",
        f'  localparam string CORNER = "{p["corner"]}";',
        f"  localparam real VDD = {p['vdd']:.6g};",
        "",
        "  // pfd",
        f"  localparam real PFD_RESET_UP = {p['pfd_reset_up']:.6e};",
        f"  localparam real PFD_RESET_DN = {p['pfd_reset_dn']:.6e};",
        f"  localparam real PFD_DN_SKEW = {p['pfd_dn_skew']:.6e};",
        "",
        "  // pump at trim 4, currents at PUMP_VC and their slopes in A/V",
        f"  localparam real PUMP_VC = {p['pump_vc']:.6g};",
        f"  localparam real PUMP_UP = {p['pump_up']:.6e};",
        f"  localparam real PUMP_UP_SLOPE = {p['pump_up_slope']:.6e};",
        f"  localparam real PUMP_DN = {p['pump_dn']:.6e};",
        f"  localparam real PUMP_DN_SLOPE = {p['pump_dn_slope']:.6e};",
        f"  localparam real PUMP_LEAK = {p['pump_leak']:.6e};",
        f"  localparam real PUMP_LEAK_SLOPE = {p['pump_leak_slope']:.6e};",
        f"  localparam real PRESET_V = {p['preset_v']:.6e};",
        f"  localparam real PRESET_R = {p['preset_r']:.6e};",
        f"  localparam real PRESET_HIGH_V = {p['preset_high_v']:.6e};",
        f"  localparam real PRESET_HIGH_R = {p['preset_high_r']:.6e};",
        "",
        "  // loop filter",
        f"  localparam real FILTER_R = {p['filter_r']:.6e};",
        f"  localparam real FILTER_C1 = {p['filter_c1']:.6e};",
        f"  localparam real FILTER_C2 = {p['filter_c2']:.6e};",
        "",
        "  // oscillator, f = gain * (vc - knee) + F_MIN, supply current in A",
        f"  localparam real F_MIN = {p['f_min']:.6e};",
        f"  localparam real OSC_SUPPLY = {p['osc_supply']:.6e};",
        f"  localparam real OSC_SUPPLY_PER_HZ = {p['osc_supply_per_hz']:.6e};",
        "",
        band_function("band_gain", p["gain"]),
        "",
        band_function("band_knee", p["knee"]),
        "",
        "  // zero-frequency intercept of each band line",
        band_function("band_v0", p["v0"]),
        "",
        "  // divider chain, ring edge to fb edge",
        f"  localparam real DIVIDER_DELAY = {p['divider_delay']:.6e};",
        "",
        "endpackage",
        "",
    ])
