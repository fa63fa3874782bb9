import re
import subprocess
from pathlib import Path

import numpy as np

from blocks import band_function, params_text
from filelist import block_models
from spice import ROOT, SimulationError

from measure.phase import phase_errors

MODEL = block_models()
TESTBENCHES = Path(__file__).resolve().parent / "icarus"
FREF = 250e6
RELEASE = 2e-9


def compile_model(folder, name, params, top, sources=(), overrides=None, package_text=None):
    """Compile the model with a corner's parameter package ahead of it; returns the vvp file.

    package_text, when given, replaces the package that params_text() writes from params.
    """
    folder = Path(folder)
    package = folder / f"{name}_params.sv"
    package.write_text(params_text(params) if package_text is None else package_text)
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top, f"-I{TESTBENCHES}"]
    command += [f"-P{top}.{key}={value}" for key, value in (overrides or {}).items()]
    command += [str(package)] + [str(path) for path in MODEL] + [str(path) for path in sources]
    command.append(str(TESTBENCHES / f"{top}.sv"))
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{name}: cannot run iverilog ({error})") from error
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: iverilog exited with {result.returncode}: {result.stderr.strip()[:400]}")
    return binary


def simulate(binary, name, plusargs=(), assertions=None):
    """Run a compiled bench; a missing $finish fails the run, and so does any assertion error
    unless a list is given to collect them in."""
    binary = Path(binary)
    try:
        result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                                cwd=binary.parent)
    except OSError as error:
        raise SimulationError(f"{name}: cannot run vvp ({error})") from error
    output = result.stdout + result.stderr
    (binary.parent / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: vvp exited with {result.returncode}")
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*(ERROR|FATAL|error)", line)]
    if errors and assertions is None:
        raise SimulationError(f"{name}: {errors[0]}")
    if "$finish called" not in output:
        raise SimulationError(f"{name}: the run did not reach its $finish")
    if assertions is not None:
        assertions.extend(errors)
    return output


def read_edges(path):
    """Reference and feedback edge times from a step bench's edge file, which must reach its end line."""
    ref, fb, end = [], [], None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read ({error.strerror})") from error
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("ref", "fb", "end"):
            raise SimulationError(f"{path}: line {number} unparsed: {line!r}")
        {"ref": ref, "fb": fb}.get(fields[0], []).append(float(fields[1]))
        if fields[0] == "end":
            end = float(fields[1])
    if end is None:
        raise SimulationError(f"{path}: no end line, so the run stopped early")
    return np.array(ref), np.array(fb), end


def start_vc(params, band, vc, frequency_error, nsel):
    """The given vc, or the model's vc for the given initial frequency error at the target."""
    if frequency_error is None:
        return vc
    target = 4 * (4 + nsel) * FREF * (1 + frequency_error)
    return params["knee"][band] + (target - params["f_min"]) / params["gain"][band]


def phase_step(folder, params, band, vc, lead, frequency_error, cycles, nsel=3, name="step", trim=4):
    """Model from a preset vc with the band fixed and the reference leading the first fb edge by lead.

    Returns the reference edge times and the per-cycle phase errors (feedback minus reference)
    as measure.phase.phase_errors gives them. The run starts from start_vc().
    """
    folder = Path(folder)
    vc_start = start_vc(params, band, vc, frequency_error, nsel)
    common = {"VC_START": f"{vc_start:.9f}", "BAND": band, "NSEL": nsel, "TRIM": trim, "RELEASE": RELEASE}

    # first feedback edge without a reference
    binary = compile_model(folder, f"{name}_start", params, "step_tb",
                           overrides={**common, "STOP": RELEASE + 20e-9})
    simulate(binary, f"{name}_start", [f"+edges={folder / (name + '_start.edges')}"])
    _, fb, _ = read_edges(folder / f"{name}_start.edges")
    fb = fb[fb > RELEASE]
    if fb.size == 0:
        raise SimulationError(f"{name}: no feedback edge after the divider reset is released")

    # closed loop, reference leading
    first = fb[0] - lead
    stop = first + cycles / FREF + 1e-9
    binary = compile_model(folder, name, params, "step_tb",
                           overrides={**common, "REF_DELAY": f"{first:.15e}", "STOP": f"{stop:.15e}"})
    simulate(binary, name, [f"+edges={folder / (name + '.edges')}"])
    ref, fb, end = read_edges(folder / f"{name}.edges")
    if end < stop * (1 - 1e-9):
        raise SimulationError(f"{name}: run ended at {end:.6g} s of {stop:.6g} s")
    if ref.size < cycles:
        raise SimulationError(f"{name}: {ref.size} reference edges of {cycles}")
    return phase_errors(ref[:cycles], fb)


def controller_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "adaslope_ctrl.sv" for path in sources):
        raise SimulationError("rtl/adaslope_ctrl.sv is missing, so the model cannot run around the controller")
    return sources


