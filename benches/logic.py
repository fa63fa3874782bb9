import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic_output import figure, parse_run  # noqa: E402
from spice import cpu_seconds  # noqa: E402

CORNERS = ["tt", "ss", "ff"]

# case, corners whose parameter files it runs on, cycle bound in loop reference cycles
SEARCH_CASES = ["lock_n16", "lock_n20", "lock_n24", "lock_n28", "above_top", "below_bottom", "ring_off"]
CASES = [(name, CORNERS, 12000) for name in SEARCH_CASES] + [
    ("lock_4ghz_ff", ["ff"], 12000),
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


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    work = folder()
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no controller sources in rtl/")
    model = sorted((ROOT / "model").glob("*.sv"))
    if ROOT / "model" / "adaslope_core_model.sv" not in model:
        raise BenchError("model/adaslope_core_model.sv is missing")

    # one image for each parameter file, the parameter package ahead of the model
    images = {}
    for corner in CORNERS:
        images[corner] = work / f"logic_{corner}.vvp"
        params = ROOT / "model" / "params" / f"{corner}.sv"
        if not params.is_file():
            raise BenchError(f"no model parameter file for corner {corner} ({params})")
        compile_sources([params] + model + rtl + [ROOT / "benches" / "logic_tb.sv"], images[corner])
    reset_image = work / "reset.vvp"
    compile_sources(rtl + [ROOT / "benches" / "reset_tb.sv"], reset_image)

    failed = 0
    cases = 0
    unreachable = 0
    for name, corners, bound in CASES:
        for corner in corners:
            run = f"{name}_{corner}"
            figures, failures = simulate(
                images[corner], [f"+case={name}", f"+bound={bound}"], run, work
            )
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
