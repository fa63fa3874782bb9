import json
import math
import re
from pathlib import Path

_SECTION = re.compile(r"==== (.+)")
_GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group \S.*")
_ROW = re.compile(r"\S.*\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)")
_HEADER = re.compile(r"(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)")
_WORST = re.compile(r"worst slack (max|min) (-?\d+\.\d+)")
_ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
_VIOLATION = re.compile(r"violation type: \S.*")

# two-decimal slacks, so the worst of the corners and the timer's own worst agree to a rounding step
SLACK_TOLERANCE = 0.011

CHECK = {"max_delay/setup": "setup", "min_delay/hold": "hold"}
DERATE_FLAGS = {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-net_delay", "-cell_check"}


def read_text(path, what):
    """Text of one report or log of the flow, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{what}: missing report {path}")
    return path.read_text()


def sections(text, source):
    """Named sections of the corner report, which must end with its 'end' section."""
    found = {}
    name = None
    for number, line in enumerate(text.splitlines(), start=1):
        match = _SECTION.fullmatch(line.strip())
        if match:
            name = match.group(1)
            if name in found:
                raise ValueError(f"{source}: line {number}, section '{name}' is repeated")
            found[name] = []
        elif name is not None:
            found[name].append((number, line))
        elif line.strip():
            raise ValueError(f"{source}: line {number} stands before the first section: {line!r}")
    if "end" not in found:
        raise ValueError(f"{source}: no 'end' section, so the report was cut short")
    for name in ("all corners", "timing derate"):
        if name not in found:
            raise ValueError(f"{source}: no '{name}' section")
    return found


def group_slacks(lines, source):
    """Worst setup and hold slack of one corner's section, None for a check that shows no path."""
    worst = {"setup": None, "hold": None}
    check = None
    for number, line in lines:
        text = line.strip()
        if not text or _HEADER.fullmatch(text):
            continue
        group = _GROUP.fullmatch(text)
        if group:
            check = CHECK[group.group(1)]
            continue
        row = _ROW.fullmatch(text)
        if not row:
            raise ValueError(f"{source}: line {number} is not a path group's row: {line!r}")
        if check is None:
            raise ValueError(f"{source}: line {number} is a row with no path group above it")
        slack = float(row.group(3))
        if worst[check] is None or slack < worst[check]:
            worst[check] = slack
    return worst


def corner_slacks(text, source):
    """Worst setup and hold slack at each corner that the report shows timed."""
    found = sections(text, source)
    corners = {}
    for name, lines in found.items():
        if not name.startswith("corner "):
            continue
        worst = group_slacks(lines, f"{source}, {name}")
        if worst["setup"] is not None and worst["hold"] is not None:
            corners[name[len("corner "):]] = worst
    if not corners:
        raise ValueError(f"{source}: no corner shows both setup and hold paths")

    # the timer's worst over every corner must be the worst of the corner sections
    overall = {}
    for number, line in found["all corners"]:
        match = _WORST.fullmatch(line.strip())
        if match:
            overall["setup" if match.group(1) == "max" else "hold"] = float(match.group(2))
        elif line.strip():
            raise ValueError(f"{source}: line {number} is not a worst slack: {line!r}")
    for check in ("setup", "hold"):
        if check not in overall:
            raise ValueError(f"{source}: no worst {check} slack over all corners")
        least = min(worst[check] for worst in corners.values())
        if abs(least - overall[check]) > SLACK_TOLERANCE:
            raise ValueError(
                f"{source}: worst {check} slack {least:.2f} ps of the corners against "
                f"{overall[check]:.2f} ps over all corners"
            )
    return corners


def worst_over_corners(corners):
    """Least setup and least hold slack over the corners."""
    return (min(worst["setup"] for worst in corners.values()),
            min(worst["hold"] for worst in corners.values()))


def derate_lines(text, source):
    """The set_timing_derate lines that the timer wrote out, possibly none."""
    return [line for _, line in sections(text, source)["timing derate"] if line.strip()]


def derate_pct(lines, source):
    """Least early and late derate, in percent, that covers every cell and net delay of the design.

    A derate on named cells or instances covers only those, and a derate of timing checks no
    delay, so neither counts. Delays that no derate covers count as 0%.
    """
    factors = {}
    for kind in ("cell_delay", "net_delay"):
        for path in ("clock", "data"):
            for edge in ("rise", "fall"):
                for timing in ("early", "late"):
                    factors[kind, path, edge, timing] = 1.0
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0] != "set_timing_derate":
            raise ValueError(f"{source}: not a derate: {line!r}")
        flags = set()
        factor = None
        for position, token in enumerate(tokens[1:], start=1):
            if token.startswith("-") and token in DERATE_FLAGS:
                flags.add(token[1:])
                continue
            try:
                factor = float(token)
            except ValueError:
                raise ValueError(f"{source}: {token!r} in {line!r} is neither a flag nor a factor") from None
            objects = tokens[position + 1:]
            break
        if factor is None or not math.isfinite(factor):
            raise ValueError(f"{source}: no factor in {line!r}")
        timings = flags & {"early", "late"}
        if len(timings) != 1:
            raise ValueError(f"{source}: {line!r} is neither early nor late")
        if objects or "cell_check" in flags:
            continue
        timing = timings.pop()
        kinds = flags & {"cell_delay", "net_delay"} or {"cell_delay", "net_delay"}
        paths = flags & {"clock", "data"} or {"clock", "data"}
        edges = flags & {"rise", "fall"} or {"rise", "fall"}
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[kind, path, edge, timing] = factor
    margins = [(1.0 - factor if key[3] == "early" else factor - 1.0) * 100 for key, factor in factors.items()]
    return min(margins)


