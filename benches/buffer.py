import sys

from spice import SimulationError, bench, controls, cpu_seconds, environment, preamble, run, wave

from measure.clock import cycle_duties, high_fraction
from measure.settle import NotSettled, settling_time

CASES = ((4e9, 0.40), (4e9, 0.60), (7e9, 0.40), (7e9, 0.60))
RELEASE = 0.2e-9
STOP = 25e-9
FINAL = 4e-9
BAND = 0.01

# the ring's edges at 7 GHz take 20 to 40 ps, and a ring stage's output is near 600 ohm where it
# crosses mid-supply (0.35 V against its 0.6 mA)
EDGE = 0.2
SOURCE_OHMS = 600


def circuit(delay, low):
    """clkbuf driven through the source impedance into its load, en rising at RELEASE from low."""
    lines = [
        "vsupply vdd 0 {vdd}",
        f"vsource source 0 pulse(0 {{vdd}} {delay} {{edge}} {{edge}} {{width}} {{period}})",
        f"rsource source in {{{SOURCE_OHMS}*rscale}}",
        "cw_in in 0 {2f*cscale*wire*wire_ring}",
        f"ven ensource 0 pwl(0 {low} {RELEASE:.3e} {low} {RELEASE + 20e-12:.3e} {{vdd}})",
        "ren ensource en 1k",
    ]
    lines += controls([("ref", 0), ("bypass", 0)])
    return lines + [
        "xbuf in ref bypass en out vdd 0 clkbuf",
        "cload out 0 {20f*cscale}",
        "cw_out out 0 {1f*cscale*wire}",
    ]


def deck(env):
    lines = [preamble(env, "adaslope buffer"), ".param period=250p width=100p edge=50p"]
    lines += circuit("0.1n", 0)
    lines += [
        ".options method=trap rshunt=1e9",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (frequency, duty) in enumerate(CASES):
        period = 1 / frequency
        edge = EDGE * period

        # the source crosses mid-supply halfway through each edge, so the high time is width + edge
        lines += [
            f"alterparam period={period:.6e}",
            f"alterparam edge={edge:.4e}",
            f"alterparam width={duty * period - edge:.4e}",
            "reset",
            # a 2 ps step moved every figure by under 0.01% of duty against 1 ps at tt, for half the CPU time
            f"tran 2p {STOP:.3e} 0 2p",
            f"wrdata case{index}.data v(in) v(out) v(xbuf.trim)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    env = environment()
    run(deck(env), env["folder"], "buffer")
    half = env["vdd"] / 2
    tables = {}
    errors = []
    for index, (frequency, duty) in enumerate(CASES):
        table = wave(env["folder"] / f"case{index}.data", STOP)
        name = f"{frequency / 1e9:.0f}ghz_{100 * duty:.0f}"

        # the last FINAL holds whole cycles at both frequencies, and a stuck output reads 0 or 100%
        late = table["time"] >= STOP - FINAL
        given = high_fraction(table["time"][late], table["v(in)"][late], half)
        if abs(given - duty) > 0.005:
            raise SimulationError(f"case {name}: input duty {100 * given:.2f}% against {100 * duty:.0f}%")
        final = high_fraction(table["time"][late], table["v(out)"][late], half)
        print(f"duty_{name}_pct = {100 * final:.3f}")
        print(f"trim_{name}_v = {table['v(xbuf.trim)'][-1]:.4f}")
        tables[name] = (table, final)
        errors.append(abs(final - 0.5))
    print(f"duty_error_max_pct = {100 * max(errors):.3f}")

    # an output that stands still at the end, or still drifts, has not settled, and reads as the
    # whole run, which is longer than the settling limit
    settles = []
    for name, (table, final) in tables.items():
        settle = STOP - RELEASE
        if 0 < final < 1:
            ends, duties = cycle_duties(table["time"], table["v(out)"], half)
            try:
                settle = settling_time(ends, duties, final, BAND, RELEASE)
            except NotSettled as error:
                print(f"case {name} has not settled: {error}", file=sys.stderr)
        else:
            print(f"case {name} has not settled: out stands still over the last {FINAL * 1e9:.0f} ns", file=sys.stderr)
        print(f"settle_{name}_ns = {settle * 1e9:.2f}")
        settles.append(settle)
    print(f"settle_max_ns = {1e9 * max(settles):.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench(main, "buffer")
