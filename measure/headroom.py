import math
import re
from fnmatch import fnmatchcase

_PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def subcircuits(text):
    """Ports and element lines of each subcircuit in a SPICE netlist, names in lower case."""
    result = {}
    current = None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    for number, line in enumerate(lines, 1):
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            current = {"ports": ports, "elements": {}}
            result[fields[1]] = current
        elif fields[0] == ".ends":
            current = None
        elif current is not None and not fields[0].startswith("."):
            if fields[0] in current["elements"]:
                raise ValueError(f"line {number}: element {fields[0]} appears twice")
            current["elements"][fields[0]] = fields
    return result


def _instance(fields, cells, where):
    """Nodes and subcircuit of an instance line (x NAME nodes... SUBCKT params...)."""
    names = [field for field in fields[1:] if "=" not in field and field != "params:"]
    if not names:
        raise ValueError(f"{where}: instance without a subcircuit name")
    cell = names[-1]
    if cell not in cells:
        raise ValueError(f"{where}: subcircuit {cell} is not in the netlist")
    nodes = names[:-1]
    if len(nodes) != len(cells[cell]["ports"]):
        raise ValueError(f"{where}: {len(nodes)} nodes against {len(cells[cell]['ports'])} ports of {cell}")
    return cell, nodes


def _walk(cells, instances, path):
    """Subcircuit, port nets and ngspice prefix of an instance path (xvco.xring)."""
    top = {}
    for line in instances:
        fields = line.lower().split()
        top[fields[0]] = fields
    parts = path.lower().split(".")
    if parts[0] not in top:
        raise ValueError(f"{path}: no instance {parts[0]} in the bench")
    cell, nodes = _instance(top[parts[0]], cells, parts[0])
    nets = dict(zip(cells[cell]["ports"], nodes))
    prefix = parts[0]
    for name in parts[1:]:
        fields = cells[cell]["elements"].get(name)
        if fields is None or not name.startswith("x"):
            raise ValueError(f"{path}: no instance {name} in {cell}")
        child, nodes = _instance(fields, cells, f"{cell}.{name}")
        outer = [_net(nets, prefix, node) for node in nodes]
        nets = dict(zip(cells[child]["ports"], outer))
        prefix = f"{prefix}.{name}"
        cell = child
    return cell, nets, prefix


def _net(nets, prefix, node):
    if node in nets:
        return nets[node]
    return node if node == "0" else f"{prefix}.{node}"


def device(text, instances, path):
    """Drain and source nets, as ngspice names them, and the polarity of one device.

    instances holds the bench's own instance lines, and path runs from one of them to the device
    (xvco.xring.nps1_1). Polarity is +1 for an nmos and -1 for a pmos, from the model name.
    """
    cells = subcircuits(text)
    owner, _, leaf = path.lower().rpartition(".")
    if not owner:
        raise ValueError(f"{path}: a device path needs an instance and a device")
    cell, nets, prefix = _walk(cells, instances, owner)
    fields = cells[cell]["elements"].get(leaf)
    if fields is None or not leaf.startswith("n"):
        raise ValueError(f"{path}: no device {leaf} in {cell}")
    if len(fields) < 6:
        raise ValueError(f"{path}: device line too short")
    model = fields[5]
    if "pmos" in model:
        polarity = -1
    elif "nmos" in model:
        polarity = 1
    else:
        raise ValueError(f"{path}: model {model} is neither nmos nor pmos")
    return {"drain": _net(nets, prefix, fields[1]), "source": _net(nets, prefix, fields[3]), "polarity": polarity}


def expand(text, instances, patterns):
    """Device paths that each pattern names (xvco.xring.nps*); a pattern that names none fails."""
    cells = subcircuits(text)
    found = []
    for pattern in patterns:
        owner, _, leaf = pattern.lower().rpartition(".")
        cell, _, _ = _walk(cells, instances, owner)
        matches = sorted(name for name in cells[cell]["elements"] if name.startswith("n") and fnmatchcase(name, leaf))
        if not matches:
            raise ValueError(f"{pattern}: no device of {cell} matches")
        found += [f"{owner}.{name}" for name in matches]
    return found


def printed(text, names):
    """Values that ngspice's print wrote as NAME = VALUE, for exactly the names asked.

    A name that is missing, printed twice with different values or not a finite number fails.
    """
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{name}: printed value {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name}: printed value {match.group(2)!r} is not finite")
        if name in found and found[name] != value:
            raise ValueError(f"{name}: printed twice, {found[name]} and {value}")
        found[name] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise ValueError(f"{len(missing)} values not printed, first {missing[0]}")
    return found


def headroom(drain, source, vdssat, polarity):
    """Vds - Vdsat in the device's own sense (magnitudes for a pmos)."""
    if polarity not in (1, -1):
        raise ValueError(f"polarity {polarity} is neither 1 nor -1")
    if vdssat < 0:
        raise ValueError(f"vdssat {vdssat} is negative")
    return polarity * (drain - source) - vdssat


def least(values):
    """The (name, value) pair with the least value; an empty set fails."""
    if not values:
        raise ValueError("no headroom values")
    items = list(values.items())
    for name, value in items:
        if not math.isfinite(value):
            raise ValueError(f"{name}: headroom {value} is not finite")
    return min(items, key=lambda item: item[1])
