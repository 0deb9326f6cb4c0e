"""Plot the pipeline bench's run: the spectra of the corrected 10-bit codes (after calibration)
for the tone near 1 MHz and the tone near fs/2. Usage: plot_spectrum.py RUN_FOLDER OUT.png

Reads model/codes.txt of a `signoff sim ... pipeline` run folder through benches/pipeline.py, so
the SNDR in the legend is the bench's own figure. The source is the real-number model with this
corner's block-simulated parameters, not the transistors. Needs matplotlib (make plot-deps).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import pipeline  # noqa: E402

FS = pipeline.FS


def main(folder, out):
    codes = pipeline.read_codes(os.path.join(folder, "model", "codes.txt"))
    fig, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for ax, tone, m in zip(axes, (0, 1), pipeline.TONES):
        x = codes[tone]["after"]
        n = len(x)
        s, _ = pipeline.sndr_db(x, m)
        spec = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
        dbfs = 10 * np.log10(np.maximum(spec / (n * 512.0 / 2) ** 2, 1e-20))
        f = np.arange(len(spec)) * FS / n
        ax.plot(f / 1e6, dbfs, lw=0.6)
        ax.set_title("fin %.3f MHz: SNDR %.1f dB after calibration" % (m * FS / n / 1e6, s), fontsize=9)
        ax.set_xlabel("frequency (MHz)")
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("dBFS (4096 points, no window)")
    axes[0].set_ylim(-140, 5)
    fig.suptitle("tundra-stage pipeline on the model (tt parameters from block simulations): %s"
                 % os.path.basename(os.path.normpath(folder)))
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_spectrum.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
