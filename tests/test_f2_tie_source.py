"""Design-review F2: a linearised hold state read about a wrong operating point must fail."""
import glob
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
    for tool in ("signoff", "ngspice", "patch", "git"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    work = tmp_path / "copy"
    copy_project(str(work))
    with open(PATCH) as f:
        subprocess.run(["patch", "-p1"], cwd=work, stdin=f, check=True, capture_output=True)
    # the check is the deck's, whatever the ota's netlist: the schematic needs no GDS, and
    # pinning 1.2 V and 27 C folds the F11 row's point into tt's, so ngspice runs once
    done = subprocess.run(["signoff", "sim", "signoff/stage.toml", "ota_ac", "--corner", "tt",
                           "--schematic", "--at", "vdd=1.2", "--at", "temp=27"],
                          cwd=work, capture_output=True, text=True, timeout=900)
    out = done.stdout + done.stderr
    logs = glob.glob(str(work / "build" / "signoff" / "stage.sim.ota_ac" / "spec" / "ota_ac" / "*"
                         / "run.log"))
    assert len(logs) == 1, f"one run of the bench, not {len(logs)}:\n{out}"
    with open(logs[0]) as f:
        text = f.read()
    assert "ERROR: operating point is" in text, "the deck did not flag the wrong tie source"
    # the clean deck gives its figure in the sign-off's own run of ota_ac
    assert "dc_gain_db=" not in out.replace(" ", ""), f"the sign-off still took a figure:\n{out}"
