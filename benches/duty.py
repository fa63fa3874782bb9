import os
import re
import subprocess

import numpy as np
import oscillator
from spice import _FATAL, SimulationError, bench, cpu_seconds, environment, preamble, wave

from measure.clock import duty_cycle, frequency, high_fraction
from measure.mismatch import devices, draw, parameters, spread, with_offsets
from measure.waveform import crossings

TARGETS = (4e9, 7e9)
SEEDS = range(1, 31)
SIGMA = 0.02
CENTRE = 0.35
WINDOW = (0.25, 0.45)
TUNE_STEPS = 12
STALL_STEP = 0.05
MAX_STEP = 0.1
NOMINAL_TOLERANCE = 0.01
NOMINAL_GAIN = 4.0  # log f per volt, band 0 at tt

# mismatch in the bias and the V-I converter moves a seed's frequency by tens of percent at a
# fixed vc, so each seed is retuned to the target as the loop would, inside the control window;
# 3% moves the duty by about 0.05%
SEED_TOLERANCE = 0.03

# the ring settles within its first cycle: over 153 seed runs at tt the duty from 0.1 to 0.75 ns
# matched the duty from 0.3 to 0.9 ns within 0.04%, and from cycle to cycle it holds to 0.01%
SETTLE = 0.1e-9
STOP = 0.7e-9

