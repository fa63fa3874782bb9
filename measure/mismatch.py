import re
import zlib

import numpy as np

from ._check import count, number, series

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_DEVICE = re.compile(r"^\s*(N\S*)(.*)$", re.IGNORECASE)
_OFFSET = re.compile(r"\bdelvtrand\s*=", re.IGNORECASE)


def _lines(text):
    """Device lines of a netlist as (line index, subckt.device key, body, comment)."""
    if not isinstance(text, str):
        raise ValueError(f"netlist: expected text, got {type(text).__name__}")
    found = []
    subckt = None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if _SUBCKT.match(line):
            subckt = _SUBCKT.match(line).group(1).lower()
            continue
        if _ENDS.match(line):
            subckt = None
            continue
        match = _DEVICE.match(line)
        if not match:
            continue
        body, _, comment = line.partition(";")
        if len(body.split()) < 6:
            raise ValueError(f"netlist line {index + 1}: device line too short: {line.strip()!r}")
        if _OFFSET.search(body):
            raise ValueError(f"netlist line {index + 1}: {match.group(1)} already has delvtrand")
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise ValueError(f"netlist line {index + 2}: continued device lines are not handled")
        key = f"{subckt or ''}.{match.group(1).lower()}"
        found.append((index, key, body.rstrip(), comment))
    if not found:
        raise ValueError("netlist: no N device lines")
    keys = [key for _, key, _, _ in found]
    for key in keys:
        if keys.count(key) > 1:
            raise ValueError(f"netlist: device {key} appears twice")
    return lines, found


def _span(text, cell):
    """The netlist's lines and the first and last index of one subcircuit's lines."""
    if not isinstance(text, str):
        raise ValueError(f"netlist: expected text, got {type(text).__name__}")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if _SUBCKT.match(line) and _SUBCKT.match(line).group(1).lower() == cell.lower()]
    if len(starts) != 1:
        raise ValueError(f"netlist: {'no' if not starts else 'more than one'} subckt {cell}")
    for index in range(starts[0] + 1, len(lines)):
        if _SUBCKT.match(lines[index]):
            break
        if _ENDS.match(lines[index]):
            return lines, starts[0], index
    raise ValueError(f"netlist: subckt {cell} has no .ends")


def subcircuit(text, cell):
    """The lines of one subcircuit of a netlist, from its .subckt line to its .ends line."""
    lines, first, last = _span(text, cell)
    return "\n".join(lines[first:last + 1]) + "\n"


def without_subcircuit(text, cell):
    """The netlist with one subcircuit taken out."""
    lines, first, last = _span(text, cell)
    return "\n".join(lines[:first] + lines[last + 1:]) + "\n"


def devices(text):
    """Keys (subckt.device, lower case) of every N device line, in netlist order."""
    return [key for _, key, _, _ in _lines(text)[1]]


def draw(keys, seed, sigma):
    """Gaussian offset for each key, from a stream fixed by the seed and the key alone."""
    seed = count(seed, "seed")
    sigma = number(sigma, "sigma")
    if sigma <= 0:
        raise ValueError(f"sigma: must be positive, got {sigma}")
    if not keys:
        raise ValueError("draw: no devices")

    # one stream per device, so a draw does not move when devices or seeds are added or reordered
    return {
        key: float(np.random.default_rng([seed, zlib.crc32(key.encode())]).normal(0.0, sigma))
        for key in keys
    }


def parameters(keys, prefix="dvt"):
    """A deck parameter name for each key, for offsets set by alterparam."""
    if not keys:
        raise ValueError("parameters: no devices")
    return {key: prefix + "_" + re.sub(r"\W", "_", key) for key in keys}


def with_offsets(text, offsets):
    """The netlist with delvtrand added to every device line, as volts or as a parameter name.

    Note that in BSIM-CMG a positive delvtrand lowers the threshold magnitude of both nmos
    and pmos (on the kit's rvt devices at tt, +20 mV moves vth from 0.353 to 0.333 V and from
    -0.308 to -0.288 V), so a positive offset strengthens the device of either type.
    """
    lines, found = _lines(text)
    keys = {key for _, key, _, _ in found}
    missing = sorted(keys - set(offsets))
    if missing:
        raise ValueError(f"offsets: none given for {', '.join(missing[:3])}")
    unknown = sorted(set(offsets) - keys)
    if unknown:
        raise ValueError(f"offsets: no device {', '.join(unknown[:3])} in the netlist")
    for index, key, body, comment in found:
        value = offsets[key]
        if isinstance(value, str):
            if not re.fullmatch(r"[A-Za-z_]\w*", value):
                raise ValueError(f"offset of {key}: {value!r} is not a parameter name")
            value = f"{{{value}}}"
        else:
            value = f"{number(value, f'offset of {key}'):.6e}"
        lines[index] = f"{body} delvtrand={value}" + (f" ;{comment}" if comment else "")
    return "\n".join(lines) + "\n"


