import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic_output import figure, parse_run  # noqa: E402
from measure.params import read_package  # noqa: E402
from measure.window import window  # noqa: E402
from measure.search import band_tables, search, slope_count, slope_steps, trim_code  # noqa: E402
from filelist import block_models  # noqa: E402
from spice import cpu_seconds  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
FREF = 250e6
TARGET = 64

# parameter files beside the corners': the passives-high crossing, the ff fit with every band
# line 45 mV lower (a follower offset of 1.3 sigma), and tt with band 3's gain 20% short, which
# opens a gap that only the neighbour step crosses. The offset lowers the lines because band 0 at
# ff serves 4 GHz only from the fast side: 45 mV higher moved the search to band 1.
OFFSET_V = -0.045
SHORT_BAND = 3
SHORT_SCALE = 0.8

# case, parameter files it runs on, cycle bound in loop reference cycles
SEARCH_CASES = ["lock_n16", "lock_n20", "lock_n24", "lock_n28", "above_top", "below_bottom", "ring_off"]
CASES = [(name, CORNERS, 12000) for name in SEARCH_CASES] + [
    ("lock_4ghz_ff", ["ff", "passives_high"], 12000),
    ("offset_n16", ["ff_offset"], 12000),
    ("period_n28", ["tt_band3_short"], 12000),
    ("manual_trim", ["tt"], 12000),
    ("clean_lock", ["tt"], 70000),
    ("slip", ["tt"], 8000),
    ("drift", ["tt"], 8000),
    ("fb_stop", ["tt"], 8000),
    ("div_change", ["tt"], 10000),
    ("div_search", ["tt"], 12000),
    ("power_down", ["tt"], 10000),
    ("bypass", ["tt"], 10000),
    ("open_loop", ["tt"], 10000),
    ("band_override", ["tt"], 10000),
    ("registers", ["tt"], 2000),
]

INTERNAL = {"finished", "checks_failed"}
REPLAYED = set(SEARCH_CASES) | {"lock_4ghz_ff", "offset_n16", "period_n28", "clean_lock", "manual_trim"}

# divide ratio of each case that locks, for the slope count that its band line gives
RATIO = {"lock_n16": 16, "lock_n20": 20, "lock_n24": 24, "lock_n28": 28, "lock_4ghz_ff": 16, "offset_n16": 16,
         "period_n28": 28, "clean_lock": 28, "manual_trim": 28}

# four windows a side, each read as a whole count
SLOPE_TOLERANCE = 3


class BenchError(RuntimeError):
    pass


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    path.mkdir(parents=True, exist_ok=True)
    return path


def compile_sources(sources, target):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in sources]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = target.with_suffix(".log")
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"compile of {target.name} failed with {result.returncode}, see {log}")


def simulate(image, arguments, name, work):
    result = subprocess.run(
        ["vvp", "-n", str(image)] + arguments, cwd=work, capture_output=True, text=True
    )
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}, see {work / name}.log")
    if result.stderr.strip():
        raise BenchError(f"{name}: vvp wrote to stderr: {result.stderr.strip().splitlines()[0]}")
    return parse_run(result.stdout, name)


def with_band_values(text, functions, change):
    """A parameter package with the band values of the named functions replaced by change(band, value)."""
    out, inside, changed = [], False, 0
    for line in text.splitlines():
        opened = re.search(r"function automatic real (\w+)\(", line)
        if opened:
            inside = opened.group(1) in functions
        elif "endfunction" in line:
            inside = False
        match = re.fullmatch(r"(\s*)(\d+|default)(: return )([-+0-9.eE]+);", line)
        if inside and match:
            band = 7 if match.group(2) == "default" else int(match.group(2))
            value = float(match.group(4))
            new = change(band, value)
            changed += new != value
            line = f"{match.group(1)}{match.group(2)}{match.group(3)}{new:.6e};"
        out.append(line)
    if not changed:
        raise BenchError(f"no band value of {', '.join(functions)} changed")
    return "\n".join(out) + "\n"


def packages(work):
    """Every parameter file that a case runs on."""
    paths = {corner: ROOT / "model" / "params" / f"{corner}.sv" for corner in CORNERS}
    paths["passives_high"] = ROOT / "model" / "params" / "crossings" / "passives_high.sv"
    for name, path in paths.items():
        if not path.is_file():
            raise BenchError(f"no model parameter file {name} ({path})")
    derived = {
        "ff_offset": with_band_values(paths["ff"].read_text(), ("band_knee", "band_v0"),
                                      lambda band, value: value + OFFSET_V),
        "tt_band3_short": with_band_values(paths["tt"].read_text(), ("band_gain",),
                                           lambda band, value: value * SHORT_SCALE if band == SHORT_BAND else value),
    }
    for name, text in derived.items():
        paths[name] = work / f"params_{name}.sv"
        paths[name].write_text(text)
    return paths


def tap_frequency(params, band):
    return params["band_gain"][band] * (params["preset_v"] - params["band_v0"][band])


def offset_case(params, rows):
    """At 4 GHz the shifted lines must end in band 0; the bounds then say lock or cal_fail."""
    counts = {band: TARGET * tap_frequency(params, band) / (16 * FREF) for band in range(8)}
    answer = search(counts, TARGET, rows)
    if answer["band"] != 0:
        raise BenchError(f"offset case: the search ends in band {answer['band']}, not band 0")
    return [] if answer["passes"] else ["+expect_fail=1"]


