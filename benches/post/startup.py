"""Start-up of the whole stage (bench `startup`, design-review F4): settle_us, the worst start."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

BAND = 2e-3         # of 2 vin - D VREF, D the stage's own decision, VREF at that instant
AFTER = 20e-9       # after each p2 rise
MIN_RUN = 4         # in-band samples at least, to the window's end: 150 ns, three periods
NEVER = 99.0


def settle_time(w):
    """The first sample after which every sample is in the band, or None: out at the window's
    end, or in for fewer than MIN_RUN samples."""
    t, vres, vin, vrefp, vrefn, p2, d1, d0 = wave.need(
        w, "time", "vres", "vin", "vrefp", "vrefn", "p2", "d1", "d0")
    vdd = p2.max()
    level = 0.5 * (p2.max() + p2.min())
    times, ok = [], []
    for r in wave.edges(t, p2, level, rising=True):
        ts = r + AFTER
        if ts > t[-1]:
            break
        try:
            d = wave.code(wave.at(t, d1, ts), wave.at(t, d0, ts), vdd)
        except wave.WaveError:          # 11 is never a settled state
            times.append(ts)
            ok.append(False)
            continue
        ideal = 2 * wave.at(t, vin, ts) - d * (wave.at(t, vrefp, ts) - wave.at(t, vrefn, ts))
        times.append(ts)
        ok.append(abs(wave.at(t, vres, ts) - ideal) <= BAND)
    if not times:
        raise wave.WaveError("no p2 rise in the record")
    if not ok[-1]:
        return None
    first = len(ok) - 1
    while first > 0 and ok[first - 1]:
        first -= 1
    if len(ok) - first < MIN_RUN:
        return None
    return times[first]


def main(names):
    """names: the starts the deck ran, each in its startup_<name>.txt."""
    if not names:
        raise wave.WaveError("no start named: give the starts the deck runs")
    d = os.environ.get("SIGNOFF_DIR", ".")
    worst = 0.0
    for name in names:
        ts = settle_time(wave.read(os.path.join(d, f"startup_{name}.txt")))
        us = NEVER if ts is None else 1e6 * ts
        print(f"start {name}: {us:.3f} us")
        worst = max(worst, us)
    print(f"settle_us = {worst:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
