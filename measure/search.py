import re

from ._check import count, number

REFERENCE_HZ = 250e6
WINDOW_CYCLES = 64
BANDS = 8

_LOCALPARAM = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]*);", re.MULTILINE)


def count_bounds(text):
    """Target and final-count bounds (TARGET, COUNT_LOW, COUNT_HIGH) of the sequencer's source."""
    if not isinstance(text, str):
        raise ValueError(f"sequencer: expected text, got {type(text).__name__}")
    found = {}
    for name, value in _LOCALPARAM.findall(text):
        if name in found:
            raise ValueError(f"sequencer: {name} is declared twice")
        found[name] = value.strip()
    bounds = {}
    for name in ("TARGET", "COUNT_LOW", "COUNT_HIGH"):
        if name not in found:
            raise ValueError(f"sequencer: no localparam {name}")
        if not re.fullmatch(r"\d+", found[name]):
            raise ValueError(f"sequencer: {name} = {found[name]!r} is not a plain integer")
        bounds[name.lower()] = int(found[name])
    if not bounds["count_low"] < bounds["target"] < bounds["count_high"]:
        raise ValueError(f"sequencer: bounds {bounds['count_low']} and {bounds['count_high']} "
                         f"do not enclose the target {bounds['target']}")
    return bounds


def window_count(frequency, ratio, reference=REFERENCE_HZ, cycles=WINDOW_CYCLES):
    """Feedback edges in a count window at an output frequency, as a real number."""
    frequency = number(frequency, "frequency")
    ratio = count(ratio, "ratio")
    if frequency < 0:
        raise ValueError(f"frequency: must not be negative, got {frequency}")
    return cycles * frequency / (ratio * number(reference, "reference"))


def search(counts, target):
    """Replay the sequencer's band search on the counts known so far.

    counts maps a band code to its count at the preset tap. A count above target clears the bit
    under test, and a fourth count is taken at the band that the three steps leave. When a count
    that the search needs is missing, the answer names that band under "need". Otherwise it holds
    the chosen band, the bands counted in order, and the final count.
    """
    target = number(target, "target")
    for band, value in counts.items():
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
            raise ValueError(f"counts: {band!r} is not a band code")
        number(value, f"count of band {band}")
    trial, visited = 0b100, []
    for bit in (2, 1, 0):
        if trial not in counts:
            return {"need": trial}
        visited.append(trial)
        if counts[trial] > target:
            trial &= ~(1 << bit)
        if bit:
            trial |= 1 << (bit - 1)
    if trial not in counts:
        return {"need": trial}
    visited.append(trial)
    return {"band": trial, "visited": visited, "final": float(counts[trial])}


def count_margin(final, low, high):
    """Least distance of a final count inside [low, high], in counts; negative when outside.

    A window reads the whole number below or above the real count, so a real count inside the
    bounds always passes the sequencer's check.
    """
    final = number(final, "final")
    low = number(low, "low")
    high = number(high, "high")
    if high <= low:
        raise ValueError(f"high ({high}) must lie above low ({low})")
    return min(final - low, high - final)
