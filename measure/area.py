import re

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MINIMUM_LENGTH = 20e-9
_VALUE = re.compile(r"\{?\s*([0-9.]+(?:e[+-]?\d+)?)([fpnum]?)\s*(\*\s*[a-z_]+\s*)*\}?$", re.IGNORECASE)


def _capacitance(field, where):
    match = _VALUE.match(field)
    if not match:
        raise ValueError(f"{where}: capacitor value {field!r} not understood")
    return float(match.group(1)) * _SUFFIX[match.group(2).lower()]


def cells(text):
    """Fins, capacitance and child instances of each subcircuit in a SPICE netlist.

    A fin of a device longer than the minimum counts as length / 20 nm fins, since it
    takes that many gate pitches.
    """
    result = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        head = fields[0].lower()
        where = f"line {number}"
        if head == ".subckt":
            if len(fields) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            current = {"fins": 0, "capacitance": 0.0, "children": []}
            result[fields[1]] = current
        elif head == ".ends":
            current = None
        elif current is None:
            continue
        elif head.startswith("n"):
            fins = [field for field in fields if field.lower().startswith("nfin=")]
            if len(fins) != 1 or not fins[0][5:].isdigit():
                raise ValueError(f"{where}: device {fields[0]} has no whole nfin")
            lengths = [field for field in fields if field.lower().startswith("l=")]
            match = _VALUE.match(lengths[0][2:]) if len(lengths) == 1 else None
            if not match:
                raise ValueError(f"{where}: device {fields[0]} has no length")
            length = float(match.group(1)) * _SUFFIX[match.group(2).lower()]
            current["fins"] += int(fins[0][5:]) * length / MINIMUM_LENGTH
        elif head.startswith("c"):
            # wire loads are estimates of routing, not drawn capacitors
            if not head.startswith("cw_"):
                if len(fields) < 4:
                    raise ValueError(f"{where}: capacitor {fields[0]} has no value")
                current["capacitance"] += _capacitance(fields[3], where)
        elif head.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field and field.lower() != "params:"]
            if not names:
                raise ValueError(f"{where}: instance {fields[0]} has no subcircuit name")
            current["children"].append(names[-1])
    return result


def totals(library, top):
    """Fins and capacitance of a cell and everything below it."""
    if top not in library:
        raise ValueError(f"no subcircuit {top} in the netlist")
    cell = library[top]
    fins, capacitance = cell["fins"], cell["capacitance"]
    for child in cell["children"]:
        below = totals(library, child)
        fins += below[0]
        capacitance += below[1]
    return fins, capacitance


def area_um2(fins, capacitance, per_fin_um2, per_farad_um2):
    """Area of a block from its fins and capacitance at given densities."""
    if fins < 0 or capacitance < 0 or per_fin_um2 <= 0 or per_farad_um2 <= 0:
        raise ValueError("area_um2: counts and densities must be positive")
    return fins * per_fin_um2 + capacitance * per_farad_um2
