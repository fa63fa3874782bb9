import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow_report import flow_figures  # noqa: E402
from spice import cpu_seconds  # noqa: E402

PLATFORM = "asap7"
DESIGN = "adaslope_ctrl"
VARIANT = "base"

# a guard against a hang, inside the bench's 30 minutes
TIME_OUT_S = 1500


class BenchError(RuntimeError):
    pass


def folder():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    path = Path(os.environ["SIGNOFF_DIR"]).resolve()
    # the sign-off runs in build/, which git ignores; anywhere else in the tree the flow would leave files
    build = ROOT / "build"
    if (path == ROOT or ROOT in path.parents) and build not in path.parents:
        raise BenchError(f"run folder {path} lies inside the repository outside build/")
    path.mkdir(parents=True, exist_ok=True)
    return path


def main():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME ({flow_home}) holds no OpenROAD flow Makefile")
    work = folder() / "orfs"
    if work.exists():
        shutil.rmtree(work)

    environment = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "1"))
    log = work.parent / "flow.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, env=environment,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=TIME_OUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the flow did not finish in {TIME_OUT_S} s, see {log}") from None
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-5:]
        raise BenchError(f"the flow exited with {result.returncode}, see {log}:\n" + "\n".join(tail))

    part = Path(PLATFORM) / DESIGN / VARIANT
    figures = flow_figures(work / "reports" / part, work / "logs" / part)
    print(f"setup_slack_ps = {figures['setup_slack_ps']:.2f}")
    print(f"hold_slack_ps = {figures['hold_slack_ps']:.2f}")
    print(f"corners_timed = {figures['corners_timed']}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
