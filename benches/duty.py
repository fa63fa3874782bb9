import re
import subprocess

import numpy as np
from spice import _FATAL, SimulationError, bench, controls, cpu_seconds, environment, preamble, wave

from measure.clock import duty_cycle, frequency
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
# fixed vc, so each seed is retuned to the target as the loop would; 3% moves the duty by about 0.05%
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
OFFSET_EXPECTED = {"tt": 1.645, "ss": 1.117, "ff": 2.388}
OFFSET_TOLERANCE = 0.1

# ring start: the first holds ring1 and ring2 at opposite rails, as the oscillator bench does. With
# some seeds at ss and ff the operating point under it diverges or is not found ("timestep too
# small" at en), and a point that fails is run again from the next start. The last one shunts
# every node with 100 Mohm in place of 1 Gohm, which moved a working point's duty by 0.02% at ff.
STARTS = (
    (".ic v(xvco.ring1)=0 v(xvco.ring2)={vdd}", ".options method=trap rshunt=1e9"),
    (".ic v(xvco.ring2)={vdd}", ".options method=trap rshunt=1e9"),
    (".ic v(xvco.ring1)={0.1*vdd} v(xvco.ring2)={0.9*vdd}", ".options method=trap rshunt=1e9"),
    (".ic v(xvco.ring1)=0 v(xvco.ring2)={vdd}", ".options method=trap rshunt=1e8"),
)
MARK = "point_start"
SOLUTION_FAILED = re.compile(r"solution failed|\bnan\b", re.IGNORECASE)


def bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


def deck(env, bench_state, points, name, start):
    """The oscillator with its real loads, run once for each numbered (band, vc, offsets) point.

    Every device's delvtrand is a deck parameter, set for each point by alterparam before reset.
    For three seeds at both frequencies at tt this took 13.8 s of CPU, against 20.2 s for one
    deck per seed with the offsets written into its own netlist, whose runs needed gmin stepping.
    """
    names = bench_state["names"]
    lines = [preamble(dict(env, netlist=bench_state["netlist"]), f"adaslope duty {name}")]
    lines += [
        ".param vctl=0.35 code0=0 code1=0 code2=0",
        "vsupply vdd 0 {vdd}",
        "ven ensource 0 {vdd}",
        "ren ensource en 1k",
        "vref ref 0 0",
        "vbypass bypass 0 0",
    ]
    ordered = sorted(names)
    lines += [".param " + " ".join(f"{names[key]}=0" for key in ordered[at:at + 16]) for at in range(0, len(ordered), 16)]
    lines += controls([("band0", "{code0*vdd}"), ("band1", "{code1*vdd}"), ("band2", "{code2*vdd}")])
    lines += [
        "vcontrol control 0 {vctl}",
        "rcontrol control vc {1.2k*rscale}",
        "cw_vc vc 0 {2f*cscale*wire}",
        "xvco vc band0 band1 band2 en ref bypass d2a out vdd 0 adaslope_vco",
        "xd2b d2a d2b d2bb vdd 0 div2",
        "cw_d2a d2a 0 {1f*cscale*wire}",
        "cw_d2b d2b 0 {1f*cscale*wire}",
        "cload out 0 {20f*cscale}",
        *STARTS[start],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (band, vc, offsets) in points:
        code = bits(band)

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
            f"tran 1p {STOP} 0 1p",
            f"wrdata {name}_{index}.data v(out)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_points(env, bench_state, points, name, start):
    """Run a deck of numbered points; return the numbers of the points that failed."""
    folder = env["folder"]
    for index, _ in points:
        (folder / f"{name}_{index}.data").unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(env, bench_state, points, name, start))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")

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
    if waiting:
        raise SimulationError(f"{name}: point {waiting[0][0]} failed from every start")

    level = env["vdd"] / 2
    result = []
    for index in range(len(points)):
        table = wave(f"{bench_state['data'][(name, index)]}_{index}.data", STOP)
        settled = table["time"] >= SETTLE
        time, out = table["time"][settled], table["v(out)"][settled]
        edges = crossings(time, out, level, "rise")
        if edges.size < 2:
            result.append({"f": 0.0, "duty": None})
            continue
        result.append({"f": frequency(edges), "duty": 100 * duty_cycle(time, out, level)})
    return result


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
            if step > 0 or entry["tried"]:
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


def main():
    env = environment()
    text = env["netlist"].read_text()
    keys = devices(text)
    if OFFSET_DEVICE not in keys:
        raise SimulationError(f"{env['netlist']}: no device {OFFSET_DEVICE}")
    names = parameters(keys)
    netlist = env["folder"] / "cells_offsets.spice"
    netlist.write_text(with_offsets(text, names))
    bench_state = {"names": names, "netlist": netlist, "data": {}, "retries": 0}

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
    expected = OFFSET_EXPECTED[env["corner"]]
    print(f"offset_shift_pct = {shift:.3f}")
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
    tune(env, bench_state, seeds, SEED_TOLERANCE, "seeds")

    for target in TARGETS:
        name = f"{target / 1e9:.0f}ghz"
        entries = [entry for entry in seeds if entry["target"] == target]
        duty = spread([entry["found"]["duty"] for entry in entries])
        for key in ("min", "max", "mean", "sigma"):
            print(f"duty_{name}_{key}_pct = {duty[key]:.3f}")
        untuned = [entry["tried"][0][1] for entry in entries]
        print(f"f_{name}_untuned_min_ghz = {min(untuned) / 1e9:.4f}")
        print(f"f_{name}_untuned_max_ghz = {max(untuned) / 1e9:.4f}")
        print(f"vc_{name}_min_v = {min(entry['vc'] for entry in entries):.4f}")
        print(f"vc_{name}_max_v = {max(entry['vc'] for entry in entries):.4f}")
    every = [entry["found"]["duty"] for entry in seeds]
    print(f"duty_min_pct = {min(every):.3f}")
    print(f"duty_max_pct = {max(every):.3f}")
    print(f"start_retries = {bench_state['retries']}")
    print(f"cpu_s = {cpu_seconds():.1f}")

    if shift * expected <= 0 or abs(shift - expected) > OFFSET_TOLERANCE:
        raise SimulationError(
            f"hand-set offset moved the duty by {shift:.3f}%, expected {expected:.3f}% within {OFFSET_TOLERANCE}%"
        )


if __name__ == "__main__":
    bench(main, "duty")
