"""Generator of rtl/adaslope_tables.sv, the sequencer's range checks by band and its pump trim.

    python3 model/tables.py            writes rtl/adaslope_tables.sv
    python3 model/tables.py --check    fails when the committed file differs from what it writes

It reads the model's parameter files, model/params/CORNER.sv for the sign-off corners and
model/params/crossings/CROSSING.sv for the corner crossings, all written by the model bench.

A band line through V0 gives the count at the preset tap Vcal as count = 64 (Vcal - V0)/(vc - V0)
for a lock voltage vc, so a target inside the control window (bottom, top) has a count between
    low  = 64 (Vcal - V0)/(top - V0)    and    high = 64 (Vcal - V0)/(bottom - V0).
Each band's low bound is the greatest and its high bound the least over the files, each file with
its own Vcal (PRESET_V), V0 and window at its own VDD, so a count that passes holds vc inside the
window at every corner and crossing. The window reads a whole count, so low is rounded up and high
down.

The trim comes from the slope count: after the final count the sequencer sums four 64-cycle
windows at Vcal, raises the tap to PRESET_HIGH_V and sums four more there. On a band line the
difference of the sums is slope_count = 256 Kvco dV/(N fref) with dV = PRESET_HIGH_V - PRESET_V,
so Kvco/N = fref slope_count/(256 dV) whatever V0 is. The trim sets the pump current to
(9 + code)/13 of its reset value, so that Icp Kvco/N stays near the gain G of the reset current
at the middle of the trim range on a log scale. The estimate takes dV
of the tt file, since the controller cannot tell its corner, and G is the geometric mean of the
least and greatest estimate over the lock points of tt, ss and ff (every band and ratio whose
lock vc lies inside its file's window), so that the codes span that spread. The ratio wanted is
r = G 256 dV/(fref slope_count) = A/slope_count, and the code is r rounded to the nearest step
and held inside 0 to 7: code >= c exactly when slope_count <= A/(scale(c) - step/2), with the
trim's scale and step of measure/params.py, seven thresholds for every band.
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.loopgain import range_limits  # noqa: E402
from measure.params import pump_scale, read_package  # noqa: E402
from measure.search import SLOPE_CYCLES, slope_count, trim_code  # noqa: E402
from measure.window import window  # noqa: E402

PARAMS = ROOT / "model" / "params"
CORNERS = ["tt", "ss", "ff"]
OUTPUT = ROOT / "rtl" / "adaslope_tables.sv"

FREF = 250e6
TARGET = 64
RATIOS = (16, 20, 24, 28)
BANDS = 8
TRIM_CODES = 8
TRIM_STEP = pump_scale(1) - pump_scale(0)
WIDTH = 10

# a bound that lands on a whole count within rounding keeps that count
ROUNDING = 1e-9



def read_params(text, name):
    """PRESET_V and the per-band gain and V0 of one parameter package."""
    package = read_package(text, name)
    return {"name": name, "preset_v": package["preset_v"], "preset_high_v": package["preset_high_v"],
            "gain": package["band_gain"], "v0": package["band_v0"], "window": window(package["vdd"])}


def parameter_files(folder=PARAMS):
    """The sign-off corners' files and every crossing's file, in a fixed order."""
    paths = [folder / f"{corner}.sv" for corner in CORNERS]
    paths += sorted((folder / "crossings").glob("*.sv"))
    missing = [str(path) for path in paths[:len(CORNERS)] if not path.is_file()]
    if missing:
        raise ValueError(f"missing parameter files: {', '.join(missing)}")
    return [read_params(path.read_text(), path.relative_to(folder).as_posix()) for path in paths]


def bounds(files):
    """Each band's (low, high) whole-count bounds, tightest over the files."""
    result = []
    for band in range(BANDS):
        lows, highs = [], []
        for p in files:
            v0, vcal = p["v0"][band], p["preset_v"]
            low_v, high_v = p["window"]
            if not v0 < low_v < vcal < high_v:
                raise ValueError(f"{p['name']}: band {band} has V0 {v0:.4f} V and Vcal {vcal:.4f} V, "
                                 f"which do not straddle the window")
            low, high = range_limits(vcal, v0, low_v, high_v, TARGET)
            lows.append(low)
            highs.append(high)
        result.append((math.ceil(max(lows) - ROUNDING), math.floor(min(highs) + ROUNDING)))
    return result


