import math
import re

from ._check import count, number

REFERENCE_HZ = 250e6
WINDOW_CYCLES = 64
BANDS = 8

TRIM_CODES = 8

SLOPE_CYCLES = 4 * WINDOW_CYCLES

_ROW = re.compile(
    r"^\s*(3'd(\d)|default)\s*:\s*begin\s+count_low\s*=\s*WIDTH'\((\d+)\);\s*count_high\s*=\s*WIDTH'\((\d+)\);"
    r"\s*end\s*$", re.MULTILINE)
_STEP = re.compile(r"^\s*localparam\s+int\s+SLOPE_STEP(\d+)\s*=\s*(\d+)\s*;", re.MULTILINE)
_TARGET = re.compile(r"^\s*localparam\s+int\s+TARGET\s*=\s*(\d+)\s*;", re.MULTILINE)


def target_count(text):
    """The search's target count, TARGET of the sequencer's source."""
    if not isinstance(text, str):
        raise ValueError(f"sequencer: expected text, got {type(text).__name__}")
    found = _TARGET.findall(text)
    if len(found) != 1:
        raise ValueError(f"sequencer: {'no' if not found else 'more than one'} localparam int TARGET")
    return int(found[0])


def band_tables(text, target=64):
    """Each band's count bounds from the text of rtl/adaslope_tables.sv, band 0 first."""
    if not isinstance(text, str):
        raise ValueError(f"tables: expected text, got {type(text).__name__}")
    rows = {}
    for _, code, low, high in _ROW.findall(text):
        band = BANDS - 1 if not code else int(code)
        if band in rows:
            raise ValueError(f"tables: band {band} is given twice")
        rows[band] = {"low": int(low), "high": int(high)}
    if sorted(rows) != list(range(BANDS)):
        missing = sorted(set(range(BANDS)) - set(rows))
        raise ValueError(f"tables: no row for band {missing[0] if missing else '?'}")
    for band, row in rows.items():
        if not row["low"] < target < row["high"]:
            raise ValueError(f"tables: band {band} bounds {row['low']} and {row['high']} do not enclose the target {target}")
    return [rows[band] for band in range(BANDS)]


def slope_steps(text):
    """The seven slope-count thresholds of the trim, SLOPE_STEP1 to SLOPE_STEP7, in code order."""
    if not isinstance(text, str):
        raise ValueError(f"tables: expected text, got {type(text).__name__}")
    found = {}
    for code, value in _STEP.findall(text):
        if int(code) in found:
            raise ValueError(f"tables: SLOPE_STEP{code} is given twice")
        found[int(code)] = int(value)
    if sorted(found) != list(range(1, TRIM_CODES)):
        raise ValueError(f"tables: the slope steps are not SLOPE_STEP1 to SLOPE_STEP{TRIM_CODES - 1}")
    steps = [found[code] for code in range(1, TRIM_CODES)]
    if any(later > earlier for earlier, later in zip(steps, steps[1:])):
        raise ValueError("tables: the slope steps rise with the code")
    return steps


def trim_code(steps, count):
    """The pump trim that the sequencer sets from a whole slope count."""
    count = number(count, "count")
    if len(steps) != TRIM_CODES - 1:
        raise ValueError(f"steps: expected {TRIM_CODES - 1}, got {len(steps)}")
    return sum(1 for step in steps if count <= step)


def slope_count(low, high, ratio, reference=REFERENCE_HZ):
    """The slope count of a ring that runs at low Hz at the preset tap and high Hz at the raised tap."""
    low, high = number(low, "low"), number(high, "high")
    return SLOPE_CYCLES * (high - low) / (count(ratio, "ratio") * number(reference, "reference"))


