from spice import SimulationError, bench, controls, cpu_seconds, environment, preamble, run

from measure.bias import cell_devices, least, margins, printed_values
from measure.window import window

# every device whose current is copied, and the trim bit that turns a segment on; the bench runs
# each set of units merged, under its first unit's name
SOURCES = ["nsource1", "nsourcebit0", "nsourcebit1_1", "nsourcebit2_1"]
SINKS = ["nsink1", "nsinkbit0", "nsinkbit1_1", "nsinkbit2_1"]
COPIED = ["npbias1", "ncopyn1", "nnbias1"] + SOURCES + SINKS
UNIT_BITS = {name: bit for names in (SOURCES, SINKS) for bit, name in enumerate(names[1:])}

# the amplifier's load mirror holds its current with source resistors in place of overdrive
DEGENERATED = ("mirrorfoot", "outfoot")

# the source and sink segments with their switches, each judged at the end of the window where it has least room
OUTPUTS = {**{name: "top" for name in SOURCES}, "nupon": "top", **{name: "bottom" for name in SINKS}, "ndnon": "bottom"}

# the deck names every port's net as the port, and vss is ground
PORTS = {"up", "upb", "dn", "dnb", "preset", "slope", "trim0", "trim1", "trim2", "vc", "vdd"}

CODES = (0, 4, 7)
SUPPLY_CASE = (4, 0.35)


def deck(env, code, vc, steering):
    lines = [preamble(env, f"adaslope pump bias code {code} vc {vc}"), "vsupply vdd 0 {vdd}"]
    on = "{vdd}" if steering else 0
    off = 0 if steering else "{vdd}"
    bits = [("trim0", code & 1), ("trim1", code >> 1 & 1), ("trim2", code >> 2 & 1)]
    lines += controls([("up", on), ("upb", off), ("dn", on), ("dnb", off), ("preset", 0), ("slope", 0)]
                      + [(name, "{vdd}" if bit else 0) for name, bit in bits])
    lines += [
        f"vvc vc 0 {vc}",
        "xcp up upb dn dnb preset slope trim0 trim1 trim2 vc vdd 0 chargepump",
        ".options rshunt=1e9",
        "",
        ".control",
        "op",
    ]
    return lines


def operating_point(env, devices, code, vc, steering=True):
    """Node voltages and the vth, vdssat and ids of every device of the pump at one trim code and vc."""
    nets = sorted({devices[name][key] for name in devices for key in ("drain", "gate", "source")} - {"vss"})
    vectors = [f"v({net})" if net in PORTS else f"v(xcp.{net})" for net in nets]
    vectors += [f"@n.xcp.{name}[{field}]" for name in devices for field in ("vth", "vdssat", "ids")]
    lines = deck(env, code, vc, steering)
    lines += [f"print {vector}" for vector in vectors + ["i(vsupply)"]]
    lines += [".endc", ".end", ""]
    name = f"bias_code{code}_vc{round(vc * 1000)}" + ("" if steering else "_off")
    values = printed_values(run("\n".join(lines), env["folder"], name))
    missing = [vector for vector in vectors + ["i(vsupply)"] if vector.lower() not in values]
    if missing:
        raise SimulationError(f"{name}: no value printed for {', '.join(missing[:4])}")
    voltages = {net: values[vector.lower()] for net, vector in zip(nets, vectors)}
    voltages["vss"] = 0.0
    point = {"supply": -values["i(vsupply)"], "devices": {}, "voltages": voltages}
    for device in devices:
        overdrive, headroom = margins(devices[device], voltages,
                                      values[f"@n.xcp.{device}[vth]"], values[f"@n.xcp.{device}[vdssat]"])
        point["devices"][device] = {"overdrive": overdrive, "headroom": headroom,
                                    "ids": abs(values[f"@n.xcp.{device}[ids]"])}
    return point


def by_device(entries, name):
    return {key: value for key, value in entries.items() if key.startswith(name + "_code")}


def main():
    env = environment()
    devices = cell_devices(env["netlist"].read_text(), "chargepump")
    absent = [name for name in COPIED + list(OUTPUTS) if name not in devices]
    if absent:
        raise SimulationError(f"chargepump has no device {', '.join(absent)}")

    overdrive, copy_headroom, output_headroom, degeneration = {}, {}, {}, {}
    ends = dict(zip(("bottom", "top"), window(env["vdd"])))
    for code in CODES:
        for vc in ends.values():
            point = operating_point(env, devices, code, vc)
            case = f"code{code}_vc{round(vc * 1000)}"
            for net in DEGENERATED:
                degeneration[f"{net}_{case}"] = point["voltages"][net]
            for name in COPIED:
                if name in UNIT_BITS and not code >> UNIT_BITS[name] & 1:
                    continue
                values = point["devices"][name]
                overdrive[f"{name}_{case}"] = values["overdrive"]
                copy_headroom[f"{name}_{case}"] = values["headroom"]
                print(f"{name}_{case}_overdrive_v = {values['overdrive']:.4f}")
                print(f"{name}_{case}_headroom_v = {values['headroom']:.4f}")
                print(f"{name}_{case}_ua = {1e6 * values['ids']:.3f}")
            for name, end in OUTPUTS.items():
                if name in UNIT_BITS and not code >> UNIT_BITS[name] & 1:
                    continue
                values = point["devices"][name]
                print(f"{name}_{case}_headroom_v = {values['headroom']:.4f}")
                if vc == ends[end]:
                    output_headroom[f"{name}_{case}"] = values["headroom"]

    supply = operating_point(env, devices, *SUPPLY_CASE, steering=False)["supply"]
    for name in COPIED:
        print(f"{name}_overdrive_min_v = {least(by_device(overdrive, name))[1]:.4f}")
    for name in OUTPUTS:
        print(f"{name}_headroom_min_v = {least(by_device(output_headroom, name))[1]:.4f}")
    print(f"overdrive_min_v = {least(overdrive)[1]:.4f}")
    print(f"load_degeneration_min_v = {least(degeneration)[1]:.4f}")
    print(f"copy_headroom_min_v = {least(copy_headroom)[1]:.4f}")
    sources = {key: value for key, value in output_headroom.items()
               if any(key.startswith(f"{name}_code") for name in SOURCES + SINKS)}
    print(f"headroom_min_v = {least(sources)[1]:.4f}")
    print(f"supply_ua = {1e6 * supply:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    bench(main, "pump")
