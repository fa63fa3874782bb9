import math
import re

_FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)")
_FAILED = "failed: "


def parse_run(text, source):
    """Figures and failed checks printed by one run of a self-checking testbench.

    Every line must be "name = number" or "failed: message". The run must end with
    "finished = 1", report no time-out, and its "checks_failed" figure must match the
    failed lines, so a lost or garbled line is an error and never a pass.
    """
    figures = {}
    failures = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith(_FAILED):
            message = line[len(_FAILED):].strip()
            if not message:
                raise ValueError(f"{source}: line {number} is a failed check with no message")
            failures.append(message)
            continue
        match = _FIGURE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{source}: line {number} is neither a figure nor a failed check: {line!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{source}: line {number}, {name}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}: line {number}, {name} is {field}")
        if name in figures:
            raise ValueError(f"{source}: line {number}, {name} is printed twice")
        figures[name] = value

    # completion
    if figures.get("timed_out", 0) != 0:
        raise ValueError(f"{source}: did not finish within its cycle bound")
    if figures.get("finished") != 1:
        raise ValueError(f"{source}: no 'finished = 1' line, so the run ended early")
    if "checks_failed" not in figures:
        raise ValueError(f"{source}: no 'checks_failed' line")
    if figures["checks_failed"] != len(failures):
        raise ValueError(
            f"{source}: checks_failed = {figures['checks_failed']:g} against "
            f"{len(failures)} failed lines"
        )
    return figures, failures


def figure(figures, name, source):
    """One named figure of a run, which must have been printed."""
    if name not in figures:
        raise ValueError(f"{source}: no '{name}' line")
    return figures[name]
