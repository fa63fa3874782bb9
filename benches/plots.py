import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

from spice import ROOT, SimulationError  # noqa: E402
from oscillator import frequencies  # noqa: E402
from modelsim import FREF, compile_model, controller_sources, read_edges, simulate  # noqa: E402
from study import read_header  # noqa: E402

from measure.flow_report import core_area, read_text  # noqa: E402
from measure.phase import phase_errors  # noqa: E402
from measure.waveform import crossings, read_table  # noqa: E402

SIM = ROOT / "build" / "signoff"
PLOTS = ROOT / "build" / "plots"
CONTROL = [0.25, 0.30, 0.35, 0.40, 0.45]

STATES = ("OFF", "BIAS", "PRESET", "SEARCH", "CLOSE", "TRACK", "FAIL", "SLOPE")
FLOW_RESULT = Path("orfs") / "results" / "asap7" / "adaslope_ctrl" / "base"
FLOW_LOGS = Path("orfs") / "logs" / "asap7" / "adaslope_ctrl" / "base"

# asap7 routing layers as GDS layer numbers, datatype 0
METALS = {"M2": (20, "tab:blue"), "M3": (30, "tab:red"), "M4": (40, "tab:green"), "M5": (50, "tab:orange"),
          "M6": (60, "tab:purple")}
FILLS = ("FILLER", "DECAP", "TAPCELL")


def tuning(target, sources):
    """Tuning curves of every band, one panel for each vco bench run, on that run's netlist."""
    curves = []
    for source in sources:
        header = read_header(source / "header.spice")
        corner = header["corner"]
        folder = ROOT / "build" / "plots" / f"tuning-{source.name}"
        folder.mkdir(parents=True, exist_ok=True)
        env = {
            "header": source / "header.spice",
            "netlist": source / "cells.spice",
            "folder": folder,
            "vdd": header["params"]["vdd"],
            "corner": corner,
        }
        points = [(band, vc) for band in range(8) for vc in CONTROL]
        values = np.array(frequencies(env, points, "tuning")).reshape(8, len(CONTROL)) / 1e9
        curves.append((corner, values))
    draw_tuning(target, curves)