def route_violations(report, log, source):
    """Violations that the detailed router lists in its report, checked against its log."""
    listed = 0
    for number, line in enumerate(report.splitlines(), start=1):
        if line.startswith("violation type:"):
            if not _VIOLATION.fullmatch(line.strip()):
                raise ValueError(f"{source}: line {number} names no violation type")
            listed += 1
        elif line.strip() and not line.startswith("\t"):
            raise ValueError(f"{source}: line {number} is not part of a violation: {line!r}")
    if _ROUTER_DONE not in log:
        raise ValueError(f"{source}: the router's log does not say that detailed routing completed")
    counts = _ROUTER_COUNT.findall(log)
    if not counts:
        raise ValueError(f"{source}: the router's log gives no violation count")
    if int(counts[-1]) != listed:
        raise ValueError(f"{source}: the router's log ends at {counts[-1]} violations, its report lists {listed}")
    return listed


def core_area(metrics, source):
    """Core area in um2 from the final step's metrics."""
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise ValueError(f"{source}: not JSON ({error})") from None
    key = "finish__design__core__area"
    if not isinstance(values, dict) or key not in values:
        raise ValueError(f"{source}: no {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{source}: {key} is {value!r}")
    return float(value)


def flow_figures(reports, logs):
    """Every figure of one flow run, from its report and log folders."""
    corners_file = Path(reports) / "6_corners.rpt"
    corners_text = read_text(corners_file, "corner slack")
    corners = corner_slacks(corners_text, corners_file.name)
    setup, hold = worst_over_corners(corners)
    derate = derate_pct(derate_lines(corners_text, corners_file.name), corners_file.name)
    drc_file = Path(reports) / "5_route_drc.rpt"
    violations = route_violations(read_text(drc_file, "detailed route"),
                                  read_text(Path(logs) / "5_2_route.log", "detailed route"), drc_file.name)
    area = core_area(read_text(Path(logs) / "6_report.json", "final metrics"), "6_report.json")
    return {
        "setup_slack_ps": setup,
        "hold_slack_ps": hold,
        "corners_timed": len(corners),
        "derate_pct": derate,
        "drc_violations": violations,
        "core_area_um2": area,
    }
