from spice import SimulationError, controls, preamble, run

from measure.bias import printed_values
from measure.mismatch import with_offsets

MARK = "pump_point"


def deck(env, netlist, points, title):
    """The pump alone with its offsets in netlist, both switches steered into a forced vc, one op for each (code, vc)."""
    lines = [preamble(dict(env, netlist=netlist), title), "vsupply vdd 0 {vdd}"]
    lines += controls([("up", "{vdd}"), ("upb", 0), ("dn", "{vdd}"), ("dnb", 0), ("preset", 0), ("slope", 0),
                       ("trim0", 0), ("trim1", 0), ("trim2", 0)])
    lines += [
        "vvc vc 0 0.35",
        "xcp up upb dn dnb preset slope trim0 trim1 trim2 vc vdd 0 chargepump",
        ".options rshunt=1e9",
        "",
        ".control",
    ]
    vdd = env["vdd"]
    for index, (code, vc) in enumerate(points):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 8:
            raise SimulationError(f"{title}: trim {code!r} is not a code from 0 to 7")
        lines += [f"alter vtrim{bit} dc={vdd * (code >> bit & 1):.6f}" for bit in range(3)]
        lines += [f"alter vvc dc={vc:.6f}", f"echo {MARK} {index}", "op",
                  "print @n.xcp.nupon[ids] @n.xcp.ndnon[ids]"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def currents(env, cell, offsets, points, name):
    """Source and sink current of the pump with one set of offsets at each (code, vc) of points.

    cell is the text of the chargepump subcircuit and offsets gives every one of its devices an
    offset in volts. Each point comes back as {"up": A, "down": A}, the currents that the source
    drives into vc and the sink draws from it.
    """
    netlist = env["folder"] / f"{name}.cells.spice"
    netlist.write_text(with_offsets(cell, offsets))
    text = run(deck(env, netlist, points, f"adaslope pump {name}"), env["folder"], name)
    parts = text.split(MARK)
    if len(parts) != len(points) + 1:
        raise SimulationError(f"{name}: {len(parts) - 1} operating points printed, expected {len(points)}")
    found = []
    for index, part in enumerate(parts[1:]):
        words = part.split(None, 1)
        if not words or words[0] != str(index):
            raise SimulationError(f"{name}: operating point {index} is out of order")
        values = printed_values(words[1] if len(words) > 1 else "")
        missing = [key for key in ("@n.xcp.nupon[ids]", "@n.xcp.ndnon[ids]") if key not in values]
        if missing:
            raise SimulationError(f"{name}: operating point {index} printed no {', '.join(missing)}")
        up, down = abs(values["@n.xcp.nupon[ids]"]), abs(values["@n.xcp.ndnon[ids]"])
        if up <= 0 or down <= 0:
            raise SimulationError(f"{name}: operating point {index} gives up {up:.4g} A and down {down:.4g} A")
        found.append({"up": up, "down": down})
    return found