def draw_tuning(target, curves):
    figure, axes = plt.subplots(1, len(curves), sharey=True, figsize=(2.3 * len(curves) + 0.7, 3.2), dpi=100)
    for axis, (corner, values) in zip(np.atleast_1d(axes), curves):
        for band in range(8):
            axis.plot(CONTROL, values[band], marker="o", markersize=2, linewidth=0.8, label=f"band {band}")
        axis.axhline(7.0, color="grey", linewidth=0.6)
        axis.axhline(4.0, color="grey", linewidth=0.6)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vc (V)")
    np.atleast_1d(axes)[0].set_ylabel("output frequency (GHz)")
    np.atleast_1d(axes)[0].legend(fontsize=6, ncol=2, loc="upper left")
    names = ", ".join(corner for corner, _ in curves)
    figure.suptitle(f"Tuning curves, schematic, on the netlists of signoff sim vco --corner {names}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def lock(target, source):
    """Phase error of a closed-loop run at tt against the model from the same start, and vc."""
    table = read_table(source / "loop.data")
    time = table["time"]
    ref = crossings(time, table["v(ref)"], 0.35, "rise")
    fb = crossings(time, table["v(fb)"], 0.35, "rise")
    edges, phase = phase_errors(ref[ref < time[-1] - 1e-9], fb)
    model_ref, model_fb, _ = read_edges(source / "step.edges")
    model_edges, model_phase = phase_errors(model_ref, model_fb)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=110)
    top.plot(1e9 * edges, 1e12 * phase, linewidth=0.8, label="transistors")
    top.plot(1e9 * (model_edges - model_edges[0] + edges[0]), 1e12 * model_phase, linewidth=0.8,
             linestyle="--", label="model")
    top.set_ylabel("t_fb - t_ref (ps)")
    top.set_title("Lock from a 400 ps phase step, N = 28, tt", fontsize=9)
    top.legend(fontsize=7)
    bottom.plot(1e9 * time[::20], table["v(vc)"][::20], linewidth=0.8)
    bottom.set_ylabel("vc (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target)


def read_trace(path):
    """Release time, per-cycle columns and end time of a trace bench's file, which must reach its end line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read ({error.strerror})") from error
    release, end, rows = None, None, []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            if end is not None or not fields:
                raise ValueError
            if fields[0] == "release" and len(fields) == 2 and number == 1:
                release = float(fields[1])
            elif fields[0] == "cycle" and len(fields) == 10 and release is not None:
                if fields[3] not in STATES or any(bit not in ("0", "1") for bit in fields[5:9]):
                    raise ValueError
                rows.append((float(fields[1]), float(fields[2]), fields[3], int(fields[4]),
                             *(int(bit) for bit in fields[5:9]), float(fields[9])))
            elif fields[0] == "end" and len(fields) == 3 and release is not None:
                end = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise SimulationError(f"{path}: line {number} unparsed: {line!r}") from None
    if release is None:
        raise SimulationError(f"{path}: no release line, so the bench did not start")
    if not rows:
        raise SimulationError(f"{path}: no cycle lines")
    if end is None:
        raise SimulationError(f"{path}: no end line, so the run stopped early")

    columns = list(zip(*rows))
    trace = {"release": release, "end": end, "state": list(columns[2])}
    for index, name in ((0, "time"), (1, "vc"), (8, "frequency")):
        trace[name] = np.array(columns[index], dtype=float)
    for index, name in ((3, "band"), (4, "preset"), (5, "slope"), (6, "lock"), (7, "done")):
        trace[name] = np.array(columns[index], dtype=int)
    if not (np.all(np.isfinite(trace["vc"])) and np.all(np.isfinite(trace["frequency"]))):
        raise SimulationError(f"{path}: vc or frequency is not a number")
    if trace["time"][0] < release or np.any(np.diff(trace["time"]) <= 0) or end < trace["time"][-1]:
        raise SimulationError(f"{path}: cycle times do not rise from the release to the end")
    return trace


def phases(trace):
    """Spans of the sequencer as (name, first time, time after the last cycle), with the slope
    count split at the raise of the tie and CLOSE taken into TRACK."""
    names = []
    for state, slope in zip(trace["state"], trace["slope"]):
        if state == "SLOPE":
            names.append("SLOPE, tie raised" if slope else "SLOPE")
        else:
            names.append("TRACK" if state == "CLOSE" else state)
    time = trace["time"]
    stops = np.append(time[1:], trace["end"])
    spans = []
    for index, name in enumerate(names):
        if spans and spans[-1][0] == name:
            spans[-1][2] = stops[index]
        else:
            spans.append([name, time[index], stops[index]])
    return [tuple(span) for span in spans]


def lock_time(trace):
    """Time of the first cycle with lock high, None if it never rises."""
    high = np.flatnonzero(trace["lock"])
    return trace["time"][high[0]] if high.size else None


def reset(target, package=ROOT / "model" / "params" / "tt.sv", nsel=3):
    """Cold start of the model around the controller from vc = 0, one trace line a reference cycle."""
    folder = PLOTS / "lock-from-reset"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "trace.txt"
    path.unlink(missing_ok=True)
    binary = compile_model(folder, "trace", None, "trace_tb", controller_sources(), {"NSEL": nsel, "VC_START": "0.0"},
                           package.read_text())
    simulate(binary, "trace", [f"+trace={path}"])
    trace = read_trace(path)
    if lock_time(trace) is None:
        raise SimulationError(f"{path}: lock never rose by {trace['end']:.3g} s")
    draw_reset(target, trace, 4 * (4 + nsel), package.relative_to(ROOT))


def draw_reset(target, trace, ratio, package):
    release = trace["release"]
    time = 1e6 * (trace["time"] - release)
    locked = 1e6 * (lock_time(trace) - release)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.8), dpi=100,
                                         gridspec_kw={"height_ratios": [3, 2]})

    # sequencer spans
    for index, (name, start, stop) in enumerate(phases(trace)):
        start, stop = 1e6 * (start - release), 1e6 * (stop - release)
        for axis in (top, bottom):
            axis.axvspan(start, stop, color="0.92" if index % 2 else "0.98", linewidth=0)
        if stop - start > 0.05:
            top.text(0.5 * (start + stop), 0.02, name, rotation=90, fontsize=7, ha="center", va="bottom",
                     transform=top.get_xaxis_transform())
    for axis in (top, bottom):
        axis.axvline(locked, color="tab:red", linewidth=0.8)
    top.text(locked, 0.98, " lock", color="tab:red", fontsize=7, va="top", transform=top.get_xaxis_transform())

    top.plot(time, trace["vc"], linewidth=0.9, color="black")
    top.set_ylabel("vc (V)")
    top.set_ylim(bottom=-0.02)
    top.set_title(f"Lock from reset release, N = {ratio} ({ratio * FREF / 1e9:g} GHz), real-number model with the "
                  f"controller RTL,\n"
                  f"parameters of {package}, vc from 0 V", fontsize=9)

    # band trials and the count windows of the search and the slope count
    bottom.step(time, trace["frequency"] / 1e9, where="post", linewidth=0.9, color="tab:blue", label="output")
    bottom.axhline(ratio * FREF / 1e9, color="grey", linewidth=0.6, linestyle="--", label="target")
    changes = np.flatnonzero(np.diff(trace["band"])) + 1
    for index in np.concatenate(([0], changes)):
        bottom.text(time[index], trace["frequency"][index] / 1e9, f" band {trace['band'][index]}", fontsize=6,
                    va="bottom")
    counting = np.isin(trace["state"], ("SEARCH", "SLOPE")) & (trace["done"] == 1)
    bottom.plot(time[counting], np.full(counting.sum(), 0.97), linestyle="none", marker="|", markersize=6,
                color="black", transform=bottom.get_xaxis_transform(), label="count ends")
    bottom.legend(fontsize=6, loc="lower right")
    bottom.set_ylim(0, 1.25 * trace["frequency"].max() / 1e9)
    bottom.set_ylabel("output frequency (GHz)")
    bottom.set_xlabel("time from reset release (us)")
    bottom.set_xlim(time[0], 1e6 * (trace["end"] - release))
    figure.tight_layout()
    figure.savefig(target)


def layout(target, source):
    """Routed controller from the flow bench's run folder, the GDS drawn with its cells and routing."""
    # imported here, so that the other plots run without KLayout
    import klayout.db

    gds = source / FLOW_RESULT / "6_final.gds"
    if not gds.is_file():
        raise ValueError(f"no routed layout {gds}, so the flow bench did not finish")
    area = core_area(read_text(source / FLOW_LOGS / "6_report.json", "final metrics"), "6_report.json")
    design = klayout.db.Layout()
    design.read(str(gds))
    top = design.top_cell()
    scale = design.dbu

    def polygons(layer):
        index = design.find_layer(layer, 0)
        if index is None:
            return []
        region = klayout.db.Region(top.begin_shapes_rec(index)).merged()
        return [[(scale * point.x, scale * point.y) for point in polygon.to_simple_polygon().each_point()]
                for polygon in region.each()]

    # placed cells, vias left out
    logic, fill = [], []
    for instance in top.each_inst():
        name = instance.cell.name
        if name.startswith("VIA"):
            continue
        box = instance.dbbox()
        outline = [(box.left, box.bottom), (box.right, box.bottom), (box.right, box.top), (box.left, box.top)]
        (fill if name.startswith(FILLS) else logic).append(outline)

    figure, axis = plt.subplots(figsize=(6.8, 5.5), dpi=100)
    axis.add_collection(PolyCollection(fill, facecolor="0.95", edgecolor="none"))
    axis.add_collection(PolyCollection(logic, facecolor="0.8", edgecolor="none"))
    handles = [Patch(facecolor="0.8", label=f"logic cells ({len(logic)})"),
               Patch(facecolor="0.95", label="fill, decap and tap cells")]
    for name, (layer, color) in METALS.items():
        shapes = polygons(layer)
        axis.add_collection(PolyCollection(shapes, facecolor=color, edgecolor="none", alpha=0.45))
        handles.append(Patch(facecolor=color, alpha=0.45, label=name))

    die = top.dbbox()
    axis.set_xlim(die.left, die.right)
    axis.set_ylim(die.bottom, die.top)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axis.set_title(f"Routed logic, the controller {top.name}, stock OpenROAD flow on asap7 at tt\n"
                   f"core area {area:.1f} um2 as the flow reports it, "
                   f"die {die.width():.1f} um by {die.height():.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def spectra(path):
    """Columns of the noise budget's spectra table, by the names in its first line."""
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns against {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def noise(target, sources):
    """Output phase noise of each source at 7 GHz through the loop, one panel a corner."""
    corners = [(folder.name, spectra(folder / "noise" / "spectra.txt")) for folder in sources]
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(2.4 * len(corners) + 0.6, 3.2), dpi=110)
    for axis, (corner, table) in zip(np.atleast_1d(axes), corners):
        f = table["frequency"]
        inside = (f >= 1e5) & (f <= 1e8)
        total = np.zeros(inside.sum())
        for name, values in table.items():
            if name == "frequency":
                continue
            phase = (2 * np.pi * 7e9) ** 2 * values[inside]
            total += phase
            axis.semilogx(f[inside], 10 * np.log10(phase / 2), linewidth=0.8, label=name)
        axis.semilogx(f[inside], 10 * np.log10(total / 2), color="black", linewidth=1.0, label="total")
        axis.set_title(f"{corner}, estimate", fontsize=9)
        axis.set_xlabel("offset (Hz)")
    np.atleast_1d(axes)[0].set_ylabel("L(f) at 7 GHz (dBc/Hz)")
    np.atleast_1d(axes)[-1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    if len(argv) < 2 or argv[0] not in ("noise", "tuning", "lock", "reset", "layout"):
        raise ValueError("usage: plots.py noise|tuning|lock|reset|layout TARGET [SOURCE ...]")
    what, target = argv[0], Path(argv[1])
    if what == "noise":
        folders = [Path(path) for path in argv[2:]] or [
            SIM / "adaslope.sim.model" / "spec" / "model" / "tt"
        ]
        noise(target, folders)
    elif what == "tuning":
        folders = [Path(path).resolve() for path in argv[2:]] or [SIM / "adaslope.sim.vco" / "spec" / "vco" / "tt"]
        tuning(target, folders)
    elif what == "reset":
        reset(target)
    elif what == "layout":
        layout(target, Path(argv[2]) if len(argv) > 2 else PLOTS / "flow" / "spec" / "flow" / "tt")
    else:
        source = Path(argv[2]) if len(argv) > 2 else SIM / "adaslope.sim.loop" / "spec" / "loop" / "tt"
        lock(target, source)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
