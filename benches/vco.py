import re
import subprocess

from spice import _FATAL, ROOT, SimulationError, bench, controls, cpu_seconds, environment, node_voltages, preamble, run
from spice import lines as lines_of
from oscillator import VCO, bits, circuit, frequencies

from measure.headroom import device, expand, headroom, least, printed
from measure.tuning import overlaps_pct, zero_intercept
from measure.window import window

# headroom devices, by path in the headroom decks, with the band bit that a device needs to carry
# current (None for always on); a pattern that matches no device fails the bench
OSCILLATOR_DEVICES = [
    # vc/r1 source and its copy
    ("xvco.xvi.nps*", None),
    ("xvco.xvi.npc*", None),

    # i_r2 and i_min mirrors and their reference diodes
    ("xvco.xvi.nr2_*", None),
    ("xvco.xvi.nr2b0", 0),
    ("xvco.xvi.nr2b1", 1),
    ("xvco.xvi.nr2b2_*", 2),
    ("xvco.xvi.nzd_*", None),
    ("xvco.xvi.nmin_*", None),
    ("xvco.xvi.npm_*", None),
    ("xvco.xvi.npmc_*", None),

    # beta multiplier
    ("xvco.xbias.nn1_*", None),
    ("xvco.xbias.nn2_*", None),
    ("xvco.xbias.np1_*", None),
    ("xvco.xbias.np2_*", None),

    # vn and vp diodes
    ("xvco.xvi.ndn*", None),
    ("xvco.xvi.nvc*", None),
    ("xvco.xvi.ndp*", None),
]
# every source and sink segment of the pump, each of them on at the top trim
PUMP_SOURCE = ["xcp.nsource*"]
PUMP_SINK = ["xcp.nsink*"]
PUMP_SWITCHES = {"up": "xcp.nupon", "down": "xcp.ndnon"}
PUMP_TOP_TRIM = 7
PUMP = "xcp up upb dn dnb preset slope trim0 trim1 trim2 vc vdd 0 chargepump"
MARK = "headroom_point"
NODES = "headroom_nodes"
SOLUTION_FAILED = re.compile(r"solution failed|\bnan\b", re.IGNORECASE)


# the ring's supply group is held at 0 V in the headroom decks. A three-stage ring's only
# operating point is its trip point, which Newton misses in most bands when slow and cold, and its
# gates draw no current from vp and vn, so the converter's operating point is the same without it.
# The starving devices are therefore not judged here: at the trip point their drops are set by the
# inverter devices, not by the current they copy.
RING_OFF = VCO.replace(" out vdd ", " out ringsupply ", 1)


def oscillator_deck(env, vc, guide=None):
    """The oscillator with its real loads and its ring unpowered, vc held by the bench."""
    lines = [preamble(env, "adaslope oscillator headroom"), f".param vctl={vc} code0=0 code1=0 code2=0"]
    lines += [RING_OFF if line == VCO else line for line in circuit()] + ["vring ringsupply 0 0"]
    lines += lines_of(".nodeset", guide) if guide else []
    return lines + [".options rshunt=1e9", "", ".control"]


def pump_deck(env):
    """The pump at its top trim, its inputs driven like the PFD's outputs, vc held as the filter holds it."""
    trim = bits(PUMP_TOP_TRIM)
    lines = [preamble(env, "adaslope pump headroom"), f".param upon=0 dnon=0 vctl={window(env['vdd'])[1]}", "vsupply vdd 0 {vdd}"]
    lines += controls([
        ("up", "{upon*vdd}"), ("upb", "{(1-upon)*vdd}"),
        ("dn", "{dnon*vdd}"), ("dnb", "{(1-dnon)*vdd}"),
        ("preset", 0),
        ("slope", 0),
        *[(f"trim{bit}", "{vdd}" if trim[bit] else 0) for bit in range(3)],
    ])
    lines += ["vvc vc 0 {vctl}", PUMP]
    return lines + [".options rshunt=1e9", "", ".control"]


def terminals(text, instances, paths):
    found = {}
    for path in paths:
        try:
            found[path] = device(text, instances, path)
        except ValueError as error:
            raise SimulationError(f"headroom: {error}") from error
    return found


