import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from spice import ROOT, wave  # noqa: E402
from oscillator import frequencies  # noqa: E402

from measure.phase import phase_errors  # noqa: E402
from measure.waveform import crossings  # noqa: E402

SIM = ROOT / "build" / "signoff"
CONTROL = [0.25, 0.30, 0.35, 0.40, 0.45]


def tuning(target, source):
    """Tuning curves of every band at tt, on the netlist of a vco bench run."""
    folder = ROOT / "build" / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    env = {
        "header": source / "header.spice",
        "netlist": source / "cells.spice",
        "folder": folder,
        "vdd": 0.7,
        "corner": "tt",
    }
    points = [(band, vc) for band in range(8) for vc in CONTROL]
    values = np.array(frequencies(env, points, "tuning")).reshape(8, len(CONTROL)) / 1e9

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in range(8):
        axes.plot(CONTROL, values[band], marker="o", markersize=3, label=f"band {band}")
    axes.axhline(7.0, color="grey", linewidth=0.6)
    axes.axhline(4.0, color="grey", linewidth=0.6)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_title("Tuning curves, tt, schematic", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


def lock(target, source):
    """Phase error and vc of a closed-loop run at tt."""
    data = source / "loop.data"
    table = wave(data, 800e-9)
    time = table["time"]
    ref = crossings(time, table["v(ref)"], 0.35, "rise")
    fb = crossings(time, table["v(fb)"], 0.35, "rise")
    edges, phase = phase_errors(ref[ref < time[-1] - 1e-9], fb)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=110)
    top.plot(1e9 * edges, 1e12 * phase, linewidth=0.8)
    top.set_ylabel("t_fb - t_ref (ps)")
    top.set_title("Lock from a 400 ps phase step, N = 28, tt, schematic", fontsize=9)
    bottom.plot(1e9 * time[::20], table["v(vc)"][::20], linewidth=0.8)
    bottom.set_ylabel("vc (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    what, target = sys.argv[1], Path(sys.argv[2])
    kind = "vco" if what == "tuning" else "loop"
    source = Path(sys.argv[3]) if len(sys.argv) > 3 else SIM / f"adaslope.sim.{kind}" / "spec" / kind / "tt"
    {"tuning": tuning, "lock": lock}[what](target, source)
