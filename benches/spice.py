import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure.mismatch import merged_units  # noqa: E402
from measure.params import matching  # noqa: E402
from measure.waveform import read_table  # noqa: E402

_FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
    r"unknown subckt|undefined parameter|could not find|can't find|unable to open|"
    r"transient op failed|op could not|no convergence",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def environment(merge=True):
    """Corner settings that signoff passes to a command bench.

    With no offsets the unit devices of a cell are one device, so a bench without mismatch runs
    them merged (about twice as fast), and a bench that adds offsets asks for the netlist as it
    stands.
    """
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    env = {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }
    if merge:
        merged = env["folder"] / "cells_merged.spice"
        merged.write_text(merged_units(env["netlist"].read_text()))
        env["netlist"] = merged
    return env


# every wire load multiplies in wire, and the loads of the ring nodes, the V-I output and the
# first divider stage also multiply in their own factor
WIRE_FACTORS = ("wire", "wire_ring", "wire_vi", "wire_tspc")


def header_params(text):
    """Names of the parameters that a corner header sets."""
    names = set()
    for line in text.splitlines():
        fields = line.split(None, 1)
        if len(fields) == 2 and fields[0].lower() == ".param":
            names.update(name.lower() for name in re.findall(r"(\w+)\s*=", fields[1]))
    return names


def preamble(env, title):
    """Title line and includes shared by every deck of a bench."""
    # a later .param overrides an earlier one in ngspice, so a wire factor that the header sets
    # (signoff sim --at wire=2) must not be set again here
    given = header_params(Path(env["header"]).read_text())
    defaults = [f"{name}=1" for name in WIRE_FACTORS if name not in given]
    lines = [
        title,
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{ROOT / "circuits" / "adaslope_core.sp"}"',
    ]
    if defaults:
        lines.append(".param " + " ".join(defaults))
    return "\n".join(lines + [""])


def controls(values):
    """Static control inputs, each driven through 1 kohm like a logic output."""
    lines = []
    for name, value in values:
        lines += [f"v{name} {name}source 0 {value}", f"r{name} {name}source {name} 1k"]
    return lines


def charge_path(wired=()):
    """PFD, pump and filter with the wire load of vc, of each net in wired and of the PFD's nets."""
    lines = [
        "xpfd ref fb en up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb preset slope trim0 trim1 trim2 vc vdd 0 chargepump",
        "xlf vc 0 loopfilter",
        "cw_vc vc 0 {2f*cscale*wire}",
    ]
    nets = list(wired) + ["ref", "fb", "up", "upb", "dn", "dnb"]
    return lines + [f"cw_{net} {net} 0 {{1f*cscale*wire}}" for net in nets]


def pump_sweep_deck(env, title, preset, states, sweep):
    """The pump alone with vc forced, one DC sweep of vc written to NAME.data for each named state.

    states maps a name to the values of the deck's own switch parameters (upon, dnon, ...),
    which start at 0, and sweep is the first, last and step of vc.
    """
    names = list(next(iter(states.values())))
    lines = [preamble(env, title)]
    lines += [".param " + " ".join(f"{name}=0" for name in names), "vsupply vdd 0 {vdd}"]
    lines += controls([
        ("up", "{upon*vdd}"), ("upb", "{(1-upon)*vdd}"),
        ("dn", "{dnon*vdd}"), ("dnb", "{(1-dnon)*vdd}"),
        ("preset", preset),
        ("slope", "{slopeon*vdd}" if "slopeon" in names else 0),
        ("trim0", 0), ("trim1", 0), ("trim2", "{vdd}"),
    ])
    lines += [
        "vvc vc 0 0.35",
        "xcp up upb dn dnb preset slope trim0 trim1 trim2 vc vdd 0 chargepump",
        ".options rshunt=1e9",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    first, last, step = sweep
    for state, values in states.items():
        lines += [f"alterparam {name}={values[name]}" for name in names]
        lines += ["reset", f"dc vvc {first} {last} {step}", f"wrdata {state}.data i(vvc)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(deck, folder, name):
    """Run one ngspice deck in batch mode; fail on any error in its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True
    )
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if _FATAL.search(line):
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return result.stdout


def wave(path, tstop, columns=None):
    """Read a wrdata table and fail unless the run reached its end time."""
    table = read_table(path, columns)
    end = table["time"][-1]
    if end < tstop * (1 - 1e-6):
        raise SimulationError(f"{path}: run stopped at {end:.6g} s of {tstop:.6g} s")
    return table


def table(path, names, rows):
    """Read a wrdata table whose header names the given columns, with exactly rows rows."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise SimulationError(f"{path}: cannot read ({error.strerror})") from error
    if not lines or lines[0] != names:
        raise SimulationError(f"{path}: header {lines[0] if lines else 'missing'}, expected {names}")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed row ({error})") from error
    if data.shape != (rows, len(names)) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: {data.shape} finite values, expected {(rows, len(names))}")
    return {name: data[:, index] for index, name in enumerate(names)}


def lines(card, voltages):
    items = [f"v({node})={value:.6e}" for node, value in dict(voltages).items()]
    return [f"{card} " + " ".join(items[at:at + 8]) for at in range(0, len(items), 8)]


def node_voltages(text):
    """Node voltages printed by print all, without branch currents or internal device nodes."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        node = words[0][2:-1] if words[0].startswith("v(") else words[0]
        if "#" in node or "branch" in node or not re.fullmatch(r"[\w.]+", node):
            continue
        found.append((node, float(words[2])))
    return found


def run_conditions():
    """The supply, temperature and passive scales that signoff runs the bench at."""
    found = {}
    for name in ("vdd", "temp", "rscale", "cscale"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        found[name] = float(value)
    return found


def conditions_package(env):
    """Text and name of the model's parameter package at the run's corner, supply, temperature and passives."""
    params = ROOT / "model" / "params"
    wanted = {"corner": env["corner"], **run_conditions()}
    paths = sorted(params.glob("*.sv")) + sorted((params / "crossings").glob("*.sv"))
    packages = {path.relative_to(params).as_posix(): path.read_text() for path in paths}
    try:
        name = matching(packages, wanted)
    except ValueError as error:
        raise SimulationError(f"model parameters: {error}, see make params and make params-crossings") from error
    return packages[name], name


def stage(text):
    """A progress line as a stage starts, appended to $ADASLOPE_STAGES when set and written to stderr."""
    path = os.environ.get("ADASLOPE_STAGES")
    if path:
        with open(path, "a") as log:
            log.write(text + "\n")
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    """User and system time of this bench and every simulator it has run."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def bench(main, name):
    """Run a bench's main and exit non-zero with a message when any step fails."""
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