# hand-set offset: +40 mV on one of the nine nmos starving units of ring stage 1, at 4 GHz,
# against the duty shift that alter of the same instance gave in a separate run of each corner
OFFSET_DEVICE = "ring.nns1_1"
OFFSET_V = 0.04
OFFSET_TARGET = 4e9
# known at each sign-off corner's own supply, temperature and passives; elsewhere (a crossing)
# only the sign is known
OFFSET_EXPECTED = {
    "tt": {"shift": 1.645, "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss": {"shift": 1.117, "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.1},
    "ff": {"shift": 2.388, "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.9},
}
OFFSET_TOLERANCE = 0.1

# ring start: the first holds ring1 and ring2 at opposite rails, the kick that the offset check was
# measured with. With some seeds at ss and ff the operating point under it diverges or is not
# found ("timestep too small" at en), and a point that fails is run again from the next start.
# The last one shunts every node with 100 Mohm in place of 1 Gohm, which moved a working point's
# duty by 0.02% at ff.
STARTS = (
    (".ic v(xvco.ring1)=0 v(xvco.ring2)={vdd}", ".options method=trap rshunt=1e9"),
    (".ic v(xvco.ring2)={vdd}", ".options method=trap rshunt=1e9"),
    (".ic v(xvco.ring1)={0.1*vdd} v(xvco.ring2)={0.9*vdd}", ".options method=trap rshunt=1e9"),
    (".ic v(xvco.ring1)=0 v(xvco.ring2)={vdd}", ".options method=trap rshunt=1e8"),
)
GUIDE_SCALES = (0.9, 0.75, 0.5, 0.25, 0.0)
CLIMB = (0.25, 0.5, 0.75, 0.9, 0.95, 1.0)
MARK = "point_start"
SOLUTION_FAILED = re.compile(r"solution failed|\bnan\b", re.IGNORECASE)


def deck(env, bench_state, points, name, start, extra=(), operating_point=False, uic=False):
    """The oscillator with its real loads, run once for each numbered (band, vc, offsets) point.

    Every device's delvtrand is a deck parameter, set for each point by alterparam before reset.
    For three seeds at both frequencies at tt this took 13.8 s of CPU, against 20.2 s for one
    deck per seed with the offsets written into its own netlist, whose runs needed gmin stepping.
    """
    names = bench_state["names"]
    lines = [preamble(dict(env, netlist=bench_state["netlist"]), f"adaslope duty {name}")]
    lines.append(".param vctl=0.35 code0=0 code1=0 code2=0")
    ordered = sorted(names)
    lines += [".param " + " ".join(f"{names[key]}=0" for key in ordered[at:at + 16]) for at in range(0, len(ordered), 16)]
    lines += oscillator.circuit()
    lines += [
        *(STARTS[start] if start is not None else STARTS[0][1:]),
        *extra,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (band, vc, offsets) in points:
        code = oscillator.bits(band)

        # a failed run must leave no vector behind for wrdata to write
        lines += [f"echo {MARK} {index}", "destroy all"]

        # offsets in volts, where a positive delvtrand lowers |vth| of nmos and pmos alike
        lines += [f"alterparam {names[key]}={offsets.get(key, 0.0):.6e}" for key in sorted(names)]
        lines += [
            f"alterparam vctl={vc:.6f}",
            f"alterparam code0={code[0]}",
            f"alterparam code1={code[1]}",
            f"alterparam code2={code[2]}",
            "reset",
        ]
        lines += ["op", "print all"] if operating_point else [
            f"tran 1p {STOP} 0 1p" + (" uic" if uic else ""),
            f"wrdata {name}_{index}.data v(out)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_points(env, bench_state, points, name, start, extra=(), uic=False):
    """Run a deck of numbered points; return the numbers of the points that failed."""
    folder = env["folder"]
    for index, _ in points:
        (folder / f"{name}_{index}.data").unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(env, bench_state, points, name, start, extra, uic=uic))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)

    # the log splits at each point's mark, and an error before the first mark fails the deck
    failed, current, seen = set(), None, set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == MARK:
            current = int(words[1])
            seen.add(current)
        elif _FATAL.search(line) or SOLUTION_FAILED.search(line):
            if current is None:
                raise SimulationError(f"{name}: {line.strip()} (see {name}.log)")
            failed.add(current)
    missing = {index for index, _ in points} - seen
    if missing:
        raise SimulationError(f"{name}: the log has no mark for point {min(missing)}")

    # ngspice exits non-zero when the deck's last point failed, which the marks have named
    if result.returncode != 0 and not failed:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")

    # a run whose operating point diverges leaves NaN node voltages and no rows, with no error line
    for index, _ in points:
        if index in failed:
            continue
        try:
            wave(folder / f"{name}_{index}.data", STOP)
        except (SimulationError, ValueError, OSError):
            failed.add(index)
    return failed


def simulate(env, bench_state, points, name):
    """Frequency and duty of out over the whole cycles after SETTLE at each (band, vc, offsets) point.

    A ring with under two rising edges after SETTLE reads 0 Hz and has no duty.
    """
    waiting = list(enumerate(points))
    for start in range(len(STARTS)):
        failed = run_points(env, bench_state, waiting, f"{name}_start{start}" if start else name, start)
        done = [(index, point) for index, point in waiting if index not in failed]
        for index, _ in done:
            bench_state["data"][(name, index)] = env["folder"] / (f"{name}_start{start}" if start else name)
        waiting = [(index, point) for index, point in waiting if index in failed]
        if not waiting:
            break
        bench_state["retries"] += len(waiting)
    for index, point in waiting:
        folder = guided_point(env, bench_state, index, point, name)
        bench_state["data"][(name, index)] = folder
        bench_state["guided"] += 1

    level = env["vdd"] / 2
    result = []
    for index in range(len(points)):
        table = wave(f"{bench_state['data'][(name, index)]}_{index}.data", STOP)
        settled = table["time"] >= SETTLE
        time, out = table["time"][settled], table["v(out)"][settled]
        edges = crossings(time, out, level, "rise")
        if edges.size < 2:
            result.append({"f": 0.0, "duty": None, "held": 100 * high_fraction(time, out, level)})
            continue
        result.append({"f": frequency(edges), "duty": 100 * duty_cycle(time, out, level)})
    return result


def guided_point(env, bench_state, index, point, name):
    """Run a point that failed from every start from its own operating point, reached by steps.

    With some seeds at ss and ff the operating point under the ring kick ends in NaN under every
    start and solver option, while the same seed with smaller offsets solves. The largest scale
    of the offsets that solves on its own is found first, and the offsets are then raised from it
    to the seed's own, each step's node voltages guiding Newton (.nodeset) at the next. The
    transient then starts from the seed's own operating point with the ring kicked as in every
    other run (.ic with uic). The .nodeset only sets Newton's first guess.
    """
    band, vc, offsets = point

    def scaled(scale):
        return (band, vc, {key: scale * value for key, value in offsets.items()})

    for first in GUIDE_SCALES:
        voltages = operating_point(env, bench_state, index, scaled(first), f"{name}_guide{index}_{first:g}", ())
        if voltages is not None:
            break
    else:
        raise SimulationError(f"{name}: point {index} failed from every start, and no scale of its offsets solves")
    for scale in [step for step in CLIMB if step > first]:
        voltages = operating_point(env, bench_state, index, scaled(scale), f"{name}_guide{index}_{scale:g}",
                                   lines(".nodeset", voltages))
        if voltages is None:
            raise SimulationError(f"{name}: point {index} failed from every start, and its offsets scaled by {scale:g} do not solve")
    kicked = dict(voltages)
    kicked.update({"xvco.ring1": 0.1 * env["vdd"], "xvco.ring2": 0.9 * env["vdd"]})
    guided = f"{name}_guided{index}"
    if run_points(env, bench_state, [(index, point)], guided, None, lines(".ic", kicked), uic=True):
        raise SimulationError(f"{name}: point {index} failed from every start and from its own operating point")
    return env["folder"] / guided


def operating_point(env, bench_state, index, point, name, extra):
    """Node voltages of one point's operating point, or None when it does not solve."""
    path = env["folder"] / f"{name}.sp"
    path.write_text(deck(env, bench_state, [(index, point)], name, None, extra, operating_point=True))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=env["folder"], capture_output=True, text=True)
    text = result.stdout + result.stderr
    (env["folder"] / f"{name}.log").write_text(text)
    if result.returncode != 0 or _FATAL.search(text) or SOLUTION_FAILED.search(text):
        return None
    voltages = node_voltages(text)
    if not voltages:
        raise SimulationError(f"{name}: the operating point printed no node voltages")
    return voltages


def lines(card, voltages):
    items = [f"v({node})={value:.6e}" for node, value in dict(voltages).items()]
    return [f"{card} " + " ".join(items[at:at + 8]) for at in range(0, len(items), 8)]


def node_voltages(text):
    """Node voltages printed by print all, without branch currents or internal device nodes."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        node = words[0][2:-1] if words[0].startswith("v(") else words[0]
        if "#" in node or "branch" in node or not re.fullmatch(r"[\w.]+", node):
            continue
        found.append((node, float(words[2])))
    return found


def next_vc(tried, target, gain):
    """Next vc from the (vc, f) points so far.

    A seed's tuning can be twenty times steeper than nominal and about exponential in vc, so the
    steps are taken on log f, kept within MAX_STEP, and once the target is bracketed each step
    lands inside the bracket. A stopped or very slow ring reads 0 Hz and counts as below.
    """
    below = [(vc, f) for vc, f in tried if f < target]
    above = [(vc, f) for vc, f in tried if f >= target]
    vc, f = tried[-1]
    if below and above:
        (v1, f1), (v2, f2) = max(below), min(above)
        if f1 <= 0:
            return 0.5 * (v1 + v2)
        fraction = np.log(target / f1) / np.log(f2 / f1)
        return v1 + min(max(fraction, 0.1), 0.9) * (v2 - v1)
    if f <= 0:
        return vc + STALL_STEP
    step = np.log(target / f) / gain
    return vc + min(max(step, -MAX_STEP), MAX_STEP)


def tune(env, bench_state, entries, tolerance, name):
    """Move each entry's vc until its frequency is within tolerance of its target.

    An entry holds band, target, offsets, gain, the first vc to run and the (vc, f) points tried.
    Every open entry runs in one deck at each step.
    """
    for step in range(TUNE_STEPS):
        waiting = [entry for entry in entries if "found" not in entry]
        for entry in waiting:
            if entry["tried"]:
                entry["vc"] = next_vc(entry["tried"], entry["target"], entry["gain"])
            entry["vc"] = min(max(entry["vc"], 0.0), env["vdd"])
        points = [(entry["band"], entry["vc"], entry["offsets"]) for entry in waiting]
        for entry, result in zip(waiting, simulate(env, bench_state, points, f"{name}{step}")):
            entry["tried"].append((entry["vc"], result["f"]))
            if abs(result["f"] / entry["target"] - 1) <= tolerance:
                entry["found"] = result
        if all("found" in entry for entry in entries):
            return
    raise SimulationError(f"{name}: no vc within {100 * tolerance:g}% of the target in {TUNE_STEPS} steps")


def retune(env, bench_state, entries, name):
    """Each seed at the nominal band and vc, then once more where its own frequency points.

    The second vc follows from the seed's first frequency and the nominal gain of log f, inside
    the control window, and the nearer of the two runs is kept. The duty cycle moves by about
    0.1% per 10% of frequency, far less than the seed-to-seed spread, so two runs serve. A ring
    that runs under two cycles in the window gives no clock, and its duty is the share of the
    run that out spends above VDD/2 (0 or 100%).
    """
    low, high = WINDOW
    first = simulate(env, bench_state, [(entry["band"], entry["vc"], entry["offsets"]) for entry in entries], name)
    again = []
    for entry, result in zip(entries, first):
        entry["results"] = [{**result, "vc": entry["vc"]}]
        if result["f"] > 0 and abs(result["f"] / entry["target"] - 1) <= SEED_TOLERANCE:
            continue
        step = np.log(entry["target"] / result["f"]) / entry["gain"] if result["f"] > 0 else high - entry["vc"]
        entry["vc"] = min(max(entry["vc"] + step, low), high)
        again.append(entry)
    if again:
        points = [(entry["band"], entry["vc"], entry["offsets"]) for entry in again]
        for entry, result in zip(again, simulate(env, bench_state, points, f"{name}_again")):
            entry["results"].append({**result, "vc": entry["vc"]})
    for entry in entries:
        running = [result for result in entry["results"] if result["duty"] is not None]
        if running:
            entry["found"] = min(running, key=lambda result: abs(np.log(result["f"] / entry["target"])))
        else:
            entry["found"] = {"f": 0.0, "duty": entry["results"][-1]["held"], "vc": entry["vc"], "stopped": True}


def operating_points(env, bench_state):
    """Band, vc and local gain of log f (1/V) at each target frequency, from nominal runs.

    The band is the one whose frequency at the window centre is nearest the target, as the
    controller's search would leave it, and vc is then found within that band.
    """
    centre = simulate(env, bench_state, [(band, CENTRE, {}) for band in range(8)], "bands")
    entries = []
    for target in TARGETS:
        band = min(range(8), key=lambda code: abs(centre[code]["f"] - target))
        entries.append({
            "band": band, "target": target, "offsets": {}, "gain": NOMINAL_GAIN,
            "tried": [(CENTRE, centre[band]["f"])],
        })
    tune(env, bench_state, entries, NOMINAL_TOLERANCE, "nominal")
    for entry in entries:
        entry["vc"] = entry["tried"][-1][0]
        (v1, f1), (v2, f2) = sorted(entry["tried"], key=lambda point: abs(point[0] - entry["vc"]))[:2]
        entry["gain"] = np.log(f2 / f1) / (v2 - v1)
    return entries


def known_shift(corner):
    """The known duty shift of the hand-set offset, or None away from the corner's own conditions."""
    known = OFFSET_EXPECTED.get(corner)
    if known is None:
        return None
    for name in ("vdd", "temp", "rscale", "cscale"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        if abs(float(value) - known[name]) > 1e-6:
            return None
    return known["shift"]


def main():
    env = environment()
    text = env["netlist"].read_text()
    keys = devices(text)
    if OFFSET_DEVICE not in keys:
        raise SimulationError(f"{env['netlist']}: no device {OFFSET_DEVICE}")
    names = parameters(keys)
    netlist = env["folder"] / "cells_offsets.spice"
    netlist.write_text(with_offsets(text, names))
    bench_state = {"names": names, "netlist": netlist, "data": {}, "retries": 0, "guided": 0}

    # nominal
    nominal = operating_points(env, bench_state)
    for entry in nominal:
        name = f"{entry['target'] / 1e9:.0f}ghz"
        print(f"band_{name} = {entry['band']}")
        print(f"vc_{name}_v = {entry['vc']:.4f}")
        print(f"f_{name}_ghz = {entry['found']['f'] / 1e9:.4f}")
        print(f"duty_nominal_{name}_pct = {entry['found']['duty']:.3f}")

    # hand-set offset, at the nominal band and vc
    reference = nominal[TARGETS.index(OFFSET_TARGET)]
    point = (reference["band"], reference["vc"], {OFFSET_DEVICE: OFFSET_V})
    shifted = simulate(env, bench_state, [point], "offset")[0]
    if shifted["duty"] is None:
        raise SimulationError("offset: the ring ran under two cycles")
    shift = shifted["duty"] - reference["found"]["duty"]
    expected = known_shift(env["corner"])
    print(f"offset_shift_pct = {shift:.3f}")
    print(f"offset_known_answer = {0 if expected is None else 1}")
    if expected is not None:
        print(f"offset_expected_pct = {expected:.3f}")

    # mismatch seeds, each retuned from the nominal vc
    seeds = []
    for seed in SEEDS:
        offsets = draw(keys, seed, SIGMA)
        for entry in nominal:
            seeds.append({
                "band": entry["band"], "target": entry["target"], "offsets": offsets,
                "gain": entry["gain"], "vc": entry["vc"], "tried": [],
            })
    retune(env, bench_state, seeds, "seeds")

    for target in TARGETS:
        name = f"{target / 1e9:.0f}ghz"
        entries = [entry for entry in seeds if entry["target"] == target]
        duty = spread([entry["found"]["duty"] for entry in entries])
        for key in ("min", "max", "mean", "sigma"):
            print(f"duty_{name}_{key}_pct = {duty[key]:.3f}")
        untuned = [entry["results"][0]["f"] for entry in entries]
        print(f"f_{name}_untuned_min_ghz = {min(untuned) / 1e9:.4f}")
        print(f"f_{name}_untuned_max_ghz = {max(untuned) / 1e9:.4f}")
        print(f"vc_{name}_min_v = {min(entry['found']['vc'] for entry in entries):.4f}")
        print(f"vc_{name}_max_v = {max(entry['found']['vc'] for entry in entries):.4f}")
        running = [entry for entry in entries if not entry["found"].get("stopped")]
        off = [entry for entry in running if abs(entry["found"]["f"] / target - 1) > SEED_TOLERANCE]
        print(f"seeds_{name}_stopped = {len(entries) - len(running)}")
        print(f"seeds_{name}_off_target = {len(off)}")
        if running:
            error = max(abs(entry["found"]["f"] / target - 1) for entry in running)
            print(f"f_{name}_error_max_pct = {100 * error:.2f}")
    every = [entry["found"]["duty"] for entry in seeds]
    print(f"duty_min_pct = {min(every):.3f}")
    print(f"duty_max_pct = {max(every):.3f}")
    print(f"start_retries = {bench_state['retries']}")
    print(f"guided_points = {bench_state['guided']}")
    print(f"cpu_s = {cpu_seconds():.1f}")

    if shift <= 0:
        raise SimulationError(f"hand-set offset moved the duty by {shift:.3f}%, which must be positive")
    if expected is not None and abs(shift - expected) > OFFSET_TOLERANCE:
        raise SimulationError(
            f"hand-set offset moved the duty by {shift:.3f}%, expected {expected:.3f}% within {OFFSET_TOLERANCE}%"
        )


if __name__ == "__main__":
    bench(main, "duty")