def step(p):
    """The tap's rise for the slope count, in V."""
    rise = p["preset_high_v"] - p["preset_v"]
    if rise <= 0:
        raise ValueError(f"{p['name']}: PRESET_HIGH_V {p['preset_high_v']:.4f} V does not lie above PRESET_V")
    return rise


def line_slope_count(p, band, n):
    """The slope count of a band line at a ratio."""
    return slope_count(0.0, p["gain"][band] * step(p), n, FREF)


def estimate(nominal, count):
    """Kvco/N that the controller infers from a slope count, in Hz/V."""
    return FREF * count / (SLOPE_CYCLES * step(nominal))


def gain_centre(nominal, files):
    """The gain of the middle trim ratio: geometric mean of the extreme estimates at lock."""
    estimates = []
    for p in files:
        for band in range(BANDS):
            for n in RATIOS:
                vc = p["v0"][band] + n * FREF / p["gain"][band]
                if p["window"][0] <= vc <= p["window"][1]:
                    estimates.append(estimate(nominal, line_slope_count(p, band, n)))
    if not estimates:
        raise ValueError("no band serves any ratio inside the window")
    centre = math.sqrt(pump_scale(0) * pump_scale(TRIM_CODES - 1))
    return centre * math.sqrt(min(estimates) * max(estimates))


def thresholds(nominal, gain):
    """The seven slope counts: code >= c when the slope count is at or below the c-th."""
    scale = gain * SLOPE_CYCLES * step(nominal) / FREF
    return [math.floor(scale / (pump_scale(code) - TRIM_STEP / 2) + ROUNDING) for code in range(1, TRIM_CODES)]


def tables(files):
    nominal = files[0]
    if nominal["name"] != "tt.sv":
        raise ValueError(f"the first parameter file must be tt.sv, got {nominal['name']}")
    gain = gain_centre(nominal, files[:len(CORNERS)])
    return {"files": [p["name"] for p in files], "bounds": bounds(files), "gain": gain,
            "thresholds": thresholds(nominal, gain)}


def verilog(table):
    lines = [
        "// generated by python3 model/tables.py from the model's parameter files, do not edit",
        f"// files: {', '.join('model/params/' + name for name in table['files'])}",
        "// Range checks by band and the pump trim from the slope count; model/tables.py states the rules.",
        f"// Kvco/N of the middle trim ratio: {table['gain'] / 1e6:.3f} MHz/V",
        "`timescale 1ns / 1ps",
        "",
        "module adaslope_tables #(",
        f"  parameter int WIDTH = {WIDTH}",
        ") (",
        "  input  wire  [2:0]       band,",
        "  input  wire  [WIDTH+1:0] slope_count,",
        "  output logic [WIDTH-1:0] count_low,",
        "  output logic [WIDTH-1:0] count_high,",
        "  output logic [2:0]       trim",
        ");",
        "",
    ]
    lines += [f"  localparam int SLOPE_STEP{code} = {value};" for code, value in enumerate(table["thresholds"], 1)]
    lines += [
        "",
        "  // a count below count_low or above count_high fails the band",
        "  always_comb",
        "    case (band)",
    ]
    for band, (low, high) in enumerate(table["bounds"]):
        key = "default" if band == BANDS - 1 else f"3'd{band}"
        lines.append(f"      {key}: begin count_low = WIDTH'({low}); count_high = WIDTH'({high}); end")
    lines += [
        "    endcase",
        "",
        "  // the trim code rises by one for each step that the slope count does not exceed",
        "  always_comb",
        "    trim = " + "\n         + ".join(f"3'(slope_count <= (WIDTH+2)'(SLOPE_STEP{code}))"
                                         for code in range(1, TRIM_CODES)) + ";",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="fail when the committed file differs")
    args = parser.parse_args(argv)
    text = verilog(tables(parameter_files()))
    if args.check:
        if not OUTPUT.is_file() or OUTPUT.read_text() != text:
            print(f"{OUTPUT.relative_to(ROOT)} differs from what model/tables.py writes", file=sys.stderr)
            return 1
        return 0
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