def _groups(text, cells=None):
    """Sets of parallel unit devices: the netlist's lines, and for each set its lines and summed nfin.

    With cells, only units inside those subcircuits form sets; every other device is a set of one.
    """
    lines, found = _lines(text)
    if cells is not None:
        cells = {cell.lower() for cell in cells}
        known = {key.split(".")[0] for _, key, _, _ in found}
        unknown = sorted(cells - known)
        if unknown:
            raise ValueError(f"netlist: no devices in subcircuit {', '.join(unknown)}")
    first = {}
    for index, key, body, comment in found:
        fields = body.split()
        sizes = [at for at in range(6, len(fields)) if fields[at].lower().startswith("nfin=")]
        if len(sizes) != 1:
            raise ValueError(f"netlist line {index + 1}: {fields[0]} needs exactly one nfin")
        size = fields[sizes[0]].split("=", 1)[1]
        if not re.fullmatch(r"\d+", size) or int(size) < 1:
            raise ValueError(f"netlist line {index + 1}: {fields[0]} has nfin={size}, not a whole number")
        rest = tuple(field.lower() for at, field in enumerate(fields) if at not in (0, sizes[0]))
        group = (key.split(".")[0], rest)
        if cells is not None and group[0] not in cells:
            group = (key,)
        if group in first:
            first[group]["size"] += int(size)
            first[group]["members"].append((index, key))
        else:
            first[group] = {"fields": fields, "size": int(size), "at": sizes[0], "comment": comment,
                            "members": [(index, key)]}
    return lines, list(first.values())


def merged_units(text, cells=None):
    """The netlist with each set of parallel unit devices written as one device of their summed nfin.

    Units merge when they sit in one subcircuit with the same model, terminals and every other
    instance parameter, which with no offsets makes them the same device. The first unit keeps
    its name and place. A circuit with offsets must keep its units, so a netlist that carries
    delvtrand fails. With cells, only the units of those subcircuits merge.
    """
    lines, groups = _groups(text, cells)
    dropped = set()
    for group in groups:
        index = group["members"][0][0]
        fields = list(group["fields"])
        fields[group["at"]] = f"nfin={group['size']}"
        lines[index] = " ".join(fields) + (f" ;{group['comment']}" if group["comment"] else "")
        dropped.update(at for at, _ in group["members"][1:])
    return "\n".join(line for index, line in enumerate(lines) if index not in dropped) + "\n"


def unit_groups(text, cells=None):
    """For each device of merged_units(text, cells), keyed by its first unit, the keys of every unit it holds."""
    return {group["members"][0][1]: [key for _, key in group["members"]] for group in _groups(text, cells)[1]}


def lumped(groups, offsets):
    """Offset of each merged device as the mean of its units' offsets.

    n units of sigma s give a mean of sigma s/sqrt(n). The mean is the first-order offset of the
    units in parallel, and it leaves out the shift of a group's total current that the spread of
    its units gives in weak inversion.
    """
    missing = sorted({key for members in groups.values() for key in members} - set(offsets))
    if missing:
        raise ValueError(f"offsets: none given for {', '.join(missing[:3])}")
    return {first: float(np.mean([number(offsets[key], f"offset of {key}") for key in members]))
            for first, members in groups.items()}


def spread(values):
    """Least, greatest, mean and standard deviation of a set of figures."""
    values = series(values, "values", minimum=2)
    return {
        "min": float(values.min()),
        "max": float(values.max()),
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
    }


def farthest_from_one(ratios):
    """The key of the ratio that lies farthest from 1 on a log scale, and that ratio.

    ratios maps any keys to positive ratios; a ratio r and its inverse 1/r lie equally far.
    """
    if not isinstance(ratios, dict) or not ratios:
        raise ValueError("ratios: expected a mapping with at least one entry")
    keys = list(ratios)
    values = series([ratios[key] for key in keys], "ratios")
    if np.any(values <= 0):
        raise ValueError(f"ratios: {keys[int(np.argmax(values <= 0))]!r} is not positive")
    distances = np.abs(np.log(values))
    at = int(np.argmax(distances))
    if np.count_nonzero(distances == distances[at]) > 1:
        raise ValueError(f"ratios: more than one key lies {distances[at]:.6g} from 1, the farthest is not defined")
    return keys[at], float(values[at])
