import os
import sys

import numpy as np
import buffer
from spice import SimulationError, bench, cpu_seconds, environment, preamble, run, table, wave

from measure.clock import cycle_duties, duty_cycle, missed_edges
from measure.corrector import cycle_mean, end_drift, hold_point
from measure.mismatch import devices, draw, lumped, merged_units, parameters, spread, unit_groups, with_offsets
from measure.waveform import crossings

FREQUENCIES = (4e9, 7e9)
SEEDS = range(1, 31)
SIGMA = 0.02

# input duty at the ends of the ring's open-duty spread, widened
LOW = 0.34
HIGH = 0.62

# nominal from the corrector's reset state, as the buffer bench
RESET_RUN = 25e-9
RESET_SAVED = 5e-9

# short runs: one input period to settle, two to read
START = 0.0
SHORT_LEAD = 1
SHORT_READ = 2
TRIM_STEP = 0.02
SHORT_ROUNDS = 5
SHORT_TOLERANCE = 1e-3

# hold runs from the hold point: a point passes when the mean duty of its last span moves by at
# most DRIFT_LIMIT from the span before; one that still moves runs again, longer, from the same start
HOLD_RUNS = (3e-9, 6e-9, 12e-9, 24e-9)
DRIFT_SPAN = 1e-9
DRIFT_LIMIT = 0.1

# sense transfer: out held at each mean around VDD/2
SWEEP_HALF = 0.06
SWEEP_STEP = 0.5e-3

# Hold runs start every node of the signal path where the nominal's run from reset ends, a whole
# number of input periods from time 0. The operating point alone rests out at the level that a
# static input gives, while at 7 GHz out is high or mid-edge at that phase, and the hold runs that
# started so moved trim by up to 1.5 mV in their first nanosecond. The integrator's own nodes
# are left to the operating point, since they follow the seed's offsets.
FREE = {"trim", "average", "mirror", "common", "sink", "half"}

STEP = "2p"
UNITS = os.environ.get("ADASLOPE_BUFFER_UNITS") == "1"


def cases():
    return [(frequency, duty) for frequency in FREQUENCIES for duty in (LOW, HIGH)]


def label(case):
    frequency, duty = case
    return f"{frequency / 1e9:.0f}ghz_{100 * duty:.0f}"


def internal_nodes(text, cell="clkbuf"):
    """Nodes of a subcircuit that are not its ports, from its device, resistor and capacitor lines."""
    nodes, ports, inside = set(), None, False
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            ports, inside = {field.lower() for field in fields[2:]}, True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Nn":
            nodes.update(field.lower() for field in fields[1:5])
        elif inside and fields[0][0] in "RrCc":
            nodes.update(field.lower() for field in fields[1:3])
    if ports is None:
        raise SimulationError(f"netlist: no subcircuit {cell}")
    return sorted(nodes - ports)


