import re

from ._check import number
from .headroom import headroom

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_MODEL = re.compile(r"^([np])mos_", re.IGNORECASE)
_PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def cell_devices(text, cell):
    """Polarity (+1 nmos, -1 pmos) and drain, gate and source nets of every N device of one subckt."""
    if not isinstance(text, str):
        raise ValueError(f"netlist: expected text, got {type(text).__name__}")
    cell = cell.lower()
    inside = False
    found = {}
    for index, line in enumerate(text.splitlines()):
        header = _SUBCKT.match(line)
        if header:
            inside = header.group(1).lower() == cell
            continue
        if _ENDS.match(line):
            inside = False
            continue
        body = line.partition(";")[0].split()
        if not inside or not body or body[0][0] not in "Nn":
            continue
        if len(body) < 6:
            raise ValueError(f"netlist line {index + 1}: device line too short: {line.strip()!r}")
        kind = _MODEL.match(body[5])
        if not kind:
            raise ValueError(f"netlist line {index + 1}: model {body[5]!r} is neither nmos nor pmos")
        name = body[0].lower()
        if name in found:
            raise ValueError(f"netlist: device {name} appears twice in {cell}")
        drain, gate, source = (net.lower() for net in body[1:4])
        found[name] = {"polarity": 1 if kind.group(1).lower() == "n" else -1,
                       "drain": drain, "gate": gate, "source": source}
    if not found:
        raise ValueError(f"netlist: no N devices in subckt {cell}")
    return found


def printed_values(text):
    """The name = value lines of an ngspice print, by lower-case name; a repeated name must agree."""
    values = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if name in values and values[name] != value:
            raise ValueError(f"print: {name} given as {values[name]} and {value}")
        values[name] = value
    return values


def margins(device, voltages, vth, vdssat):
    """Overdrive (Vgs - Vth) and headroom (Vds - Vdsat) of one device, as magnitudes for pmos.

    Node voltages come by net name and ground reads 0. The model's vth carries its sign, which
    is negative for pmos, and its vdssat is a magnitude.
    """
    def node(net):
        if net in ("0", "gnd"):
            return 0.0
        if net not in voltages:
            raise ValueError(f"no voltage for net {net}")
        return number(voltages[net], f"v({net})")

    polarity = device["polarity"]
    if polarity not in (1, -1):
        raise ValueError(f"polarity: must be 1 or -1, got {polarity!r}")
    vgs = polarity * (node(device["gate"]) - node(device["source"]))
    vth = abs(number(vth, "vth"))
    drain, source = node(device["drain"]), node(device["source"])
    return vgs - vth, headroom(drain, source, number(vdssat, "vdssat"), polarity)


def least(entries):
    """The (key, value) pair of the smallest value; entries is a non-empty mapping."""
    if not entries:
        raise ValueError("least: no entries")
    key = min(entries, key=lambda name: number(entries[name], name))
    return key, float(entries[key])
