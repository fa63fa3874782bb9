import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from spice import ROOT  # noqa: E402
from oscillator import frequencies  # noqa: E402
from modelsim import read_edges  # noqa: E402
from study import read_header  # noqa: E402

from measure.phase import phase_errors  # noqa: E402
from measure.waveform import crossings, read_table  # noqa: E402

SIM = ROOT / "build" / "signoff"
CONTROL = [0.25, 0.30, 0.35, 0.40, 0.45]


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


if __name__ == "__main__":
    what, target = sys.argv[1], Path(sys.argv[2])
    if what == "noise":
        folders = [Path(path) for path in sys.argv[3:]] or [
            SIM / "adaslope.sim.model" / "spec" / "model" / "tt"
        ]
        noise(target, folders)
    elif what == "tuning":
        folders = [Path(path).resolve() for path in sys.argv[3:]] or [SIM / "adaslope.sim.vco" / "spec" / "vco" / "tt"]
        tuning(target, folders)
    else:
        source = Path(sys.argv[3]) if len(sys.argv) > 3 else SIM / "adaslope.sim.loop" / "spec" / "loop" / "tt"
        lock(target, source)