def wanted(ends):
    """Names that ngspice must print for a set of devices."""
    names = {f"@n.{path}[vdssat]" for path in ends}
    for terminal in ends.values():
        names |= {f"v({terminal[end]})" for end in ("drain", "source") if terminal[end] != "0"}
    return sorted(names)


def print_lines(names):
    return [f"print {' '.join(names[at:at + 8])}" for at in range(0, len(names), 8)]


def voltage(values, net):
    return 0.0 if net == "0" else values[f"v({net})"]


def margins(ends, values):
    return {
        path: headroom(voltage(values, terminal["drain"]), voltage(values, terminal["source"]),
                       values[f"@n.{path}[vdssat]"], terminal["polarity"])
        for path, terminal in ends.items()
    }


def point_values(env, name, lines, names):
    """Run a deck of numbered op points and read what each point printed."""
    output = run("\n".join(lines + [".endc", ".end", ""]), env["folder"], name)
    parts, current = {}, None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == MARK:
            current = int(words[1])
            parts[current] = []
        elif current is not None:
            parts[current].append(line)
    values = []
    for index, expected in enumerate(names):
        if index not in parts:
            raise SimulationError(f"{name}: no output for point {index}")
        try:
            values.append(printed("\n".join(parts[index]), expected))
        except ValueError as error:
            raise SimulationError(f"{name}: point {index}: {error}") from error
    return values