def deck(env, state, points, name, sweep=False, phase=False):
    """clkbuf through its source impedance into its load, run once for each numbered point.

    A point is a dict of offsets, case, trim and average starts, stop, and reset, which holds en
    low until the buffer bench's release so that the corrector starts from its reset state. In a sweep the input
    rests low and out is held by a source at each mean in turn, which reads the sense path's
    transfer.
    """
    names = state["names"]
    lines = [preamble(dict(env, netlist=state["netlist"]), f"adaslope buffer mismatch {name}")]
    lines.append(".param period=250p width=100p edge=50p trimstart=0.35 averagestart=0.35 enstart=0")
    ordered = sorted(names.values())
    lines += [".param " + " ".join(f"{parameter}=0" for parameter in ordered[at:at + 16])
              for at in range(0, len(ordered), 16)]
    lines += buffer.circuit(f"{START:.3e}", "{enstart}")
    if sweep:
        lines += ["vforce out 0 {vdd/2}"]
    else:
        # with en high the operating point would rest trim at a rail, so it starts where the point says
        lines += [".ic v(xbuf.trim)={trimstart} v(xbuf.average)={averagestart}"]
    if phase:
        nodes = state["phase_nodes"]
        lines += [".param " + " ".join(f"{phase_name(node)}=0" for node in nodes)]
        lines += [".ic " + " ".join(f"v({node})={{{phase_name(node)}}}" for node in nodes[at:at + 8])
                  for at in range(0, len(nodes), 8)]
    lines += [".options method=trap rshunt=1e9", "", ".control", "set wr_singlescale", "set wr_vecnames"]
    half = env["vdd"] / 2
    for index, point in points:
        frequency, duty = point["case"]
        period = 1 / frequency
        edge = buffer.EDGE * period
        lines += [f"alterparam {names[key]}={point['offsets'].get(key, 0.0):.6e}" for key in sorted(names)]
        lines += [
            f"alterparam period={period:.6e}",
            f"alterparam edge={edge:.4e}",
            # the source crosses mid-supply halfway through each edge, so the high time is width + edge
            f"alterparam width={duty * period - edge:.4e}",
            f"alterparam trimstart={point.get('trim', half):.6f}",
            f"alterparam averagestart={point.get('average', half):.6f}",
            f"alterparam enstart={0 if point.get('reset') else env['vdd']:.4f}",
            *(f"alterparam {phase_name(node)}={point['phase'][node]:.6f}" for node in (state["phase_nodes"] if phase else ())),
            "reset",
        ]
        if sweep:
            lines += [f"dc vforce {half - SWEEP_HALF:.6f} {half + SWEEP_HALF:.6f} {SWEEP_STEP:.6f}",
                      f"wrdata {name}_{index}.data v(xbuf.trim)"]
        else:
            saved = " ".join(f"v({node})" for node in state["phase_nodes"] if node not in ("in", "out"))
            lines += [f"tran {STEP} {point['stop']:.6e} {point.get('save', 0):.6e} {STEP}",
                      f"wrdata {name}_{index}.data v(in) v(out) v(xbuf.trim) v(xbuf.average)"
                      + (f" {saved}" if point.get("reset") else "")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def phase_name(node):
    return "phase_" + node.replace(".", "_")


def simulate(env, state, points, name, sweep=False, phase=False):
    """Run numbered points in one deck; return each point's table."""
    folder = env["folder"]
    run(deck(env, state, list(enumerate(points)), name, sweep, phase), folder, name)
    if sweep:
        rows = int(round(2 * SWEEP_HALF / SWEEP_STEP)) + 1
        return [table(folder / f"{name}_{index}.data", ["v-sweep", "v(xbuf.trim)"], rows) for index in range(len(points))]
    return [wave(folder / f"{name}_{index}.data", point["stop"]) for index, point in enumerate(points)]


def read_window(table, start, level):
    """Mean trim and mean of out after start, over the whole cycles of out where it switches."""
    late = table["time"] >= start
    time, out = table["time"][late], table["v(out)"][late]

    # an output that stands still at a trim far out still has a mean, which steers the next run back
    if crossings(time, out, level, "rise").size < 2:
        mean = float(np.sum(0.5 * (out[1:] + out[:-1]) * np.diff(time)) / (time[-1] - time[0]))
    else:
        mean = cycle_mean(time, out, level)
    return float(np.mean(table["v(xbuf.trim)"][late])), mean


def input_duty(table, start, level):
    late = table["time"] >= start
    return duty_cycle(table["time"][late], table["v(in)"][late], level)


def check_input(table, case, start, level, who):
    given = input_duty(table, start, level)
    if abs(given - case[1]) > 0.005:
        raise SimulationError(f"{who} {label(case)}: input duty {100 * given:.2f}% against {100 * case[1]:.0f}%")


def final_state(table, case):
    """Mean trim and average over the last DRIFT_SPAN of a run, and their offsets at the input's phase.

    DRIFT_SPAN holds whole periods at both frequencies, and the input's period starts at whole
    multiples of its period from time 0.
    """
    period = 1 / case[0]
    late = table["time"] >= table["time"][-1] - DRIFT_SPAN
    phases = table["time"][-1] - period * np.arange(1, int(round(DRIFT_SPAN / period)) + 1)
    state = {}
    for name, column in (("trim", "v(xbuf.trim)"), ("average", "v(xbuf.average)")):
        mean = float(np.mean(table[column][late]))
        state[name] = mean
        state[f"{name}_phase"] = float(np.mean(np.interp(phases, table["time"], table[column]))) - mean
    return state


def held(table, case, level):
    """Mean duty of the last span of a hold run and its move from the span before, in percent."""
    start = START + SHORT_LEAD / case[0]
    late = table["time"] >= start
    times, duties = cycle_duties(table["time"][late], table["v(out)"][late], level)
    return end_drift(times, 100 * duties, DRIFT_SPAN)


def missed(table, start, level):
    """Input periods after start in which out does not rise exactly once."""
    late = table["time"] >= start
    return missed_edges(table["time"][late], table["v(in)"][late], table["v(out)"][late], level)


def main():
    env = environment(merge=False)
    half = env["vdd"] / 2
    text = env["netlist"].read_text()
    units = devices(text)
    groups = unit_groups(text)
    if UNITS:
        circuit, keys = text, units
    else:
        circuit, keys = merged_units(text), list(groups)
    names = parameters(keys)
    netlist = env["folder"] / "cells_offsets.spice"
    netlist.write_text(with_offsets(circuit, names))
    state = {"names": names, "netlist": netlist,
             "phase_nodes": ["in", "out"] + [f"xbuf.{node}" for node in internal_nodes(circuit) if node not in FREE]}

    # every seed draws one offset a unit; a merged device takes the mean of its units'
    samples = [("nominal", {})]
    for seed in SEEDS:
        offsets = draw(units, seed, SIGMA)
        samples.append((f"seed{seed}", offsets if UNITS else lumped(groups, offsets)))
    print(f"unit_netlist = {int(UNITS)}")
    print(f"devices = {len(keys)}")
    print(f"input_low_pct = {100 * LOW:.1f}")
    print(f"input_high_pct = {100 * HIGH:.1f}")

    # nominal from reset
    points = [{"offsets": {}, "case": case, "reset": True, "stop": RESET_RUN, "save": RESET_RUN - RESET_SAVED}
              for case in cases()]
    nominal = {}
    reset_missed = []
    for case, result in zip(cases(), simulate(env, state, points, "reset")):
        check_input(result, case, RESET_RUN - 4e-9, half, "nominal")
        duty, drift = held(result, case, half)
        nominal_missed = missed(result, RESET_RUN - RESET_SAVED + 1 / case[0], half)
        print(f"nominal_reset_{label(case)}_missed_edges = {nominal_missed}")
        reset_missed.append(nominal_missed)
        nominal[case] = final_state(result, case)
        nominal[case]["phase"] = {node: float(result[f"v({node})"][-1]) for node in state["phase_nodes"]}
        print(f"nominal_reset_{label(case)}_pct = {duty:.3f}")
        print(f"nominal_reset_{label(case)}_trim_v = {nominal[case]['trim']:.4f}")
        if abs(drift) > DRIFT_LIMIT:
            raise SimulationError(f"nominal {label(case)}: still moves {drift:.3f}% at the end of its run from reset")

    # sense transfer of every sample
    transfers = simulate(env, state, [{"offsets": offsets, "case": cases()[0]} for _, offsets in samples], "sense",
                         sweep=True)

    # short runs
    # The first two sit at the nominal's hold trim and a step toward VDD/2, which keeps the merge
    # gate switching. Each later one sits where the readings put the hold point, until that
    # lies within SHORT_TOLERANCE of a trim already run.
    starts = []
    for (who, offsets), transfer in zip(samples, transfers):
        for case in cases():
            trim = nominal[case]["trim"]
            starts.append({"who": who, "offsets": offsets, "case": case, "transfer": transfer, "readings": [], "tried": [],
                           "next": [trim, trim + (TRIM_STEP if trim < half else -TRIM_STEP)]})
    for attempt in range(SHORT_ROUNDS):
        waiting = [start for start in starts if start["next"]]
        if not waiting:
            break
        points = [{"offsets": start["offsets"], "case": start["case"], "trim": trim,
                   "average": nominal[start["case"]]["average"] + nominal[start["case"]]["average_phase"],
                   "phase": nominal[start["case"]]["phase"], "stop": START + (SHORT_LEAD + SHORT_READ) / start["case"][0]}
                  for start in waiting for trim in start["next"]]
        results = iter(simulate(env, state, points, f"short{attempt}", phase=True))
        for start in waiting:
            for _ in start["next"]:
                start["readings"].append(read_window(next(results), START + SHORT_LEAD / start["case"][0], half))
            trim, mean = hold_point(start["readings"], start["transfer"]["v-sweep"], start["transfer"]["v(xbuf.trim)"])
            start["trim"], start["average"] = trim, mean
            start["tried"] += start["next"]

            # a reading's trim is its mean over the run, which drifts from where the run started
            nearest = min(abs(trim - tried) for tried in start["tried"])
            start["next"] = [trim] if nearest > SHORT_TOLERANCE else []
    print(f"short_rounds_max = {max(len(start['readings']) for start in starts)}")

    # The hold point lies about 1 mV of trim low against the nominal's own run from reset, from the
    # ripple on average that the DC transfer leaves out, so every start takes the nominal's
    # difference. Each start also takes the nominal's ripple at the input's phase, since a hold
    # run that starts average at its mean began 5 to 9 mV of trim off and rang for over 10 ns.
    for start in starts:
        case = start["case"]
        predicted = next(other for other in starts if other["who"] == "nominal" and other["case"] == case)
        start["start_trim"] = start["trim"] + nominal[case]["trim"] - predicted["trim"] + nominal[case]["trim_phase"]
        start["start_average"] = (start["average"] + nominal[case]["average"] - predicted["average"]
                                  + nominal[case]["average_phase"])

    # hold runs
    waiting = starts
    for length in HOLD_RUNS:
        points = [dict(start, trim=start["start_trim"], average=start["start_average"], stop=length,
                       phase=nominal[start["case"]]["phase"]) for start in waiting]
        for start, result in zip(waiting, simulate(env, state, points, f"hold{length * 1e9:g}", phase=True)):
            check_input(result, start["case"], START + SHORT_LEAD / start["case"][0], half, start["who"])
            start["duty"], start["drift"] = held(result, start["case"], half)
            start["missed"] = missed(result, START + SHORT_LEAD / start["case"][0], half)
            start["length"] = length
        waiting = [start for start in waiting if abs(start["drift"]) > DRIFT_LIMIT]
        if not waiting:
            break

    for start in starts:
        print(f"duty_{start['who']}_{label(start['case'])}_pct = {start['duty']:.3f}")
    seeded = [start for start in starts if start["who"] != "nominal"]
    for case in cases():
        values = spread([start["duty"] for start in seeded if start["case"] == case])
        print(f"duty_{label(case)}_min_pct = {values['min']:.3f}")
        print(f"duty_{label(case)}_max_pct = {values['max']:.3f}")
        print(f"duty_{label(case)}_sigma_pct = {values['sigma']:.3f}")
    worst = max(starts, key=lambda start: abs(start["drift"]))
    print(f"hold_drift_max_pct = {abs(worst['drift']):.4f}")
    print(f"hold_run_max_ns = {max(start['length'] for start in starts) * 1e9:g}")
    print(f"hold_longer_points = {sum(start['length'] > HOLD_RUNS[0] for start in starts)}")
    # every output edge of every point's last hold run, after its first input period, and of the
    # nominal's saved span from reset, is counted against the input's, and a point that drops or
    # splits one fails the buffer_edges row
    dropping = [start for start in starts if start["missed"]]
    for start in dropping:
        print(f"{start['who']} {label(start['case'])}: {start['missed']} input periods without exactly one output rise",
              file=sys.stderr)
    print(f"edges_missed = {sum(start['missed'] for start in starts) + sum(reset_missed)}")
    print(f"edges_missed_points = {len(dropping) + sum(1 for count in reset_missed if count)}")
    print(f"duty_min_pct = {min(start['duty'] for start in seeded):.3f}")
    print(f"duty_max_pct = {max(start['duty'] for start in seeded):.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if abs(worst["drift"]) > DRIFT_LIMIT:
        raise SimulationError(f"{worst['who']} {label(worst['case'])}: still moves {worst['drift']:.3f}% over its last "
                              f"{DRIFT_SPAN * 1e9:g} ns after {HOLD_RUNS[-1] * 1e9:g} ns")


if __name__ == "__main__":
    bench(main, "buffer_mismatch")
