from spice import SimulationError, controls, preamble, run, wave

from measure.clock import check_divided, frequency
from measure.waveform import crossings

# the ring settles within 0.4 ns of its start, so a 1.5 ns window reads every band as a 4 ns
# window does (within 0.02% at tt, ss and ff), but a ring below about 1.3 GHz can read as stopped
SETTLE = 0.5e-9
STOP = 2e-9

# a 1.5 ps step reads the bands 0.01% low at 4.7 GHz and 0.06% low at 11 GHz against a 1 ps step
# (tt, every band at 0.30 and 0.40 V); at 2 ps the run of band 6 at 0.40 V and ff stopped on a
# time step too small
STEP = "1.5p"


# adaslope_vco holds only this cell with its supply ports tied, so the benches place the cell
# itself and keep the node names (xvco.ring1) one level short
# the search counts ring1 through the first divide-by-2, so the frequency is read there and d2a
# checked; clkbuf's output is read for duty alone
PROBES = "v(xvco.ring1) v(d2a)"

VCO = "xvco vc band0 band1 band2 en ref bypass d2a out vdd vdd vdd vdd 0 adaslope_vco_groups"


def bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


def circuit():
    """The oscillator with its real loads: supply, controls through 1 kohm, vc through the filter's resistance."""
    lines = [
        "vsupply vdd 0 {vdd}",
        "ven ensource 0 {vdd}",
        "ren ensource en 1k",
        "vref ref 0 0",
        "vbypass bypass 0 0",
    ]
    lines += controls([("band0", "{code0*vdd}"), ("band1", "{code1*vdd}"), ("band2", "{code2*vdd}")])
    lines += [
        "vcontrol control 0 {vctl}",
        "rcontrol control vc {1.2k*rscale}",
        "cw_vc vc 0 {2f*cscale*wire}",
        VCO,
        "xd2b d2a d2b d2bb vdd 0 div2",
        "cw_d2a d2a 0 {1f*cscale*wire*wire_tspc}",
        "cw_d2b d2b 0 {1f*cscale*wire}",
        "cload out 0 {20f*cscale}",
    ]
    return lines


def deck(env, points, title):
    """The oscillator with its real loads, run once for each (band, vc) point."""
    lines = [preamble(env, title), ".param vctl=0.35 code0=0 code1=0 code2=0"]
    lines += circuit()
    lines += [
        # held just inside the rails: the operating point with the nodes held at the rails fails at
        # tt and ff at 125 C, where the fully-on starving devices leave a singular matrix
        ".ic v(xvco.ring1)={0.1*vdd} v(xvco.ring2)={0.9*vdd}",
        # the corrector starts from its reset state: with en high in the operating point its
        # integrator would rest at a rail, where the merge gate stops and out stands still
        ".ic v(xvco.xbuf.trim)={vdd/2} v(xvco.xbuf.average)={vdd/2}",
        ".options method=trap rshunt=1e9",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (band, vc) in enumerate(points):
        code = bits(band)
        lines += [
            f"alterparam vctl={vc}",
            f"alterparam code0={code[0]}",
            f"alterparam code1={code[1]}",
            f"alterparam code2={code[2]}",
            "reset",
            f"tran {STEP} {STOP} 0 {STEP}",
            f"wrdata point{index}.data {PROBES}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ring_edges(env, table, name):
    """Rising edges of ring1 after SETTLE, with d2a checked to count them."""
    level = env["vdd"] / 2
    edges = crossings(table["time"], table["v(xvco.ring1)"], level, "rise")
    edges = edges[edges > SETTLE]
    if edges.size >= 2:
        try:
            check_divided(edges, crossings(table["time"], table["v(d2a)"], level, "rise"))
        except ValueError as error:
            raise SimulationError(f"{name}: {error}") from error
    return edges


def frequencies(env, points, name):
    """Oscillator frequency in Hz at each (band, vc) point, read at ring1."""
    run(deck(env, points, f"adaslope oscillator {name}"), env["folder"], name)
    result = []
    for index, point in enumerate(points):
        table = wave(env["folder"] / f"point{index}.data", STOP)
        edges = ring_edges(env, table, f"{name} point {index} (band {point[0]}, vc {point[1]} V)")

        # a run that reached its end with under two cycles is a stopped ring, not a failed run
        result.append(frequency(edges) if edges.size >= 2 else 0.0)
    return result
