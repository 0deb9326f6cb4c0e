"""Plot the settle bench's run: the two full-scale residue steps (+0.5 V and -0.5 V inputs) in
the hold phase, and their error against the stretched reference on a log scale with the 0.5 mV
band. Usage: plot_settle.py RUN_FOLDER OUT.png

Reads settle_run.txt and settle_ref.txt of a `signoff sim ... settle` run folder through
benches/post/settle.py, so the final values are the very ones that the bench judges against.
Needs matplotlib (make plot-deps).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
sys.path.insert(0, HERE)
import settle  # noqa: E402
import wave  # noqa: E402
from plot_residue import netlist_of  # noqa: E402

FULL_SCALE_HOLDS = {2: "vin +0.5 V (D = +1)", 3: "vin -0.5 V (D = -1)"}


def main(folder, out):
    run = wave.read(os.path.join(folder, "settle_run.txt"))
    ref = wave.read(os.path.join(folder, "settle_ref.txt"))
    holds = settle.hold_edges(run)
    holds_ref = settle.hold_edges(ref)
    t, v = wave.need(run, "time", "vres")
    tr, vr = wave.need(ref, "time", "vres")
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(10, 4))
    for k, label in FULL_SCALE_HOLDS.items():
        r, f = holds[k]
        final = wave.at(tr, vr, holds_ref[k][0] + settle.HOLD_REF)
        tw, vw = wave.window(t, v, r - 2e-9, f)
        ax1.plot(1e9 * (tw - r), vw, label=label)
        tw, vw = wave.window(t, v, r, f - settle.BEFORE)
        ax2.semilogy(1e9 * (tw - r), 1e3 * np.maximum(np.abs(vw - final), 1e-6), label=label)
    ax1.set_xlabel("time after p2 rise (ns)")
    ax1.set_ylabel("vres (V, differential)")
    ax2.axhline(0.5, color="r", lw=0.8, ls="--", label="0.5 mV (0.05 % of full scale)")
    ax2.axvline(20, color="0.5", lw=0.8)
    ax2.set_xlabel("time after p2 rise (ns)")
    ax2.set_ylabel("|vres - final| (mV)")
    ax2.set_ylim(1e-3, 2e3)
    for ax in (ax1, ax2):
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
    fig.suptitle("tundra-stage full-scale settling: settle bench, tt, %s" % netlist_of(folder))
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_settle.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
