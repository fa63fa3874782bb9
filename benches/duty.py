import os
import re
import subprocess

import numpy as np
import oscillator
import pumpdc
from spice import (_FATAL, ROOT, SimulationError, bench, conditions_package, cpu_seconds, environment, lines, node_voltages,
                   preamble, run_conditions, wave)

from measure.clock import after_first_crossing, check_divided, clearest_edges, cycle_duties, whole_cycles
from measure.corrector import end_drift, trim_for, trim_steps
from measure.settle import NotSettled, settling_time
from measure.tails import log_spread, tail_count
from measure.loopgain import response
from measure.mismatch import (devices, draw, lumped, merged_units, parameters, spread, subcircuit, unit_groups,
                              with_offsets, without_subcircuit)
from measure.params import pump_scale, read_package
from measure.search import (BANDS, REFERENCE_HZ, WINDOW_CYCLES, band_tables, count_margin, reachable_codes, search,
                            slope_count, slope_steps, target_count, trim_code, window_count)
from measure.tuning import local_slope, next_control, ratio_extremes
from measure.waveform import crossings
from measure.window import window

TARGETS = {4e9: 16, 7e9: 28}
SEEDS = range(1, 31)

# the search counts ring1 through the first divide-by-2 and clkbuf loads ring2; out is read for duty alone
PROBES = {"ring1": "xvco.ring1", "d2a": "d2a", "ring2": "xvco.ring2", "out": "out"}
SIGMA = 0.02
SEQUENCER = ROOT / "rtl" / "adaslope_sequencer.sv"
TABLES = ROOT / "rtl" / "adaslope_tables.sv"

# tuning inside the window, from the count at the preset tap
TUNE_STEPS = 8
TOLERANCE = 0.01
MAX_STEP = 0.1
INTERCEPT_GUESS = 0.07
SLOPE_SPAN = 0.03
SLOPE_STEP = 0.02

# the kick brings the first edge of out after SETTLE forward: at ss a seed at 6.9 GHz made its
# first fall 16 ps early, and the whole cycle read from it came out 2.4% fast and 1.9% high in
# duty against the cycles of a 1.2 ns run from 0.3 ns. Every short run therefore drops the first
# crossing after SETTLE and reads the whole cycles from the next one, which read that seed within
# 0.2% in frequency and 0.35% in duty. Each run lasts SPAN periods of the slowest frequency that
# it must read after SETTLE, enough for the dropped crossing and one whole cycle at a duty of up
# to 65%. A slower ring reads 0 Hz.
SETTLE = 0.1e-9
SPAN = 2.4
TUNE_SLOWEST = 0.8
# the ratio of each end band's tail: band 0 serves 4 GHz and band 7 serves 7 GHz
TAIL_RATIOS = {0: TARGETS[4e9], BANDS - 1: TARGETS[7e9]}
# The end bands' runs read a seed down to a share of the frequency of its band's low bound, and a
# seed read as stopped runs again, each round twice as long. Band 7 reads down to 0.8 of it, as the
# tuning runs read their target: its seeds count near or above its low bound (three sigma slow
# at 55.6 counts against 56 at ss). Band 0 reads down to half of it, since it runs under its low
# bound at ss (the nominal counts about 36 against 55 there) and some seeds at the slow-cold
# crossing run under half.
TAIL_SLOWEST = {0: 0.5, BANDS - 1: 0.8}
TAIL_ROUNDS = 3

# a 2 ps step moved a 5.6 GHz seed point by 0.04% in frequency and 0.01% in duty against 1 ps,
# at a third of the CPU time
STEP = "2p"
# a point that fails from every ring start runs once more from the first at 1 ps, the kit's step
# for ASAP7: at ff one seed's 12 ns corrector run stopped on a time step too small at node en
# from every start and from its own operating point at 2 ps, and completed at 1 ps
FINE_STEP = "1p"

# duty corrector
# The integrator starts at the trim that two short runs put at 50% and runs for the first length;
# a point that still moves by more than DRIFT_LIMIT between the last two spans runs again from the
# same start for the next length. The trim step of the second short run follows a sensitivity of
# about -125% per volt (40 to 60% over 0.28 to 0.44 V at the buffer's own bench). At ss the duty
# of some points still rings by 0.1 to 0.15% a nanosecond after 12 ns, hence the last length.
CORRECTOR_RUNS = (3e-9, 6e-9, 12e-9, 24e-9)

# the corrector's settling runs take about 4100 to 5400 CPU-s a corner, more than all of CI can spend on
# this bench, so they run only with ADASLOPE_DUTY_SETTLED=1 (make duty-settled); without it the
# bench stops at the open duty of every seed at the corrector's reset trim and prints no duty row
SETTLED = os.environ.get("ADASLOPE_DUTY_SETTLED") == "1"

# Without the settled runs no figure of this bench is read after clkbuf's input: the counts and
# gains come from the frequency, which clkbuf passes unchanged, and the ring's duty is read at
# its input. clkbuf's mismatch is the buffer bench under mismatch's, which judges the duty rows
# with the same draws. So clkbuf then runs with each set of its units as one device at the mean
# of its units' offsets, as on that bench, while every other cell keeps one offset a unit: 146 of
# the deck's 392 devices become 34, for about a quarter less CPU time. The settled runs, and
# ADASLOPE_DUTY_UNITS=1 (make duty-units), keep every unit.
UNITS = SETTLED or os.environ.get("ADASLOPE_DUTY_UNITS") == "1"
LUMPED_CELLS = ("clkbuf",)
DRIFT_SPAN = 1e-9
DRIFT_LIMIT = 0.1
TRIM_SENSITIVITY = -125.0
TRIM_STEP = (0.02, 0.1)
RESET_RUN = 20e-9
RESET_BAND = 1.0

