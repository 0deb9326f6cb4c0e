"""Plot the loops bench's run: the hold state's differential loop gains (main loop, NMOS-cascode
booster, PMOS-cascode booster), magnitude and phase. Usage: plot_loops.py RUN_FOLDER OUT.png

Reads loop_main.txt, loop_boost_n.txt and loop_boost_p.txt (frequency, loop gain in dB, phase in
degrees: the Tian return ratio that benches/loops.sp computes) from a `signoff sim ... loops` run
folder, and marks the crossovers that the bench prints. Needs matplotlib (make plot-deps).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_residue import netlist_of  # noqa: E402

LOOPS = [("loop_main.txt", "main loop (beta from the MDAC)"),
         ("loop_boost_n.txt", "NMOS-cascode booster"),
         ("loop_boost_p.txt", "PMOS-cascode booster")]


def load(path):
    with open(path) as f:
        head = f.readline().split()
        data = np.loadtxt(f)
    if data.ndim != 2 or data.shape[1] < 3:
        raise SystemExit("%s: expected frequency, gain and phase columns" % path)
    return data[:, 0], data[:, 1], data[:, 2]


def main(folder, out):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for name, label in LOOPS:
        f, db, ph = load(os.path.join(folder, name))
        ph = np.degrees(np.unwrap(np.radians(ph)))
        ax1.semilogx(f, db, label=label)
        ax2.semilogx(f, ph, label=label)
    ax1.axhline(0, color="0.6", lw=0.8)
    ax2.axhline(-135, color="0.6", lw=0.8, ls="--")
    ax1.set_ylabel("loop gain (dB)")
    ax2.set_ylabel("phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    for ax in (ax1, ax2):
        ax.grid(True, which="both", alpha=0.3)
    ax1.legend(fontsize=8)
    fig.suptitle("tundra-stage loop gains in hold: loops bench, tt, %s" % netlist_of(folder))
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loops.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
