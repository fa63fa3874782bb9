import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filelist import choices  # noqa: E402
from measure.params import read_package  # noqa: E402
from measure.window import window  # noqa: E402

LIMITS = ROOT / "signoff" / "adaslope.limits.toml"
FILE_LIST = ROOT / "model" / "adaslope.f"
WAIVERS = ROOT / "model" / "adaslope.vlt"
TESTBENCH = ROOT / "benches" / "adaslope_tb.sv"
WORK = ROOT / "build" / "package"

RATIOS = (16, 20, 24, 28)
MODES_AT = "tt"

# 28 times 800 MHz, far above every band at the window's top
ABOVE_TOP_PERIOD = 1.25e-9
ABOVE_TOP_RATIO = 28


class BenchError(RuntimeError):
    pass


def lock_limit():
    """The lock-time row's bound in seconds."""
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("figure") == "model.lock_time_us"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise BenchError(f"{LIMITS}: expected one row of model.lock_time_us with a max, found {len(rows)}")
    return rows[0]["max"] * 1e-6


def top_frequency(path):
    """The top band's frequency at the top of the control window, in Hz."""
    package = read_package(path.read_text(), path.name)
    _, top = window(package["vdd"])
    return package["band_gain"][7] * (top - package["band_knee"][7]) + package["f_min"]


def compile_image(name, define, environment):
    image = WORK / f"adaslope_{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "adaslope_tb", "-o", str(image)]
    command += [f"-D{define}"] if define else []
    command += ["-f", str(FILE_LIST), str(TESTBENCH)]
    result = subprocess.run(command, cwd=WORK, env=environment, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"compile at {name} failed: {(result.stderr or result.stdout).strip().splitlines()[:3]}")
    return image


def simulate(image, run, arguments):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=WORK, capture_output=True, text=True)
    (WORK / f"{run}.log").write_text(result.stdout + result.stderr)
    corner = re.search(r"adaslope model: parameters of (\w+) ", result.stdout)
    finished = re.search(r"^failures = 0$", result.stdout, re.MULTILINE)
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line or "FATAL" in line]
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.e]+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or not finished or errors:
        reason = errors[0] if errors else f"vvp exited with {result.returncode} before its last check"
        return False, corner.group(1) if corner else None, figures, reason
    return True, corner.group(1) if corner else None, figures, ""


def lint(environment):
    """Verilator -Wall on the package at every choice, with the waivers and their reasons."""
    for name, (_, define) in choices().items():
        print(f"lint at {name}" + (f" with +define+{define}" if define else ""), flush=True)
        command = ["verilator", "--lint-only", "-Wall"] + ([f"+define+{define}"] if define else [])
        command += [str(WAIVERS), "-f", str(FILE_LIST), "--top-module", "adaslope"]
        if subprocess.run(command, cwd=ROOT, env=environment).returncode != 0:
            print(f"package lint: failed at {name}")
            return 1
    return 0


def main(argv):
    if argv not in ([], ["lint"]):
        raise BenchError(f"usage: package.py [lint], got {' '.join(argv)}")
    environment = dict(os.environ, ADASLOPE_HOME=str(ROOT))
    if argv == ["lint"]:
        if shutil.which("verilator") is None:
            raise BenchError("verilator is not on PATH")
        return lint(environment)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    WORK.mkdir(parents=True, exist_ok=True)
    limit = lock_limit()

    runs = []
    for name, (file, define) in choices().items():
        path = ROOT / "model" / file
        if not path.is_file():
            raise BenchError(f"no parameter file {path}")
        top = top_frequency(path)
        if ABOVE_TOP_RATIO / ABOVE_TOP_PERIOD <= top:
            raise BenchError(f"{name}: band 7 reaches {top / 1e9:.2f} GHz, above the cal_fail target")
        image = compile_image(name, define, environment)
        common = [f"+lock_limit={limit:.6e}"]
        for ratio in RATIOS:
            mode = "modes" if name == MODES_AT and ratio == 28 else "lock"
            runs.append((name, f"{name}_n{ratio}_{mode}", image, common + [f"+ratio={ratio}", f"+mode={mode}"]))
        runs.append((name, f"{name}_above_top", image,
                     common + [f"+ratio={ABOVE_TOP_RATIO}", "+mode=above_top", f"+ref_period={ABOVE_TOP_PERIOD:.6e}"]))

    failed = 0
    for name, run, image, arguments in runs:
        passed, corner, figures, reason = simulate(image, run, arguments)
        if passed and corner != name:
            passed, reason = False, f"the model ran the parameters of {corner}"
        failed += not passed
        shown = ", ".join(f"{key} {value}" for key, value in figures.items() if key != "failures")
        print(f"{run}: {'passed' if passed else 'failed: ' + reason}{', ' + shown if shown else ''}")
    print(f"package bench: {len(runs) - failed} of {len(runs)} runs passed, logs in {WORK}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ValueError, OSError) as error:
        print(f"package bench: {error}", file=sys.stderr)
        sys.exit(1)
