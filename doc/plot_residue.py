"""Plot the func bench's run: residue against input (16 inputs and the ideal 1.5-bit transfer)
and the residue waveform. Usage: plot_residue.py RUN_FOLDER OUT.png

Reads func_sig.txt of a `signoff sim ... func` run folder through benches/post/func.py, so the
points are the very readings that the bench judges. Needs matplotlib (make plot-deps).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import func  # noqa: E402


def netlist_of(folder):
    """'extracted ota' when the run's cells.spice holds the ota's extracted netlist (signoff
    writes it with an "extracted by" header), else 'schematic'."""
    with open(os.path.join(folder, "cells.spice")) as f:
        for line in f:
            if line.startswith("* ota, extracted by"):
                return "extracted ota, other cells schematic"
    return "schematic"


def main(folder, out):
    sig = func.load_table(os.path.join(folder, "func_sig.txt"), ["time"] + func.SIG_COLUMNS)
    rows = [r for r in func.periods(sig) if not r["forced"]]
    t = sig["time"]
    vres = sig["v(voutp)"] - sig["v(voutn)"]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(10, 4))
    x = np.linspace(-0.5, 0.5, 1001)
    d = np.where(x > 0.125, 1, np.where(x < -0.125, -1, 0))
    ax1.plot(x, 2 * x - 0.5 * d, color="0.7", label="ideal 2 vin - D VREF")
    ax1.plot([r["vin"] for r in rows], [r["vres"] for r in rows], "o", label="transistors, tt")
    ax1.set_xlabel("vin (V, differential)")
    ax1.set_ylabel("vres at p2 fall (V)")
    ax1.grid(True, alpha=0.3)
    ax1.legend(fontsize=8)
    ax2.plot(1e9 * t, vres, lw=0.8)
    ax2.set_xlabel("time (ns)")
    ax2.set_ylabel("vout p - n (V)")
    ax2.grid(True, alpha=0.3)
    fig.suptitle("tundra-stage residue: func bench, tt, %s" % netlist_of(folder))
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_residue.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
