import re

BANDS = 8

_REAL = re.compile(r"^\s*localparam\s+real\s+(\w+)\s*=\s*([^;]*);", re.MULTILINE)
_FUNCTION = re.compile(r"function\s+automatic\s+real\s+(\w+)\s*\(input\s+integer\s+band\);(.*?)endfunction",
                       re.DOTALL)
_CASE = re.compile(r"^\s*(\d+|default)\s*:\s*return\s+([^;]*);", re.MULTILINE)
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

NEEDED = ("VDD", "PRESET_V", "PRESET_HIGH_V", "PUMP_VC", "PUMP_UP", "PUMP_UP_SLOPE", "PUMP_DN", "PUMP_DN_SLOPE",
          "FILTER_R", "FILTER_C1", "FILTER_C2")
FUNCTIONS = ("band_gain", "band_v0")


def _value(text, where):
    text = text.strip()
    if not _NUMBER.fullmatch(text):
        raise ValueError(f"{where}: {text!r} is not a number")
    return float(text)


def read_package(text, name="package"):
    """The real localparams (lower-case keys) and per-band functions of a model parameter package.

    The band functions come back as lists of eight values, band 0 first, under their own names.
    """
    if not isinstance(text, str):
        raise ValueError(f"{name}: expected text, got {type(text).__name__}")
    result = {"name": name}
    for key, value in _REAL.findall(text):
        if key.lower() in result:
            raise ValueError(f"{name}: {key} is declared twice")
        result[key.lower()] = _value(value, f"{name}: {key}")
    for function, body in _FUNCTION.findall(text):
        values = {}
        for key, value in _CASE.findall(body):
            band = BANDS - 1 if key == "default" else int(key)
            if band in values:
                raise ValueError(f"{name}: {function} gives band {band} twice")
            values[band] = _value(value, f"{name}: {function} band {band}")
        if sorted(values) != list(range(BANDS)):
            raise ValueError(f"{name}: {function} does not give all {BANDS} bands")
        result[function] = [values[band] for band in range(BANDS)]
    for key in NEEDED:
        if key.lower() not in result:
            raise ValueError(f"{name}: no localparam real {key}")
    for key in FUNCTIONS:
        if key not in result:
            raise ValueError(f"{name}: no function {key}")
    return result


def pump_scale(code):
    """Pump current at a trim code against code 4: 9 + trim0 + 2 trim1 + 4 trim2 fins of 13."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 8:
        raise ValueError(f"trim: {code!r} is not a code from 0 to 7")
    return (9 + code) / 13


def pump_current(params, vc, code=4):
    """Mean of the up and down currents at vc and a trim code."""
    up = params["pump_up"] + params["pump_up_slope"] * (vc - params["pump_vc"])
    down = params["pump_dn"] + params["pump_dn_slope"] * (vc - params["pump_vc"])
    return 0.5 * (up + down) * pump_scale(code)


_CONDITIONS = re.compile(r"at the (\w+) corner, ([-+\d.eE]+) V, ([-+\d.eE]+) C, rscale ([-+\d.eE]+), cscale ([-+\d.eE]+)")


def conditions(text, name="package"):
    """The corner, supply, temperature and passive scales that a package's first line states."""
    if not isinstance(text, str):
        raise ValueError(f"{name}: expected text, got {type(text).__name__}")
    first = text.splitlines()[0] if text else ""
    found = _CONDITIONS.search(first)
    if not found:
        raise ValueError(f"{name}: the first line states no conditions")
    corner, *values = found.groups()
    return {"corner": corner, **dict(zip(("vdd", "temp", "rscale", "cscale"), (_value(v, name) for v in values)))}


def matching(packages, wanted, tolerance=1e-6):
    """The name of the one package whose stated conditions are wanted's; packages maps names to text."""
    found = []
    for name, text in packages.items():
        stated = conditions(text, name)
        if stated["corner"] == wanted["corner"] and all(abs(stated[key] - float(wanted[key])) <= tolerance
                                                         for key in ("vdd", "temp", "rscale", "cscale")):
            found.append(name)
    if len(found) != 1:
        raise ValueError(f"{'no' if not found else 'more than one'} parameter package at {wanted}")
    return found[0]