def reachable_slope_counts(low, high, ratio, reference=REFERENCE_HZ):
    """Every slope count that the sequencer can read for a ring at low Hz at the preset tap and high Hz at the raised tap.

    Four back-to-back windows telescope, so each sum is the number of feedback edges in 256 reference
    cycles: the real count rounded down or up, depending on where the windows fall against the
    edges. The slope count is the raised sum less the preset sum, so it reads every whole number from
    floor(high sum) - ceil(low sum) to ceil(high sum) - floor(low sum).
    """
    sums = [number(value, name) * SLOPE_CYCLES / (count(ratio, "ratio") * number(reference, "reference"))
            for value, name in ((low, "low"), (high, "high"))]
    if min(sums) < 0:
        raise ValueError(f"frequency: must not be negative, got {min(low, high)}")
    least = math.floor(sums[1]) - math.ceil(sums[0])
    greatest = math.ceil(sums[1]) - math.floor(sums[0])
    return list(range(least, greatest + 1))


def reachable_codes(steps, low, high, ratio, reference=REFERENCE_HZ):
    """The trim codes of every slope count that the sequencer can read, lowest first."""
    return sorted({trim_code(steps, value) for value in reachable_slope_counts(low, high, ratio, reference)})


def window_count(frequency, ratio, reference=REFERENCE_HZ, cycles=WINDOW_CYCLES):
    """Feedback edges in a count window at an output frequency, as a real number."""
    frequency = number(frequency, "frequency")
    ratio = count(ratio, "ratio")
    if frequency < 0:
        raise ValueError(f"frequency: must not be negative, got {frequency}")
    return cycles * frequency / (ratio * number(reference, "reference"))


def search(counts, target, rows=None):
    """Replay the sequencer's band search on the counts known so far.

    counts maps a band code to its count at the preset tap, or is the list of (band, count) pairs
    in the order that a run counted them, where a band counted twice gives each count in its turn.
    A count above target clears the bit under test, and a fourth count is taken at the band that
    the three steps leave. With the bands' rows (band_tables), that final count is judged against
    its band's bounds: a count under the low bound moves one band up and one over the high bound
    one band down, where that band exists, for one more count, and the band of the last count is
    kept. When a count that the search needs is missing, or an ordered count was taken at another
    band, the answer names the band that the rule counts next under "need". Otherwise it holds the
    chosen band, the bands counted in order, the final count and, with rows, whether it passes its
    band's bounds.
    """
    target = number(target, "target")
    ordered = isinstance(counts, (list, tuple))
    pairs = list(counts) if ordered else list(counts.items())
    for pair in pairs:
        if not isinstance(pair, tuple) or len(pair) != 2:
            raise ValueError(f"counts: {pair!r} is not a (band, count) pair")
        band, value = pair
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
            raise ValueError(f"counts: {band!r} is not a band code")
        number(value, f"count of band {band}")
    if rows is not None and len(rows) != BANDS:
        raise ValueError(f"rows: expected {BANDS} bands, got {len(rows)}")

    taken = []

    def count_at(band):
        """The count that the rule reads at band next, or None when it was not counted."""
        if not ordered:
            return counts.get(band)
        if len(taken) == len(pairs) or pairs[len(taken)][0] != band:
            return None
        taken.append(band)
        return pairs[len(taken) - 1][1]

    trial, visited = 0b100, []
    for bit in (2, 1, 0):
        value = count_at(trial)
        if value is None:
            return {"need": trial}
        visited.append(trial)
        if value > target:
            trial &= ~(1 << bit)
        if bit:
            trial |= 1 << (bit - 1)
    final = count_at(trial)
    if final is None:
        return {"need": trial}
    visited.append(trial)
    answer = {"band": trial, "visited": visited, "final": float(final)}
    if rows is None:
        return answer
    row = rows[trial]
    step = 1 if final < row["low"] else -1 if final > row["high"] else 0
    if step and 0 <= trial + step < BANDS:
        trial += step
        final = count_at(trial)
        if final is None:
            return {"need": trial}
        visited.append(trial)
        row = rows[trial]
        answer = {"band": trial, "visited": visited, "final": float(final)}
    answer["low"], answer["high"] = row["low"], row["high"]
    answer["passes"] = row["low"] <= final <= row["high"]
    return answer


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