def band_points(env, name, vc, bands, names, guide=None):
    """Printed values and node voltages of each band whose operating point solves, in one deck."""
    lines = oscillator_deck(env, vc, guide)
    for band in bands:
        code = bits(band)
        lines += [f"echo {MARK} {band}", *[f"alterparam code{bit}={code[bit]}" for bit in range(3)], "reset", "op"]
        lines += [*print_lines(names[band]), f"echo {NODES} {band}", "print all"]
    path = env["folder"] / f"{name}.sp"
    path.write_text("\n".join(lines + [".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=env["folder"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    (env["folder"] / f"{name}.log").write_text(output)

    # the log splits at each band's marks, and an error before the first mark fails the deck
    sections, current = {}, None
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in (MARK, NODES) and words[1].isdigit():
            current = (int(words[1]), words[0])
            sections[current] = []
        elif current is None:
            if _FATAL.search(line):
                raise SimulationError(f"{name}: {line.strip()} (see {name}.log)")
        else:
            sections[current].append(line)
    solved, failed = {}, []
    for band in bands:
        if (band, MARK) not in sections or (band, NODES) not in sections:
            raise SimulationError(f"{name}: the log has no marks for band {band}")
        text = "\n".join(sections[band, MARK] + sections[band, NODES])
        if any(_FATAL.search(line) or SOLUTION_FAILED.search(line) for line in text.splitlines()):
            failed.append(band)
            continue
        try:
            values = printed("\n".join(sections[band, MARK]), names[band])
        except ValueError as error:
            raise SimulationError(f"{name}: band {band}: {error}") from error
        solved[band] = (values, node_voltages("\n".join(sections[band, NODES])))
    if result.returncode != 0 and not failed:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    return solved, failed


def oscillator_headroom(env, text, end, vc):
    """Headroom of every listed oscillator device in each band at one end of the window, and the bands run again.

    At ff and when slow and cold the operating point of some bands is not found from scratch
    (gmin and source stepping fail, which costs about 20 s of CPU each). Such a band is run again
    alone with the node voltages of the nearest band that solved as Newton's first guess (.nodeset).
    """
    instances = [RING_OFF]
    try:
        gates = {path: bit for pattern, bit in OSCILLATOR_DEVICES for path in expand(text, instances, [pattern])}
    except ValueError as error:
        raise SimulationError(f"headroom: {error}") from error
    every = terminals(text, instances, list(gates))

    judged, names = {}, {}
    for band in range(8):
        code = bits(band)
        judged[band] = {path: terminal for path, terminal in every.items() if gates[path] is None or code[gates[path]]}
        names[band] = wanted(judged[band])
    name = f"headroom_oscillator_{end}"
    solved, failed = band_points(env, name, vc, range(8), names)
    if not solved:
        raise SimulationError(f"{name}: no band's operating point solves")
    for band in failed:
        nearest = min(solved, key=lambda other: abs(other - band))
        again, _ = band_points(env, f"{name}{band}", vc, [band], names, solved[nearest][1])
        if band not in again:
            raise SimulationError(f"{name}: band {band} does not solve from band {nearest}'s operating point")
        solved[band] = again[band]
    margin = [margins(judged[band], solved[band][0]) for band in range(8)]
    return margin, failed


def pump_headroom(env, text):
    """Headroom of the source with the up switch on at the window's top and of the sink with the down switch on at its bottom."""
    instances = [PUMP]
    bottom, top = window(env["vdd"])
    cases = [("up", top, PUMP_SOURCE), ("down", bottom, PUMP_SINK)]
    lines, names, judged, switches = pump_deck(env), [], [], []
    for index, (direction, vc, patterns) in enumerate(cases):
        try:
            paths = expand(text, instances, patterns)
        except ValueError as error:
            raise SimulationError(f"headroom: {error}") from error
        ends = terminals(text, instances, paths)
        switch = terminals(text, instances, [PUMP_SWITCHES[direction]])
        judged.append(ends)
        switches.append(switch[PUMP_SWITCHES[direction]])
        names.append(wanted({**ends, **switch}))
        lines += [f"alterparam upon={int(direction == 'up')}", f"alterparam dnon={int(direction == 'down')}",
                  f"alterparam vctl={vc}", "reset", "op", f"echo {MARK} {index}", *print_lines(names[-1])]
    values = point_values(env, "headroom_pump", lines, names)
    result = {}
    for index, (direction, _, _) in enumerate(cases):
        switch = switches[index]
        drop = abs(voltage(values[index], switch["drain"]) - voltage(values[index], switch["source"]))
        result[direction] = {"margins": margins(judged[index], values[index]), "switch_drop": drop}
    return result


def print_headroom(env):
    text = env["netlist"].read_text() + (ROOT / "circuits" / "adaslope_core.sp").read_text()
    worst, oscillator, guided = {}, {}, 0
    for end, vc in zip(("bottom", "top"), window(env["vdd"])):
        bands, again = oscillator_headroom(env, text, end, vc)
        guided += len(again)
        for band, values in enumerate(bands):
            path, value = least(values)
            print(f"headroom_band{band}_{end}_mv = {1e3 * value:.1f}")
            worst[f"{path} in band {band} at the window's {end}"] = value
            oscillator[(band, end)] = value
    pump = pump_headroom(env, text)
    print(f"headroom_bands_guided = {guided}")

    for direction, name in (("up", "source"), ("down", "sink")):
        path, value = least(pump[direction]["margins"])
        print(f"headroom_{name}_mv = {1e3 * value:.1f}")
        print(f"switch_{direction}_drop_mv = {1e3 * pump[direction]['switch_drop']:.1f}")
        worst[f"{path} at trim {PUMP_TOP_TRIM}"] = value
    where, value = least(worst)
    print(f"headroom_band = {min(oscillator, key=oscillator.get)[0]}")
    print(f"headroom_min_mv = {1e3 * value:.1f}")
    print(f"headroom binds at {where}")


def main():
    env = environment()
    low, high = window(env["vdd"])
    print(f"window_bottom_v = {low:.4f}")
    print(f"window_top_v = {high:.4f}")
    points = [(band, vc) for band in range(8) for vc in (low, high)]
    values = frequencies(env, points, "vco")
    bottom = [values[2 * band] for band in range(8)]
    top = [values[2 * band + 1] for band in range(8)]

    for band in range(8):
        print(f"f_band{band}_bottom_ghz = {bottom[band] / 1e9:.4f}")
        print(f"f_band{band}_top_ghz = {top[band] / 1e9:.4f}")
        if top[band] > bottom[band]:
            print(f"v0_band{band}_v = {zero_intercept(low, bottom[band], high, top[band]):.4f}")
    print(f"f_bottom_ghz = {min(bottom) / 1e9:.4f}")
    print(f"f_top_ghz = {max(top) / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps_pct(bottom, top)):.2f}")
    print_headroom(env)
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench(main, "vco")