def searched_band(params, rows, ratio):
    """The band that the search reaches on a parameter file's lines at a ratio."""
    counts = {band: TARGET * tap_frequency(params, band) / (ratio * FREF) for band in range(8)}
    return search(counts, TARGET, rows)["band"]


def neighbour_period(params, rows):
    """A reference period at N = 28 whose final count falls under the short band's bound and
    whose next band passes, in the middle of the range that does so."""
    low = TARGET * tap_frequency(params, SHORT_BAND) / (rows[SHORT_BAND]["low"] - 1)
    high = TARGET * tap_frequency(params, SHORT_BAND + 1) / (TARGET + 2)
    if not low < high:
        raise BenchError(f"no target between bands {SHORT_BAND} and {SHORT_BAND + 1} takes the neighbour step")
    target = (low * high) ** 0.5
    answer = search({band: TARGET * tap_frequency(params, band) / target for band in range(8)}, TARGET, rows)
    if answer["visited"][-2:] != [SHORT_BAND, SHORT_BAND + 1] or not answer["passes"]:
        raise BenchError(f"neighbour case: the search visits {answer['visited']}")
    return 28 / target * 1e9


def replay(figures, rows, steps, run, params=None, n=None, reference=FREF, key="lock"):
    """The recorded search against the tables: the bands counted, the final band and the trim."""
    counted_steps = []
    while f"counted{len(counted_steps) + 1}_band" in figures:
        index = len(counted_steps) + 1
        counted_steps.append((int(figures[f"counted{index}_band"]), figures[f"counted{index}_count"]))
    if not counted_steps:
        return [f"{run}: no search count recorded"]
    # each count in its turn: a band counted on a step and again at the end may read one count
    # apart, and the step was taken on the first
    answer = search(counted_steps, TARGET, rows)
    recorded = [band for band, _ in counted_steps]
    if "need" in answer:
        return [f"{run}: bands counted {recorded}, where the tables count band {answer['need']} next"]
    failures = []
    if answer["visited"] != recorded:
        failures.append(f"{run}: bands counted {recorded} against {answer['visited']} by the tables")
    trim = figures.get(f"{key}_trim")
    counted = figures.get(f"{key}_slope_count")
    if trim is None or counted is None:
        return failures
    expected = trim_code(steps, counted)
    if trim != expected:
        failures.append(f"{run}: trim {trim:g} against {expected} from the tables at slope count {counted:g}")
    if params is not None:
        rise = params["band_gain"][answer["band"]] * (params["preset_high_v"] - params["preset_v"])
        line = slope_count(0.0, rise, n, reference)
        if abs(counted - line) > SLOPE_TOLERANCE:
            failures.append(f"{run}: slope count {counted:g} against {line:.1f} from band {answer['band']}'s line")
    return failures


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    work = folder()
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no controller sources in rtl/")
    model = block_models()

    # one image for each parameter file, the parameter package ahead of the model
    text = (ROOT / "rtl" / "adaslope_tables.sv").read_text()
    rows, steps = band_tables(text), slope_steps(text)
    paths = packages(work)
    images = {}
    for name, path in paths.items():
        images[name] = work / f"logic_{name}.vvp"
        compile_sources([path] + model + rtl + [ROOT / "benches" / "logic_tb.sv"], images[name])
    packages_read = {name: read_package(path.read_text(), name) for name, path in paths.items()}
    period = neighbour_period(packages_read["tt_band3_short"], rows)
    arguments = {
        "offset_n16": offset_case(packages_read["ff_offset"], rows),
        "period_n28": [f"+period={period:.6f}"],
    }
    reset_image = work / "reset.vvp"
    compile_sources(rtl + [ROOT / "benches" / "reset_tb.sv"], reset_image)

    failed = 0
    cases = 0
    unreachable = 0
    for name, corners, bound in CASES:
        for corner in corners:
            run = f"{name}_{corner}"
            bottom, top = window(packages_read[corner]["vdd"])
            limits = [f"+window_bottom={bottom:.6f}", f"+window_top={top:.6f}"]
            if name == "lock_4ghz_ff":
                limits.append(f"+expect_band={searched_band(packages_read[corner], rows, 16)}")
            figures, failures = simulate(
                images[corner], [f"+case={name}", f"+bound={bound}"] + limits + arguments.get(name, []), run, work
            )
            if name in REPLAYED:
                reference = 1e9 / period if name == "period_n28" else FREF
                failures += replay(figures, rows, steps, run, packages_read[corner], RATIO.get(name), reference,
                                   "released" if name == "manual_trim" else "lock")
            cases += 1
            failed += bool(failures)
            if name == "above_top":
                unreachable += int(figure(figures, "unreachable_reported", run))
            for key, value in figures.items():
                if key not in INTERNAL:
                    print(f"{run}_{key} = {value:g}")
            for message in failures:
                print(f"failed: {run}: {message}")

    # reset test
    figures, failures = simulate(reset_image, [], "reset", work)
    cases += 1
    failed += bool(failures)
    for message in failures:
        print(f"failed: reset: {message}")
    unknown = int(figure(figures, "unknown_outputs", "reset"))

    print(f"failures = {failed}")
    print(f"cases = {cases}")
    print(f"unreachable_reported = {unreachable}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
