import re

import numpy as np

from spice import SimulationError, controls, preamble, run, wave
from oscillator import VCO, bits

from measure.noise import (
    budget,
    gated_psd,
    isf,
    kick_shifts,
    loop_parameters,
    periodic,
    ring_coefficients,
    ring_psd,
    thermal_psd,
    transfers,
)
from measure.waveform import crossings, read_table

LOW = 1e5
HIGH = 1e8
GRID = np.logspace(4, 9, 201)
TARGET = 7e9

KICKS = 30
SPACING = 4
SETTLE = 1e-9
CHARGE = 0.05e-15
KICK_WIDTH = 1e-12
STEPS_PER_CYCLE = 200
SNAPSHOTS = 20
KICKED = ("out1", "sp1", "sn1")
STAGES = 3


def temperature(env):
    """Temperature as the header gives it to ngspice."""
    text = env["header"].read_text()
    match = re.search(r"^\s*\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{env['header']}: no .temp line")
    return float(match.group(1))


def cell_devices(env, cell):
    """Transistors of a cell in the netlist, as (name, drain, source)."""
    text = env["netlist"].read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{env['netlist']}: no subcircuit {cell}")
    devices = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Nn":
            devices.append((fields[0].lower(), fields[1].lower(), fields[3].lower()))
    if not devices:
        raise SimulationError(f"{env['netlist']}: subcircuit {cell} has no transistor")
    return devices


def spectrum(path, names, scale="frequency", stop=1e9):
    """Columns of a wrdata file whose first column is a frequency or sweep, read as time."""
    text = path.read_text().replace(scale, "time", 1)
    path.with_suffix(".table").write_text(text)
    table = read_table(path.with_suffix(".table"), names)
    if table["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path}: sweep stopped at {table['time'][-1]:.6g} of {stop:.6g}")
    return table["time"], {name: table[name] for name in names}


# ring sensitivity from kicks