# hand-set offset: +40 mV on one of the nine nmos starving units of ring stage 1, at 4 GHz,
# against the duty shift that alter of the same instance gave in a separate run of each corner
OFFSET_DEVICE = "ring.nns1_1"
OFFSET_V = 0.04
OFFSET_TARGET = 4e9
# known at each sign-off corner's own supply, temperature and passives; elsewhere (a crossing)
# only the sign is known
OFFSET_EXPECTED = {
    "tt": {"shift": 1.633, "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss": {"shift": 1.154, "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.1},
    "ff": {"shift": 2.275, "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.9},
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
# operating-point guesses
# From zero, Newton fails at every point under the ring kick and gmin stepping took about 40% of
# a point's iterations at tt. Each point therefore sets .nodeset to the nominal circuit's own
# operating point in its band at the nearest vc of GUESS_VC, from which Newton mostly converges
# in a few iterations to the point's own solution, within Newton's tolerance. On 16 points of
# each corner a run moved by at most 176 ppm in frequency and 0.0002% in duty. At ss a third of
# the points still need gmin stepping.
GUESS_VC = (0.25, 0.30, 0.35, 0.40, 0.45)
GUESS_STOP = 4e-12
HELD = {"xvco.ring1", "xvco.ring2", "xvco.xbuf.trim", "xvco.xbuf.average"}
# With ring1 held by the kick, the nodes of the two divide-by-2 stages rest on leakage alone, and a
# seed's offsets can put them at the other rail from the nominal guess. Newton then failed from
# the guess: at ss 12 of 20 points needed gmin or source stepping, about 1000 to 3300 iterations
# against 5 to 7, and one failed. Each guessed point therefore also starts these nodes at the
# nominal's values (.ic), which only sets the dividers' state at the start: on those 20 points
# ring1's frequency moved by at most 0.03% and the duties by at most 0.015%, and every point
# solved in at most 9 iterations.
DIVIDER_NODE = re.compile(r"^(d2a|d2b|d2bb|xvco\.d2ab|(xvco\.xd2a|xd2b)\.\w+)$")

GUIDE_SCALES = (0.9, 0.75, 0.5, 0.25, 0.0)
CLIMB = (0.25, 0.5, 0.75, 0.9, 0.95, 1.0)
MARK = "point_start"
SOLUTION_FAILED = re.compile(r"solution failed|\bnan\b", re.IGNORECASE)


def guess_key(point):
    band, vc = point[0], point[1]
    return band, min(GUESS_VC, key=lambda grid: abs(grid - vc))


def guess_name(node):
    return "guess_" + re.sub(r"\W", "_", node)


def deck(env, bench_state, points, name, start, extra=(), operating_point=False, step=STEP, record=False):
    """The oscillator with its real loads, run once for each numbered (band, vc, offsets) point.

    Every device's delvtrand is a deck parameter, set for each point by alterparam before reset.
    For three seeds at both frequencies at tt this took 13.8 s of CPU, against 20.2 s for one
    deck per seed with the offsets written into its own netlist, whose runs needed gmin stepping.
    """
    names = bench_state["names"]
    lines = [preamble(dict(env, netlist=bench_state["netlist"]), f"adaslope duty {name}")]
    lines.append(".param vctl=0.35 code0=0 code1=0 code2=0 trimstart=0.35")
    ordered = sorted(names)
    lines += [".param " + " ".join(f"{names[key]}=0" for key in ordered[at:at + 16]) for at in range(0, len(ordered), 16)]
    lines += oscillator.circuit()
    guessed = start is not None and not record and bench_state.get("guess_nodes")
    if guessed:
        nodes = bench_state["guess_nodes"]
        lines += [".param " + " ".join(f"{guess_name(node)}=0" for node in nodes[at:at + 16])
                  for at in range(0, len(nodes), 16)]
        lines += [".nodeset " + " ".join(f"v({node})={{{guess_name(node)}}}" for node in nodes[at:at + 8])
                  for at in range(0, len(nodes), 8)]
        dividers = [node for node in nodes if DIVIDER_NODE.match(node)]
        if len(dividers) != 16:
            raise SimulationError(f"{name}: the guesses hold {len(dividers)} nodes of the two dividers, expected 16")
        lines += [".ic " + " ".join(f"v({node})={{{guess_name(node)}}}" for node in dividers[at:at + 8])
                  for at in range(0, len(dividers), 8)]
    lines += [
        *(STARTS[start] if start is not None else STARTS[0][1:]),
        # the corrector's integrator starts where each point sets it and its average at VDD/2: with
        # en high in the operating point the integrator would rest at a rail and out stand still
        ".ic v(xvco.xbuf.trim)={trimstart} v(xvco.xbuf.average)={vdd/2}",
        *extra,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (band, vc, offsets, stop, trim) in points:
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
            f"alterparam trimstart={trim:.6f}",
        ]
        if guessed:
            guess = nearest_guess(bench_state, (band, vc))
            lines += [f"alterparam {guess_name(node)}={guess[node]:.6e}" for node in nodes]
        lines.append("reset")
        if record:
            lines += [f"tran {step} {GUESS_STOP:.3e} 0 {step}", f"wrdata {name}_{index}.data all"]
            continue
        lines += ["op", "print all"] if operating_point else [
            f"tran {step} {stop:.6e} 0 {step}",
            f"wrdata {name}_{index}.data v(xvco.xbuf.trim) " + " ".join(f"v({node})" for node in PROBES.values()),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_points(env, bench_state, points, name, start, extra=(), step=STEP, record=False):
    """Run a deck of numbered points; return the numbers of the points that failed."""
    folder = env["folder"]
    for index, _ in points:
        (folder / f"{name}_{index}.data").unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(env, bench_state, points, name, start, extra, step=step, record=record))
    returncode, log, console = ngspice(folder, path, name)
    failed = failed_points(log, console, [index for index, _ in points], name)

    # ngspice exits non-zero when the deck's last point failed, which the marks have named
    if returncode != 0 and not failed:
        raise SimulationError(f"{name}: ngspice exited with {returncode}, see {name}.log")

    # a run whose operating point diverges leaves NaN node voltages and no rows, with no error line
    for index, point in points:
        if index in failed or record:
            continue
        try:
            wave(folder / f"{name}_{index}.data", point[3])
        except (SimulationError, ValueError, OSError):
            failed.add(index)
    return failed


def ngspice(folder, path, name):
    """Run a deck in batch mode; return its exit code, its log and what it wrote to the console.

    ngspice writes its errors unbuffered and the rest buffered, so read from two pipes every
    point's errors came after the last point's mark, and at slow and cold a deck with one failing
    point blamed its last point from every start. With -o both streams go to one log in the order
    written, the console line-buffered.
    """
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, str(path)], cwd=folder, capture_output=True, text=True)
    console = result.stdout + result.stderr
    if not log.exists():
        raise SimulationError(f"{name}: ngspice wrote no log (exit {result.returncode}): {console.strip()[-400:]}")
    return result.returncode, log.read_text(errors="replace"), console


def failed_points(log, console, indices, name):
    """Numbers of the points whose part of an ordered log holds an error or a failed solution.

    The log splits at each point's mark. An error before the first mark or on the console, which
    no point can own, fails the deck, and so do a missing, repeated or unknown mark.
    """
    for line in console.splitlines():
        if _FATAL.search(line) or SOLUTION_FAILED.search(line):
            raise SimulationError(f"{name}: {line.strip()} (on the console)")
    expected = set(indices)
    failed, current, seen = set(), None, set()
    for line in log.splitlines():
        words = line.split()
        if words[:1] == [MARK]:
            if len(words) != 2 or not words[1].isdigit() or int(words[1]) not in expected:
                raise SimulationError(f"{name}: unknown mark {line.strip()!r} in {name}.log")
            current = int(words[1])
            if current in seen:
                raise SimulationError(f"{name}: point {current} is marked twice in {name}.log")
            seen.add(current)
        elif _FATAL.search(line) or SOLUTION_FAILED.search(line):
            if current is None:
                raise SimulationError(f"{name}: {line.strip()} (see {name}.log)")
            failed.add(current)
    missing = expected - seen
    if missing:
        raise SimulationError(f"{name}: the log has no mark for point {min(missing)}")
    return failed


def simulate(env, bench_state, points, name, tables=False):
    """Frequency and duty of out over the whole cycles after SETTLE at each (band, vc, offsets) point.

    The first crossing after SETTLE is dropped, and a ring with under three crossings after it
    reads 0 Hz and has no duty.
    """
    guesses(env, bench_state, points)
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
        failed = run_points(env, bench_state, waiting, f"{name}_fine", 0, step=FINE_STEP)
        for index, _ in waiting:
            if index not in failed:
                bench_state["data"][(name, index)] = env["folder"] / f"{name}_fine"
        bench_state["fine"] += len(waiting) - len(failed)
        waiting = [(index, point) for index, point in waiting if index in failed]
    for index, point in waiting:
        folder = guided_point(env, bench_state, index, point, name)
        bench_state["data"][(name, index)] = folder
        bench_state["guided"] += 1
    return read_points(env, bench_state, points, name, tables)


def same_start(env, bench_state, points, name):
    """Run points from one ring start, the first from which every one of them runs, and read them.

    Points compared with each other (the offset check's nominal and shifted runs) must share the
    start, since the start's transient is still in the short run's duty.
    """
    guesses(env, bench_state, points)
    waiting = list(enumerate(points))
    for start in range(len(STARTS)):
        run = f"{name}_start{start}" if start else name
        if not run_points(env, bench_state, waiting, run, start):
            for index, _ in waiting:
                bench_state["data"][(name, index)] = env["folder"] / run
            return read_points(env, bench_state, points, name)
        bench_state["retries"] += len(waiting)
    raise SimulationError(f"{name}: no ring start runs all {len(points)} points")


def read_points(env, bench_state, points, name, tables=False):
    """Frequency at ring1 and duty of ring2 and out of each point that a run of name left."""
    level = env["vdd"] / 2
    result = []
    for index, point in enumerate(points):
        table = wave(f"{bench_state['data'][(name, index)]}_{index}.data", point[3])
        if tables:
            result.append(table)
            continue
        settled = table["time"] >= SETTLE
        time = table["time"][settled]
        signals = {key: table[f"v({node})"][settled] for key, node in PROBES.items()}
        running = {key: crossings(time, signal, level, "rise").size + crossings(time, signal, level, "fall").size >= 4
                   for key, signal in signals.items()}
        if not (running["ring1"] and running["ring2"]):
            result.append({"f": 0.0, "duty": None, "ring_duty": None})
            continue

        # frequency where the search counts it, the ring's duty at clkbuf's input and out's duty
        kept_time, kept_ring = after_first_crossing(time, signals["ring1"], level)
        frequency, _ = whole_cycles(kept_time, kept_ring, level)
        check_point(kept_time, kept_ring, crossings(time, signals["d2a"], level, "rise"), level, f"{name} point {index}")
        _, ring_duty = whole_cycles(*after_first_crossing(time, signals["ring2"], level), level)
        duty = 100 * whole_cycles(*after_first_crossing(time, signals["out"], level), level)[1] if running["out"] else None
        result.append({"f": frequency, "duty": duty, "ring_duty": 100 * ring_duty})
    return result


def check_point(time, ring, divided, level, name):
    """Fail unless d2a rises once for every two cycles of ring1 between ring1's first and last edges of the direction farther from d2a's rises."""
    try:
        edges = clearest_edges(crossings(time, ring, level, "rise"), crossings(time, ring, level, "fall"), divided)
        check_divided(edges, divided)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from error


def guesses(env, bench_state, points):
    """The nominal circuit's operating point under the ring kick for every new guess key of points.

    A key whose run fails keeps no guess, and its points take the nearest guess of their band.
    """
    known = bench_state.setdefault("guesses", {})
    keys = sorted({guess_key(point) for point in points} - set(known))
    if not keys:
        return
    name = f"guess{len(known)}"
    runs = [(band, vc, {}, GUESS_STOP, env["vdd"] / 2) for band, vc in keys]
    failed = run_points(env, bench_state, list(enumerate(runs)), name, 0, record=True)
    for index, key in enumerate(keys):
        if index in failed:
            known[key] = None
            continue
        voltages = first_row(env["folder"] / f"{name}_{index}.data")
        if voltages is None:
            known[key] = None
            continue
        voltages = {node: value for node, value in voltages.items()
                    if "#" not in node and not node.startswith("i(") and node not in HELD}
        nodes = bench_state.setdefault("guess_nodes", sorted(voltages))
        if sorted(voltages) != nodes:
            raise SimulationError(f"{name}: point {index} names other nodes than the first guess")
        known[key] = voltages


def first_row(path):
    """Node voltages of the first row of a wrdata table of every vector, or None for a run that left no finite row.

    wrdata writes the time scale twice in such a table, and the copies must agree. A run whose
    operating point diverged writes the header alone or NaN.
    """
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read ({error.strerror})") from error
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        return None
    names, values = rows[0], rows[1]
    if names[0] != "time" or len(values) != len(names):
        raise SimulationError(f"{path}: {len(values)} values under {len(names)} names")
    found = {}
    for name, field in zip(names, values):
        try:
            value = float(field)
        except ValueError as error:
            raise SimulationError(f"{path}: unparsed value {field!r} of {name}") from error
        if not np.isfinite(value):
            return None
        if name in found and found[name] != value:
            raise SimulationError(f"{path}: two values of {name}")
        found[name] = value
    del found["time"]
    return found


def nearest_guess(bench_state, point):
    """The guess of a point's key, or else the nearest guess in its band, or else in any band."""
    band, vc = guess_key(point)
    found = [(key, value) for key, value in bench_state["guesses"].items() if value is not None]
    if not found:
        raise SimulationError("no operating-point guess solved")
    same = [(key, value) for key, value in found if key[0] == band] or found
    return min(same, key=lambda item: (abs(item[0][0] - band), abs(item[0][1] - vc)))[1]


def guided_point(env, bench_state, index, point, name):
    """Run a point that failed from every start from its own operating point, reached by steps.

    With some seeds at ss and ff the operating point under the ring kick ends in NaN under every
    start and solver option, while the same seed with smaller offsets solves. The largest scale
    of the offsets that solves on its own is found first, and the offsets are then raised from it
    to the seed's own, each step's node voltages guiding Newton (.nodeset) at the next. The
    transient then starts from the seed's own operating point with the ring kicked as in every
    other run (.ic on every node). The .nodeset only sets Newton's first guess.
    """
    band, vc, offsets, stop, trim = point

    def scaled(scale):
        return (band, vc, {key: scale * value for key, value in offsets.items()}, stop, trim)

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
    # With en high the operating point rests trim at a rail, and this .ic comes after the deck's
    # own, so trim and the average are set here again to the point's start. A start under uic
    # from these voltages failed at ff, so the transient solves its own operating point with
    # every node held at them.
    kicked = dict(voltages)
    kicked.update({"xvco.ring1": 0.1 * env["vdd"], "xvco.ring2": 0.9 * env["vdd"],
                   "xvco.xbuf.trim": trim, "xvco.xbuf.average": env["vdd"] / 2})
    guided = f"{name}_guided{index}"
    if run_points(env, bench_state, [(index, point)], guided, None, lines(".ic", kicked)):
        raise SimulationError(f"{name}: point {index} failed from every start and from its own operating point")
    return env["folder"] / guided


def operating_point(env, bench_state, index, point, name, extra):
    """Node voltages of one point's operating point, or None when it does not solve."""
    path = env["folder"] / f"{name}.sp"
    path.write_text(deck(env, bench_state, [(index, point)], name, None, extra, operating_point=True))
    returncode, text, console = ngspice(env["folder"], path, name)
    if returncode != 0 or failed_points(text, console, [index], name):
        return None
    voltages = node_voltages(text)
    if not voltages:
        raise SimulationError(f"{name}: the operating point printed no node voltages")
    return voltages


def known_shift(corner):
    """The known duty shift of the hand-set offset, or None away from the corner's own conditions."""
    known = OFFSET_EXPECTED.get(corner)
    if known is None:
        return None
    conditions = run_conditions()
    if any(abs(conditions[name] - known[name]) > 1e-6 for name in conditions):
        return None
    return known["shift"]


def stop(slowest):
    """End time of a run that must read a ring of at least slowest Hz, in whole picoseconds."""
    return np.ceil((SETTLE + SPAN / slowest) / 1e-12) * 1e-12


def count_search(env, bench_state, cases, bounds):
    """Each case's band for each target by the sequencer's search, counted at the preset tap.

    The counts of one band serve every target, so a band is run once a case, and only when the
    search of some target asks for it. A run only has to read counts above the band's low bound
    for the ratios that ask for it, since a lower count fails the bound and steers the search alike.
    Each band that a search keeps then runs at the raised tap for the slope count and the trim.
    That run is not a tuning point: Kvco at lock is the secant of the two runs nearest the lock vc,
    and a point the tuning did not choose moved that secant by up to 16% at ss. Both taps are the
    preset tie's own voltages from the model's parameter package at the run's conditions.
    """
    tap = bounds["tap"]
    runs = {}
    for step in range(5):
        needed = {}
        for index, case in enumerate(cases):
            for target, ratio in TARGETS.items():
                counts = {band: window_count(result["f"], ratio) for (at, band), result in runs.items() if at == index}
                answer = search(counts, bounds["target"], bounds["rows"])
                if "need" in answer:
                    needed.setdefault((index, answer["need"]), []).append(ratio)
                else:
                    case["search"][target] = answer
        if not needed:
            break
        keys = list(needed)
        points = [(band, tap, cases[index]["offsets"], stop(slowest_count(bounds, band, needed[(index, band)])),
                   env["vdd"] / 2)
                  for index, band in keys]
        for key, result in zip(keys, simulate(env, bench_state, points, f"search{step}")):
            runs[key] = result
    else:
        raise SimulationError("search: counts still missing after five rounds")
    # both end bands of every case, so that the seeds' spread there stands for the tails and not
    # only for the seeds whose search reached them; a run that read too slow a ring for its length
    # runs again, each round twice as long, and one still stopped after TAIL_ROUNDS leaves the
    # tail unmeasured
    for attempt in range(TAIL_ROUNDS):
        ends = [(index, band) for index in range(len(cases)) for band in (0, BANDS - 1)
                if (index, band) not in runs or runs[(index, band)]["f"] <= 0]
        if not ends:
            break
        points = [(band, tap, cases[index]["offsets"],
                   stop(TAIL_SLOWEST[band] / 2 ** attempt * slowest_count(bounds, band, [TAIL_RATIOS[band]])),
                   env["vdd"] / 2) for index, band in ends]
        for key, result in zip(ends, simulate(env, bench_state, points, f"ends{attempt}" if attempt else "ends")):
            runs[key] = result
    bench_state["tap_runs"] = runs
    for index, case in enumerate(cases):
        for target, answer in case["search"].items():
            answer["margin"] = count_margin(answer["final"], answer["low"], answer["high"])
            answer["tap"] = (tap, runs[(index, answer["band"])])

    # the slope count at the raised tap, in every band that a search keeps
    raised = bounds["raised"]
    keys = sorted({(index, answer["band"]) for index, case in enumerate(cases)
                   for answer in case["search"].values() if answer["margin"] >= 0})
    points = [(band, raised, cases[index]["offsets"], stop(runs[(index, band)]["f"]), env["vdd"] / 2)
              for index, band in keys]
    high = dict(zip(keys, simulate(env, bench_state, points, "slope")))
    for index, case in enumerate(cases):
        for target, answer in case["search"].items():
            if answer["margin"] < 0:
                continue
            raised_f = high[(index, answer["band"])]["f"]
            answer["slope"] = slope_count(answer["tap"][1]["f"], raised_f, TARGETS[target])
            answer["trim"] = trim_code(bounds["steps"], np.floor(answer["slope"]))
            answer["codes"] = reachable_codes(bounds["steps"], answer["tap"][1]["f"], raised_f, TARGETS[target])


def print_tails(cases, runs, bounds):
    """Log spread of the seeds' frequency at the preset tap in each end band, and the count of a seed three sigma out.

    Every seed counts both end bands, whether or not its search reached them. The three-sigma count of 4 GHz in band 0 is taken on the fast side
    against band 0's high bound, and that of 7 GHz in band 7 on the slow side against its low bound.
    """
    for target, band, side in ((4e9, 0, "fast"), (7e9, 7, "slow")):
        name = f"{target / 1e9:.0f}ghz"
        nominal = runs.get((0, band))
        seeds = [runs[(index, band)]["f"] for index in range(1, len(cases)) if (index, band) in runs]
        print(f"tail_seeds_band{band} = {len(seeds)}")
        if nominal is None or nominal["f"] <= 0 or len(seeds) < 3 or min(seeds) <= 0:
            stopped = sum(1 for f in seeds if f <= 0) + int(nominal is not None and nominal["f"] <= 0)
            print(f"tail_margin_{name} = not measured: band {band} was counted for {len(seeds)} seeds, "
                  f"at least 3 are needed, and {stopped} counts read a stopped ring")
            continue
        mean, sigma, _ = log_spread(seeds, nominal["f"])
        count = tail_count(window_count(nominal["f"], TARGETS[target]), mean, sigma, side)
        row = bounds["rows"][band]
        print(f"tail_log_mean_band{band} = {mean:.3f}")
        print(f"tail_log_sigma_band{band} = {sigma:.3f}")
        print(f"tail_count_{name} = {count:.2f}")
        print(f"tail_margin_{name} = {row['high'] - count if side == 'fast' else count - row['low']:.2f}")


def own_pumps(env, cell, cases, entries):
    """Each served entry's pump current at the lock vc, from its case's pump, at every trim code that its slope count can read.

    The pump runs alone at its operating point with that case's offsets, the mean of its source and
    sink currents standing for Icp.
    """
    for index, case in enumerate(cases):
        served = [entry for entry in entries if entry["case"] is case and "lock" in entry]
        points = [(code, entry["lock"][0]) for entry in served
                  for code in case["search"][entry["target"]]["codes"]]
        if not points:
            continue
        values = pumpdc.currents(env, cell, case["pump_offsets"], points, f"pump{index}")
        for entry in served:
            codes = case["search"][entry["target"]]["codes"]
            entry["icp"] = {code: 0.5 * (value["up"] + value["down"]) for code, value in zip(codes, values)}
            values = values[len(codes):]


def loop_values(params, entry, target, icp):
    """The model's loop at a served point: a pump current and the point's measured Kvco."""
    return {
        "icp_a": icp, "r_ohm": params["filter_r"], "c1_f": params["filter_c1"], "c2_f": params["filter_c2"],
        "kvco_hz_per_v": entry["gain"], "n": TARGETS[target], "fref_hz": REFERENCE_HZ,
    }


def slowest_count(bounds, band, ratios):
    """Output frequency at the band's low-bound count for the smallest of the ratios."""
    return bounds["rows"][band]["low"] * min(ratios) * REFERENCE_HZ / WINDOW_CYCLES


def tune(env, bench_state, entries, name):
    """Move each entry's vc inside the window until it runs within TOLERANCE of its target.

    An entry ends with the run nearest its target and a second run within SLOPE_SPAN of it for the
    local slope, or outside when the target lies beyond a window end that it has run.
    """
    low, high = window(env["vdd"])
    for step in range(TUNE_STEPS):
        waiting = []
        for entry in entries:
            if "lock" in entry or entry.get("outside"):
                continue
            target = entry["target"]
            near = [(vc, result) for vc, result in entry["runs"]
                    if result["ring_duty"] is not None and abs(result["f"] / target - 1) <= TOLERANCE and low <= vc <= high]
            if near:
                vc, result = min(near, key=lambda run: abs(np.log(run[1]["f"] / target)))
                if any(0 < abs(other - vc) <= SLOPE_SPAN for other, _ in entry["runs"]):
                    entry["lock"] = (vc, result)
                    continue
                entry["next"] = vc + SLOPE_STEP if vc < 0.5 * (low + high) else vc - SLOPE_STEP
            else:
                entry["next"] = next_control([(vc, result["f"]) for vc, result in entry["runs"]], target,
                                             low, high, INTERCEPT_GUESS, MAX_STEP)
                if entry["next"] is None:
                    entry["outside"] = True
                    continue
            waiting.append(entry)
        if not waiting:
            return
        points = [(entry["band"], entry["next"], entry["offsets"], stop(TUNE_SLOWEST * entry["target"]),
                   env["vdd"] / 2) for entry in waiting]
        for entry, result in zip(waiting, simulate(env, bench_state, points, f"{name}{step}")):
            entry["runs"].append((entry["next"], result))
    raise SimulationError(f"{name}: points still open after {TUNE_STEPS} steps")


def corrected(env, bench_state, entries):
    """Duty of every locked entry with the corrector settled, from a start near its settled state."""
    half = env["vdd"] / 2
    for entry in entries:
        if entry["lock"][1]["duty"] is None:
            raise SimulationError(f"trim: out stands still at the reset trim for seed {entry['case']['seed']} at "
                                  f"{entry['target'] / 1e9:.0f} GHz, so no short run can start the corrector")
        entry["steps"] = trim_steps(entry["lock"][1]["duty"], TRIM_SENSITIVITY, *TRIM_STEP)

    # second short run
    # With the loop open, a forced trim near either end can hold mux at a rail and lose pulses of
    # out, which the closed loop never reaches. Such a point runs again at half the step, down to
    # the least step, and fails only when that also loses pulses.
    waiting = list(entries)
    for attempt in range(max(len(entry["steps"]) for entry in entries)):
        seconds = [(entry["band"], entry["lock"][0], entry["offsets"], stop(TUNE_SLOWEST * entry["target"]),
                    half + entry["steps"][attempt]) for entry in waiting]
        results = simulate(env, bench_state, seconds, f"trim_retry{attempt}" if attempt else "trim")
        lost = []
        for entry, result in zip(waiting, results):
            trim = half + entry["steps"][attempt]
            if result["duty"] is not None:
                entry["trims"] = [(half, entry["lock"][1]["duty"]), (trim, result["duty"])]
                entry["start"] = min(max(trim_for(*entry["trims"], 50.0), 0.0), env["vdd"])
            elif attempt + 1 < len(entry["steps"]):
                lost.append(entry)
            else:
                raise SimulationError(f"trim: the ring ran under two cycles at every trim down to {trim:.4f} V")
        bench_state["trim_retries"] += len(lost)
        waiting = lost
        if not waiting:
            break

    waiting = list(entries)
    for length in CORRECTOR_RUNS:
        points = [(entry["band"], entry["lock"][0], entry["offsets"], length, entry["start"]) for entry in waiting]
        tables = simulate(env, bench_state, points, f"corrector{length * 1e9:g}", tables=True)
        for entry, table in zip(waiting, tables):
            times, duties = cycle_duties(*settled(table), half)
            entry["duty"], entry["drift"] = end_drift(times, 100 * duties, DRIFT_SPAN)
            entry["length"] = length
        waiting = [entry for entry in waiting if abs(entry["drift"]) > DRIFT_LIMIT]
        if not waiting:
            break


def from_reset(env, bench_state, entry, name):
    """Settling time and final duty of a point's corrector from its reset state (trim at VDD/2)."""
    half = env["vdd"] / 2
    point = (entry["band"], entry["lock"][0], entry["offsets"], RESET_RUN, half)
    table = simulate(env, bench_state, [point], name, tables=True)[0]
    times, duties = cycle_duties(*settled(table), half)
    final, _ = end_drift(times, 100 * duties, DRIFT_SPAN)
    try:
        settle = settling_time(times, 100 * duties, final, RESET_BAND, SETTLE)
    except NotSettled:
        settle = RESET_RUN
    return settle, final


def settled(table):
    keep = table["time"] >= SETTLE
    return table["time"][keep], table["v(out)"][keep]


def lock_entries(cases):
    """Tuning entries of every case and target whose final count passes the bounds."""
    entries = []
    for case in cases:
        for target in TARGETS:
            answer = case["search"][target]
            if answer["margin"] < 0:
                continue
            entries.append({
                "case": case, "target": target, "band": answer["band"], "offsets": case["offsets"],
                "runs": [answer["tap"]],
            })
    return entries


def main():
    env = environment(merge=False)
    tables = TABLES.read_text()
    package = read_package(*conditions_package(env))
    bounds = {"target": target_count(SEQUENCER.read_text()), "rows": band_tables(tables), "steps": slope_steps(tables),
              "tap": package["preset_v"], "raised": package["preset_high_v"]}
    print(f"preset_tap_v = {bounds['tap']:.4f}")
    print(f"slope_tap_v = {bounds['raised']:.4f}")
    # the pump runs on its own at each served point, so the oscillator's deck leaves it out
    text = env["netlist"].read_text()
    pump_cell = subcircuit(text, "chargepump")
    pump_keys = devices(pump_cell)
    text = without_subcircuit(text, "chargepump")
    units = devices(text)
    groups = unit_groups(text, LUMPED_CELLS)
    if UNITS:
        circuit, keys = text, units
    else:
        circuit, keys = merged_units(text, LUMPED_CELLS), list(groups)
    if OFFSET_DEVICE not in keys:
        raise SimulationError(f"{env['netlist']}: no device {OFFSET_DEVICE}")
    names = parameters(keys)
    netlist = env["folder"] / "cells_offsets.spice"
    netlist.write_text(with_offsets(circuit, names))
    bench_state = {"names": names, "netlist": netlist, "data": {}, "retries": 0, "fine": 0, "guided": 0, "trim_retries": 0}

    # search and tuning of the nominal circuit and every seed
    cases = [{"seed": None, "offsets": {}, "pump_offsets": {key: 0.0 for key in pump_keys}, "search": {}}]
    # every seed draws one offset a unit, each from a stream of its own device, so the pump's draws
    # leave the oscillator's as they were; a merged device takes the mean of its units'
    for seed in SEEDS:
        offsets = draw(units, seed, SIGMA)
        cases.append({"seed": seed, "offsets": offsets if UNITS else lumped(groups, offsets),
                      "pump_offsets": draw(pump_keys, seed, SIGMA), "search": {}})
    print(f"unit_netlist = {int(UNITS)}")
    print(f"devices = {len(keys)}")
    count_search(env, bench_state, cases, bounds)
    entries = lock_entries(cases)
    tune(env, bench_state, entries, "tune")
    for entry in entries:
        if "lock" in entry:
            vc = entry["lock"][0]
            running = [(point, result["f"]) for point, result in entry["runs"] if result["f"] > 0]
            entry["gain"] = local_slope(running, vc, SLOPE_SPAN)
    own_pumps(env, pump_cell, cases, entries)

    # corrector, from near its settled state
    served = [entry for entry in entries if "lock" in entry]
    print(f"corrector_settled = {int(SETTLED)}")
    if SETTLED:
        corrected(env, bench_state, served)

    # nominal
    nominal = {}
    for entry in entries:
        if entry["case"]["seed"] is None:
            nominal[entry["target"]] = entry
    for target in TARGETS:
        name = f"{target / 1e9:.0f}ghz"
        answer = cases[0]["search"][target]
        entry = nominal.get(target)
        if entry is None or "lock" not in entry:
            raise SimulationError(f"nominal circuit: {name} is not served (final count {answer['final']:.2f} in band {answer['band']})")
        vc, result = entry["lock"]
        print(f"band_{name} = {answer['band']}")
        print(f"count_{name} = {answer['final']:.2f}")
        print(f"slope_count_{name} = {answer['slope']:.2f}")
        print(f"trim_{name} = {answer['trim']}")
        print(f"codes_{name} = {' '.join(str(code) for code in answer['codes'])}")
        for code in answer["codes"]:
            loop = response(loop_values(package, entry, target, entry["icp"][code]))
            print(f"icp_{name}_code{code}_ua = {1e6 * entry['icp'][code]:.2f}")
            print(f"bw_{name}_code{code}_mhz = {loop['bw_hz'] / 1e6:.3f}")
            print(f"pm_{name}_code{code}_deg = {loop['pm_deg']:.2f}")
        print(f"vc_{name}_v = {vc:.4f}")
        print(f"f_{name}_ghz = {result['f'] / 1e9:.4f}")
        print(f"kvco_{name}_ghz_per_v = {entry['gain'] / 1e9:.2f}")
        print(f"duty_open_nominal_{name}_pct = {'stopped' if result['duty'] is None else format(result['duty'], '.3f')}")
        if SETTLED:
            print(f"trim_nominal_{name}_v = {entry['start']:.4f}")
            print(f"duty_nominal_{name}_pct = {entry['duty']:.3f}")

    # hand-set offset, at the nominal band and vc, against the nominal run again from the same start
    reference = nominal[OFFSET_TARGET]
    vc, _ = reference["lock"]
    result, shifted = same_start(env, bench_state, [
        (reference["band"], vc, offsets, stop(TUNE_SLOWEST * OFFSET_TARGET), env["vdd"] / 2)
        for offsets in ({}, {OFFSET_DEVICE: OFFSET_V})], "offset")
    if shifted["duty"] is None or result["duty"] is None:
        raise SimulationError("offset: out ran under two cycles at the corrector's reset trim")
    shift = shifted["duty"] - result["duty"]
    expected = known_shift(env["corner"])
    print(f"offset_shift_pct = {shift:.3f}")
    print(f"offset_known_answer = {0 if expected is None else 1}")
    if expected is not None:
        print(f"offset_expected_pct = {expected:.3f}")

    # seeds
    unserved, margins, ratios, every, opens = set(), [], [], [], []
    trimmed_ratios, loops, rings = [], [], []
    for target in TARGETS:
        name = f"{target / 1e9:.0f}ghz"
        answers = [case["search"][target] for case in cases[1:]]
        margins += [answer["margin"] for answer in answers]
        locked = [entry for entry in entries if entry["target"] == target and entry["case"]["seed"] is not None]
        outside = [entry for entry in locked if "lock" not in entry]
        locked = [entry for entry in locked if "lock" in entry]
        failed = [case["seed"] for case in cases[1:] if case["search"][target]["margin"] < 0]
        unserved.update(failed)
        unserved.update(entry["case"]["seed"] for entry in outside)
        print(f"seeds_{name}_count_failed = {len(failed)}")
        for case in cases[1:]:
            answer = case["search"][target]
            if answer["margin"] < 0:
                print(f"seed {case['seed']} unserved at {name}: final count {answer['final']:.2f} in band "
                      f"{answer['band']}, bands counted {' '.join(str(band) for band in answer['visited'])}")
        for entry in outside:
            print(f"seed {entry['case']['seed']} unserved at {name}: the target lies beyond a window end in band "
                  f"{entry['band']}")
        print(f"seeds_{name}_outside_window = {len(outside)}")
        print(f"count_margin_{name}_min = {min(answer['margin'] for answer in answers):.2f}")
        print(f"band_{name}_min = {min(answer['band'] for answer in answers)}")
        print(f"band_{name}_max = {max(answer['band'] for answer in answers)}")
        if len(locked) < 2:
            raise SimulationError(f"{name}: {len(locked)} seeds served, too few for a spread")
        # out at the corrector's reset trim, which the product leaves at BIAS; an out that stands
        # still there is counted, and its ring is still served
        running = [entry["lock"][1]["duty"] for entry in locked if entry["lock"][1]["duty"] is not None]
        print(f"duty_open_{name}_stopped = {len(locked) - len(running)}")
        if running:
            opened = spread(running) if len(running) > 1 else {"min": running[0], "max": running[0]}
            print(f"duty_open_{name}_min_pct = {opened['min']:.3f}")
            print(f"duty_open_{name}_max_pct = {opened['max']:.3f}")
        opens += running

        # open duty at clkbuf's input, which the buffer bench under mismatch must cover
        for entry in [nominal[target]] + locked:
            label = "nominal" if entry["case"]["seed"] is None else f"seed{entry['case']['seed']}"
            print(f"duty_ring_{label}_{name}_pct = {entry['lock'][1]['ring_duty']:.3f}")
        ringed = spread([entry["lock"][1]["ring_duty"] for entry in [nominal[target]] + locked])
        print(f"duty_ring_{name}_min_pct = {ringed['min']:.3f}")
        print(f"duty_ring_{name}_max_pct = {ringed['max']:.3f}")
        rings += [ringed["min"], ringed["max"]]
        if SETTLED:
            duty = spread([entry["duty"] for entry in locked])
            for key in ("min", "max", "mean", "sigma"):
                print(f"duty_{name}_{key}_pct = {duty[key]:.3f}")
        print(f"vc_{name}_min_v = {min(entry['lock'][0] for entry in locked):.4f}")
        print(f"vc_{name}_max_v = {max(entry['lock'][0] for entry in locked):.4f}")
        least, greatest = ratio_extremes([entry["gain"] for entry in locked], nominal[target]["gain"])
        print(f"gain_ratio_{name}_min = {least:.3f}")
        print(f"gain_ratio_{name}_max = {greatest:.3f}")
        ratios += [least, greatest]
        nominal_answer = cases[0]["search"][target]
        trimmed = [pump_scale(entry["case"]["search"][target]["trim"]) * entry["gain"] for entry in locked]
        least, greatest = ratio_extremes(trimmed, pump_scale(nominal_answer["trim"]) * nominal[target]["gain"])
        print(f"trimmed_gain_ratio_{name}_min = {least:.3f}")
        print(f"trimmed_gain_ratio_{name}_max = {greatest:.3f}")
        trimmed_ratios += [least, greatest]
        # every served seed's loop with its own pump, at each trim code that its slope count can read
        for entry in locked:
            seed = entry["case"]["seed"]
            codes = entry["case"]["search"][target]["codes"]
            print(f"codes_seed{seed}_{name} = {' '.join(str(code) for code in codes)}")
            for code in codes:
                loop = response(loop_values(package, entry, target, entry["icp"][code]))
                loops.append(dict(loop, seed=seed, target=name, code=code))
                print(f"icp_seed{seed}_{name}_code{code}_ua = {1e6 * entry['icp'][code]:.2f}")
        every += [entry["duty"] for entry in locked] if SETTLED else []
    print_tails(cases, bench_state["tap_runs"], bounds)
    print(f"seeds_unserved = {len(unserved)}")
    print(f"count_margin_min = {min(margins):.2f}")
    print(f"gain_ratio_min = {min(ratios):.3f}")
    print(f"gain_ratio_max = {max(ratios):.3f}")
    print(f"trimmed_gain_ratio_min = {min(trimmed_ratios):.3f}")
    print(f"trimmed_gain_ratio_max = {max(trimmed_ratios):.3f}")
    print(f"model_params = model/params/{env['corner']}.sv")
    for key, pick, label in (("bw_hz", min, "bw_min"), ("bw_hz", max, "bw_max"), ("pm_deg", min, "pm_min")):
        loop = pick(loops, key=lambda item: item[key])
        value = loop[key] / 1e6 if key == "bw_hz" else loop[key]
        print(f"seeds_{label}_{'mhz' if key == 'bw_hz' else 'deg'} = {value:.3f}")
        print(f"seeds_{label}_at = seed {loop['seed']} {loop['target']} code {loop['code']}")
    print(f"seeds_loops = {len(loops)}")
    if opens:
        print(f"duty_open_min_pct = {min(opens):.3f}")
        print(f"duty_open_max_pct = {max(opens):.3f}")
    print(f"duty_ring_min_pct = {min(rings):.3f}")
    print(f"duty_ring_max_pct = {max(rings):.3f}")
    if SETTLED:
        print(f"duty_min_pct = {min(every):.3f}")
        print(f"duty_max_pct = {max(every):.3f}")
        settling(env, bench_state, nominal, served)
        print(f"trim_retries = {bench_state['trim_retries']}")
    print(f"start_retries = {bench_state['retries']}")
    print(f"fine_step_points = {bench_state['fine']}")
    print(f"guided_points = {bench_state['guided']}")
    print(f"cpu_s = {cpu_seconds():.1f}")

    if shift <= 0:
        raise SimulationError(f"hand-set offset moved the duty by {shift:.3f}%, which must be positive")
    if expected is not None and abs(shift - expected) > OFFSET_TOLERANCE:
        raise SimulationError(
            f"hand-set offset moved the duty by {shift:.3f}%, expected {expected:.3f}% within {OFFSET_TOLERANCE}%"
        )


def settling(env, bench_state, nominal, locked):
    """Settling from reset of the nominal point and the seed that needs the largest trim, and the end drift."""
    seeds = [entry for entry in locked if entry["case"]["seed"] is not None]
    worst = max(seeds, key=lambda entry: abs(entry["start"] - env["vdd"] / 2))
    gaps = []
    for label, entry in (("nominal", nominal[OFFSET_TARGET]), ("worst", worst)):
        settle, final = from_reset(env, bench_state, entry, f"reset_{label}")
        print(f"settle_{label}_ns = {settle * 1e9:.2f}")
        print(f"duty_reset_{label}_pct = {final:.3f}")
        print(f"duty_started_{label}_pct = {entry['duty']:.3f}")
        gaps.append(abs(final - entry["duty"]))
    print(f"reset_gap_max_pct = {max(gaps):.3f}")
    print(f"seed_worst = {worst['case']['seed']}")
    print(f"target_worst_ghz = {worst['target'] / 1e9:.0f}")
    drift = max(locked, key=lambda entry: abs(entry["drift"]))
    print(f"drift_end_max_pct = {abs(drift['drift']):.4f}")
    print(f"corrector_run_max_ns = {max(entry['length'] for entry in locked) * 1e9:g}")
    if abs(drift["drift"]) > DRIFT_LIMIT:
        raise SimulationError(f"corrector: {drift['case']['seed'] or 'the nominal circuit'} at {drift['target'] / 1e9:.0f} GHz still moves "
                              f"{drift['drift']:.3f}% over its last {DRIFT_SPAN * 1e9:g} ns")


if __name__ == "__main__":
    bench(main, "duty")
