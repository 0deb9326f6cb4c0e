"""Design-review F2: a linearised hold state read about a wrong operating point must fail.

The planted bug (tests/faults/f2_wrong_tie_source.patch) sets one tie source 10 mV off the
voltage that the transient left across Cf. The test applies it to a copy of the project and
runs the ota_ac bench at tt: the deck must print its operating-point error, and the run must
give no dc_gain figure. The clean deck is run, and must give its figure, by the sign-off itself.
"""
import os
import shutil
import subprocess


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join(ROOT, "tests", "faults", "f2_wrong_tie_source.patch")


def copy_project(dst):
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                           check=True, capture_output=True, text=True).stdout.split()
    for f in files:
        if not os.path.isfile(os.path.join(ROOT, f)):
            continue
        os.makedirs(os.path.join(dst, os.path.dirname(f)), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, f), os.path.join(dst, f))


def test_wrong_tie_source_fails_the_deck(tmp_path):
    for tool in ("signoff", "ngspice", "patch", "git", "make", "klayout"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    work = tmp_path / "copy"
    copy_project(str(work))
    with open(PATCH) as f:
        subprocess.run(["patch", "-p1"], cwd=work, stdin=f, check=True, capture_output=True)
    # the stage benches simulate the drawn ota: build its GDS in the copy (build/ is not copied)
    subprocess.run(["make", "layout"], cwd=work, check=True, capture_output=True, timeout=600)
    done = subprocess.run(["signoff", "sim", "signoff/stage.toml", "ota_ac", "--corner", "tt"],
                          cwd=work, capture_output=True, text=True, timeout=900)
    out = done.stdout + done.stderr
    log = work / "build" / "signoff" / "stage.sim.ota_ac" / "spec" / "ota_ac" / "tt" / "run.log"
    assert log.is_file(), f"the bench did not run:\n{out}"
    text = log.read_text()
    assert "ERROR: operating point is" in text, "the deck did not flag the wrong tie source"
    assert "dc_gain_db=" not in out.replace(" ", ""), f"the sign-off still took a figure:\n{out}"