def kick_deck(env, loop, period, kicks):
    code = bits(loop["band"])
    lines = [preamble(env, "adaslope noise kicks")]
    lines += [
        "vsupply vdd 0 {vdd}",
        "ven ensource 0 {vdd}",
        "ren ensource en 1k",
        "vref ref 0 0",
        "vbypass bypass 0 0",
    ]
    lines += controls([(f"band{bit}", f"{code[bit] * env['vdd']}") for bit in range(3)])
    lines += [
        f"vcontrol control 0 {loop['vc_v']:.6f}",
        "rcontrol control vc {1.2k*rscale}",
        "cw_vc vc 0 {2f*cscale*wire}",
        VCO,
        "xd2b d2a d2b d2bb vdd 0 div2",
        "cw_d2a d2a 0 {1f*cscale*wire*wire_tspc}",
        "cw_d2b d2b 0 {1f*cscale*wire}",
        "cload out 0 {20f*cscale}",
    ]

    # triangular current kicks, one node at a time, each of base 2 KICK_WIDTH and charge CHARGE
    peak = CHARGE / KICK_WIDTH
    nodes = {"out1": "xvco.ring1", "sp1": "xvco.xring.sp1", "sn1": "xvco.xring.sn1"}
    for index, node in enumerate(KICKED):
        points = ["0 0"]
        for time in kicks[index::len(KICKED)]:
            points += [f"{time - KICK_WIDTH:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH:.6e} 0"]
        lines.append(f"ikick_{node} 0 {nodes[node]} pwl({' '.join(points)})")

    stop = kicks[-1] + (SPACING + 1) * period
    step = period / STEPS_PER_CYCLE
    probes = "v(xvco.ring1) v(xvco.ring2) v(xvco.ring3) v(xvco.xring.sp1) v(xvco.xring.sn1) v(xvco.vp) v(xvco.vn)"
    lines += [
        # the ring starts at 0.1 and 0.9 VDD, not at the rails: with ring2 held at VDD the operating
        # point failed at the fast-hot crossing (note on the operating point of the oscillator at
        # typical process and 125 C); the kicks come after the ring has settled, so the start only
        # sets the phase of the oscillation
        ".ic v(xvco.ring1)={0.1*vdd} v(xvco.ring2)={0.9*vdd}",
        ".options method=trap rshunt=1e9",
        f".save {probes}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata kick.data {probes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


def ring_sensitivity(env, loop, folder):
    """ISF of the kicked nodes and the node voltages at evenly spaced instants of one cycle."""
    period = 1 / (loop["n"] * loop["fref_hz"])
    index = np.arange(KICKS)
    cycle = index // len(KICKED) + (index % len(KICKED)) / len(KICKED)
    phase = np.mod(cycle / (KICKS // len(KICKED)), 1.0)
    kicks = SETTLE + (index * SPACING + phase) * period
    deck, stop = kick_deck(env, loop, period, kicks)
    run(deck, folder, "kick")
    table = wave(folder / "kick.data", stop)
    time = table["time"]
    half = env["vdd"] / 2

    # rising and falling edges of every stage
    edge_sets = []
    for node in ("ring1", "ring2", "ring3"):
        for edge in ("rise", "fall"):
            found = crossings(time, table[f"v(xvco.{node})"], half, edge)
            edge_sets.append(found[found > SETTLE / 2])
    found_phase, shifts, measured_period = kick_shifts(edge_sets, kicks, 1.5 * period)
    target = loop["n"] * loop["fref_hz"]
    if abs(1 / (measured_period * target) - 1) > 0.03:
        raise SimulationError(
            f"kick run: the ring runs at {1e-9 / measured_period:.3f} GHz at vc = {loop['vc_v']:.4f} V, "
            f"not at the {1e-9 * target:.3f} GHz lock point"
        )

    sensitivity = {}
    for index, node in enumerate(KICKED):
        sensitivity[node] = isf(found_phase[index::len(KICKED)], shifts[index::len(KICKED)], CHARGE)

    # one clean cycle before the first kick
    rises = edge_sets[0][edge_sets[0] < kicks[0]]
    if rises.size < 2:
        raise SimulationError("kick run: under two cycles before the first kick")
    start, end = rises[-2], rises[-1]
    instants = start + (end - start) * np.arange(SNAPSHOTS) / SNAPSHOTS
    names = {"vp": "v(xvco.vp)", "vn": "v(xvco.vn)", "ring1": "v(xvco.ring1)", "ring2": "v(xvco.ring2)",
             "ring3": "v(xvco.ring3)", "sp1": "v(xvco.xring.sp1)", "sn1": "v(xvco.xring.sn1)"}
    voltages = {key: np.interp(instants, time, table[name]) for key, name in names.items()}
    return sensitivity, voltages, measured_period


def snapshot_deck(env, voltages, devices):
    lines = [preamble(env, "adaslope noise ring snapshots")]
    first = {key: value[0] for key, value in voltages.items()}
    lines += [".param " + " ".join(f"h{key}={value:.6f}" for key, value in first.items())]
    lines += [
        "vsupply vdd 0 {vdd}",
        "vhvp vp 0 {hvp}",
        "vhvn vn 0 {hvn}",
        "xring vp vn ring1 ring2 ring3 vdd 0 ring",
        "vhring1 ring1 0 {hring1}",
        "vhring2 ring2 0 {hring2} ac 1",
        "vhring3 ring3 0 {hring3}",

        # noiseless senses carry every stage-one channel current
        "vhsp hsp 0 {hsp1}",
        "rsensep hsp xring.sp1 1 noisy=0",
        "vhsn hsn 0 {hsn1}",
        "rsensen hsn xring.sn1 1 noisy=0",
        "eprobep probep 0 xring.sp1 hsp 1",
        "eproben probe probep xring.sn1 hsn 1",
        ".options sparse rshunt=1e9",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    vectors = " ".join(f"onoise_n.xring.{name} onoise_n.xring.{name}_1overf" for name, _, _ in devices)
    for index in range(SNAPSHOTS):
        lines += [f"alterparam h{key}={value[index]:.6f}" for key, value in voltages.items()]
        lines += [
            "reset",
            "noise v(probe) vhring2 dec 2 1e3 1e9 1",
            "setplot previous",
            f"wrdata snap{index}.data {vectors}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ring_noise(env, loop, folder):
    """Excess-time PSD of the free-running ring on GRID, and its white and flicker coefficients."""
    sensitivity, voltages, period = ring_sensitivity(env, loop, folder)
    devices = [device for device in cell_devices(env, "ring") if {"sp1", "sn1"} & {device[1], device[2]}]
    run(snapshot_deck(env, voltages, devices), folder, "snapshots")

    phases = np.arange(SNAPSHOTS) / SNAPSHOTS
    node_isf = {node: periodic(*sensitivity[node], phases) for node in KICKED}
    node_isf.update(vdd=np.zeros(SNAPSHOTS), vss=np.zeros(SNAPSHOTS))
    rows, white, flicker = [], [], []
    for name, drain, source in devices:
        if drain not in node_isf or source not in node_isf:
            raise SimulationError(f"ring device {name} joins {drain} and {source}, which the kicks do not cover")
        rows.append(node_isf[source] - node_isf[drain])
        white.append(np.empty(SNAPSHOTS))
        flicker.append(np.empty(SNAPSHOTS))
    for index in range(SNAPSHOTS):
        names = [f"onoise_n.xring.{name}{part}" for name, _, _ in devices for part in ("", "_1overf")]
        f, columns = spectrum(folder / f"snap{index}.data", names)
        for row, (name, _, _) in enumerate(devices):
            total = columns[f"onoise_n.xring.{name}"] ** 2
            pink = columns[f"onoise_n.xring.{name}_1overf"] ** 2
            flicker[row][index] = np.median(pink * f)
            white[row][index] = np.median((total - pink)[f >= 1e7])

    # three equal stages, each a shifted copy of stage one
    white_part, flicker_part = ring_coefficients(np.array(rows), np.array(white), np.array(flicker))
    white_part *= STAGES
    flicker_part *= STAGES
    return ring_psd(GRID, white_part, flicker_part), {
        "ring_period_ps": 1e12 * period,
        "ring_white": white_part,
        "ring_flicker": flicker_part,
        "isf_out1_peak_s_per_c": float(np.max(np.abs(sensitivity["out1"][1]))),
    }


# converter and bias, referred to vc

def converter_deck(env, loop, analysis):
    code = bits(loop["band"])
    lines = [preamble(env, "adaslope noise converter")]
    lines += [
        ".param gainn=1 gainp=-1",
        "vsupply vdd 0 {vdd}",
        "ven ensource 0 {vdd}",
        "ren ensource en 1k",
    ]
    lines += controls([(f"band{bit}", f"{code[bit] * env['vdd']}") for bit in range(3)])
    lines += [
        f"vcontrol control 0 {loop['vc_v']:.6f} ac 1",
        "rcontrol control vc {1.2k*rscale} noisy=0",
        "cw_vc vc 0 {2f*cscale*wire}",
        "xbias en vbn vbp vdd 0 bias",
        "xvi vc band0 band1 band2 en vbn vp vn vdd 0 viconv",
        "xring vp vn ring1 ring2 ring3 vdd 0 ring",
        "cw_vbn vbn 0 {1f*cscale*wire}",
        "cw_vbp vbp 0 {1f*cscale*wire}",
        "cw_vp vp 0 {1f*cscale*wire*wire_vi}",
        "cw_vn vn 0 {1f*cscale*wire*wire_vi}",

        # equal weight on the two starving currents, each referred to vc through its own gain
        "eprobe probehalf 0 vn 0 {0.5/gainn}",
        "eprobep probe probehalf vp 0 {0.5/gainp}",
        ".options sparse rshunt=1e9",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += analysis
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def converter_noise(env, loop, folder):
    """Noise of the converter and bias referred to vc, in V^2/Hz on GRID."""
    vc = loop["vc_v"]
    step = 2e-3
    run(converter_deck(env, loop, [
        f"dc vcontrol {vc - step:.6f} {vc + step:.6f} {step:.6f}",
        "wrdata gains.data v(vn) v(vp)",
    ]), folder, "gains")
    sweep, table = spectrum(folder / "gains.data", ["v(vn)", "v(vp)"], "v-sweep", vc + 0.99 * step)
    if sweep.size != 3:
        raise SimulationError(f"gains: expected 3 sweep points, got {sweep.size}")
    gain_n = (table["v(vn)"][2] - table["v(vn)"][0]) / (2 * step)
    gain_p = (table["v(vp)"][2] - table["v(vp)"][0]) / (2 * step)
    if gain_n <= 0 or gain_p >= 0:
        raise SimulationError(f"converter gains have the wrong sign: vn {gain_n:.3f}, vp {gain_p:.3f} V/V")

    run(converter_deck(env, loop, [
        f"alterparam gainn={gain_n:.6e}",
        f"alterparam gainp={gain_p:.6e}",
        "reset",
        "noise v(probe) vcontrol dec 10 1e4 1e9",
        "setplot previous",
        "wrdata converter.data inoise_spectrum",
    ]), folder, "converter")
    f, columns = spectrum(folder / "converter.data", ["inoise_spectrum"])
    density = columns["inoise_spectrum"]
    psd = np.exp(np.interp(np.log(GRID), np.log(f), np.log(density**2)))
    return psd, {
        "gain_vn": gain_n,
        "gain_vp": gain_p,
        "converter_nv_100k": 1e9 * np.sqrt(np.interp(1e5, GRID, psd)),
        "converter_nv_1m": 1e9 * np.sqrt(np.interp(1e6, GRID, psd)),
        "converter_nv_30m": 1e9 * np.sqrt(np.interp(3e7, GRID, psd)),
    }


# pump

def pulse_deck(env, loop, stop):
    lines = [preamble(env, "adaslope noise pump pulse")]
    edge = "pulse(0 {vdd} 1n 20p 20p 1.98n 4n)"
    lines += [
        "vsupply vdd 0 {vdd}",
        "ven ensource 0 {vdd}",
        "ren ensource en 1k",
        f"vrefclock refclock 0 {edge}",
        "rref refclock ref 50",
        f"vfbclock fbclock 0 {edge}",
        "rfb fbclock fb 50",
    ]
    lines += controls([("preset", 0), ("slope", 0), ("trim0", 0), ("trim1", 0), ("trim2", "{vdd}")])
    lines += [
        "xpfd ref fb en up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb preset slope trim0 trim1 trim2 vc vdd 0 chargepump",
        f"vhold hold 0 {loop['vc_v']:.6f}",
        "rhold hold vc {1.2k*rscale}",
        "cw_vc vc 0 {2f*cscale*wire}",
        *[f"cw_{net} {net} 0 {{1f*cscale*wire}}" for net in ("ref", "fb", "up", "upb", "dn", "dnb")],
        ".options method=trap rshunt=1e9",
        ".save v(up) v(dn)",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.4e} 0 1p",
        "wrdata pulse.data v(up) v(dn)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pump_deck(env, loop, devices):
    lines = [preamble(env, "adaslope noise pump")]
    lines += controls([("up", "{vdd}"), ("upb", 0), ("dn", "{vdd}"), ("dnb", 0), ("preset", 0),
                       ("slope", 0), ("trim0", 0), ("trim1", 0), ("trim2", "{vdd}")])
    vectors = " ".join(f"onoise_n.xcp.{name}_1overf" for name, _, _ in devices)
    lines += [
        "vsupply vdd 0 {vdd}",
        "xcp up upb dn dnb preset slope trim0 trim1 trim2 vc vdd 0 chargepump",
        f"vhold hold 0 {loop['vc_v']:.6f} ac 1",
        "rsense hold vc 1 noisy=0",
        ".options sparse rshunt=1e9",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(vc,hold) vhold dec 10 1e4 1e9 1",
        "setplot previous",
        f"wrdata pump.data onoise_spectrum {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pump_noise(env, loop, folder):
    """Pump current noise into vc averaged over the reference cycle, in A^2/Hz on GRID."""
    stop = 6e-9
    run(pulse_deck(env, loop, stop), folder, "pulse")
    table = wave(folder / "pulse.data", stop)
    half = env["vdd"] / 2
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = crossings(table["time"], table[name], half, "rise")
        falls = crossings(table["time"], table[name], half, "fall")
        rises = rises[rises > 4.5e-9]
        falls = falls[falls > rises[0]] if rises.size else falls[:0]
        if not rises.size or not falls.size:
            raise SimulationError(f"pulse: the pfd gave no reset pulse on {name} at coincident ref and fb edges")
        widths.append(falls[0] - rises[0])
    duty = np.mean(widths) * loop["fref_hz"]

    devices = cell_devices(env, "chargepump")
    run(pump_deck(env, loop, devices), folder, "pump")
    names = ["onoise_spectrum"] + [f"onoise_n.xcp.{name}_1overf" for name, _, _ in devices]
    f, columns = spectrum(folder / "pump.data", names)
    total = columns["onoise_spectrum"] ** 2
    pink = sum(columns[name] ** 2 for name in names[1:])
    white = np.maximum(total - pink, 0.0)
    psd = gated_psd(white, pink, duty)
    return np.exp(np.interp(np.log(GRID), np.log(f), np.log(psd))), {
        "pump_pulse_ps": 1e12 * np.mean(widths),
        "pump_pa_white": 1e12 * np.sqrt(white[-1]),
    }


def jitter_budget(env, loop, details=None):
    """Rms jitter of each source in seconds, 100 kHz to 100 MHz at 7 GHz, and their total."""
    details = {} if details is None else details
    for key in ("band", "vc_v"):
        if key not in loop:
            raise ValueError(f"loop: missing {key}")
    linear = loop_parameters(loop)
    band = loop["band"]
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 7:
        raise ValueError(f"loop band: must be an integer 0 to 7, got {band!r}")
    if not 0.1 < float(loop["vc_v"]) < env["vdd"]:
        raise ValueError(f"loop vc_v: {loop['vc_v']!r} lies outside the control range")
    state = dict(linear, band=int(band), vc_v=float(loop["vc_v"]))
    folder = env["folder"] / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    temp = temperature(env)

    ring, ring_details = ring_noise(env, state, folder)
    converter, converter_details = converter_noise(env, state, folder)
    pump, pump_details = pump_noise(env, state, folder)
    details.update(ring_details, **converter_details, **pump_details, temp_c=temp)
    sources = {
        "ring": ("phase", ring),
        "viconv": ("voltage", converter),
        "pump": ("current", pump),
        "filter": ("resistor", thermal_psd(linear["r_ohm"], temp)),
    }
    write_spectra(folder / "spectra.txt", sources, linear)
    return budget(GRID, sources, linear, LOW, HIGH)


def write_spectra(path, sources, linear):
    """Each source's excess-time PSD at the output, in s^2/Hz, as a table for the plots."""
    shaping = transfers(GRID, linear)
    columns = [GRID] + [np.broadcast_to(psd, GRID.shape) * shaping[kind] for kind, psd in sources.values()]
    rows = [" ".join(["frequency", *sources])]
    rows += [" ".join(f"{value:.6e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")