def cold_start(folder, params, nsel, name, vc=0.0):
    """Reset release to lock of the model around the controller, from vc = 0 unless given."""
    folder = Path(folder)
    sources = controller_sources()
    binary = compile_model(folder, name, params, "lock_tb", sources, {"NSEL": nsel, "VC_START": f"{vc:.6f}"})
    assertions = []
    output = simulate(binary, name, assertions=assertions)
    result = {"lock": [], "preset": [], "assertions": assertions}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            result[fields[0]] = float(fields[2]) if fields[2] != "x" else None
        elif len(fields) == 4 and fields[0] in ("lock", "preset"):
            result[fields[0]].append((float(fields[2]), int(fields[1]) if fields[1] in "01" else fields[1]))
    for key in ("release", "end", "lock_end"):
        if key not in result:
            raise SimulationError(f"{name}: no {key} line in the bench output")
    return result


def heating_package(cold, hot):
    """The cold corner's parameter package with band lines that the testbench moves to the hot fit.

    The package variable heat runs from 0 (cold fit) to 1 (hot fit). Above both knees the
    frequency at any vc is the same blend of the two lines, because the knee is blended
    through gain * knee and F_MIN stays at the cold value.
    """
    text = params_text(cold)
    blend = "\n".join([
        "  // 0 at the cold fit and 1 at the hot fit, set by the testbench",
        "  real heat = 0.0;",
        "",
        f"  localparam real HOT_F_MIN = {hot['f_min']:.6e};",
        "",
        band_function("cold_gain", cold["gain"]),
        "",
        band_function("hot_gain", hot["gain"]),
        "",
        band_function("cold_knee", cold["knee"]),
        "",
        band_function("hot_knee", hot["knee"]),
        "",
        "  function automatic real band_gain(input integer band);",
        "    return (1.0 - heat) * cold_gain(band) + heat * hot_gain(band);",
        "  endfunction",
        "",
        "  function automatic real band_knee(input integer band);",
        "    return ((1.0 - heat) * cold_gain(band) * cold_knee(band) + heat * hot_gain(band) * hot_knee(band)",
        "            - heat * (HOT_F_MIN - F_MIN)) / band_gain(band);",
        "  endfunction",
    ])
    for name, values, replacement in (("band_gain", cold["gain"], blend), ("band_knee", cold["knee"], "")):
        function = band_function(name, values) + "\n\n"
        if text.count(function) != 1:
            raise SimulationError(f"parameter package: {name} not found once, so the band lines cannot be blended")
        text = text.replace(function, replacement + "\n\n" if replacement else "")
    return text


def heating(folder, cold, hot, nsel, name, ramp, settle=2e-6, dwell=4e-6):
    """Start and lock with the cold oscillator fit, then move to the hot fit over ramp (a step if 0)."""
    folder = Path(folder)
    sources = controller_sources()
    overrides = {"NSEL": nsel, "SETTLE": settle, "RAMP": ramp, "DWELL": dwell}
    binary = compile_model(folder, name, cold, "temperature_tb", sources, overrides, heating_package(cold, hot))
    assertions = []
    output = simulate(binary, name, assertions=assertions)
    result = {"assertions": assertions}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                result[fields[0]] = float(fields[2])
            except ValueError as error:
                raise SimulationError(f"{name}: unparsed line {line.strip()!r}") from error
    for key in ("release", "end", "lock_end"):
        if key not in result:
            raise SimulationError(f"{name}: no {key} line in the bench output")
    return result
