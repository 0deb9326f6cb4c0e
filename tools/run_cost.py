#!/usr/bin/env python3
"""CPU and wall time of each sign-off run, from the processes under a project folder.

    run_cost.py watch ROOT OUT.json [--every S]   poll /proc until ROOT/STOP_WATCH exists
    run_cost.py table OUT.json ROOT                each bench's runs, wall and CPU a run

watch keeps, for every process whose working folder lies under ROOT, its last-read user plus
system time (it misses at most the last poll interval of each process). table groups the
processes by run folder, ROOT/build/signoff/CONFIG/spec/BENCH/RUN/ or, for a planted fault,
.../CONFIG/faults/FAULT/run/spec/BENCH/RUN/ (a command bench's ngspice runs sit in subfolders of
its run's folder; the same folder in two copies of the project, such as a command fault's
clean and patched runs, is two runs), and prints per bench: runs, CPU a run (least and most, in
s), wall a run (from its first to its last sight) and CPU in all (min).
"""
import json
import os
import re
import sys
import time

RUN_RE = re.compile(r"/build/signoff/([^/]+)/(?:faults/([^/]+)/run/)?spec/([^/]+)/([^/]+)")


class CostError(RuntimeError):
    """A missing or garbled record."""


def watch(root, out, every=2.0):
    tck = os.sysconf("SC_CLK_TCK")
    root = os.path.realpath(root)
    seen = {}
    stop = os.path.join(root, "STOP_WATCH")
    while not os.path.exists(stop):
        now = time.time()
        for pid in os.listdir("/proc"):
            if not pid.isdigit():
                continue
            try:
                cwd = os.readlink("/proc/%s/cwd" % pid)
                if not (cwd + "/").startswith(root + "/"):
                    continue
                with open("/proc/%s/stat" % pid) as f:
                    st = f.read().rsplit(")", 1)[1].split()
                cpu = (int(st[11]) + int(st[12])) / tck
            except (OSError, IndexError, ValueError):
                continue                      # ended between listing and reading
            key = "%s:%s" % (pid, st[19])     # pid and start time: a reused pid is a new process
            r = seen.get(key)
            if r is None:
                seen[key] = [cwd, "", cpu, now, now]
            else:
                r[2] = max(r[2], cpu)
                r[4] = now
        time.sleep(every)
    with open(out, "w") as f:
        json.dump(seen, f)


def runs(seen):
    """{(config, bench, copy/run): [cpu_s, first, last]} from watch's record; copy is the
    folder that holds build/signoff."""
    if not isinstance(seen, dict) or not seen:
        raise CostError("no process in the record")
    out = {}
    for key, r in seen.items():
        if not (isinstance(r, list) and len(r) == 5):
            raise CostError("garbled entry %r" % key)
        cwd, _, cpu, first, last = r
        m = RUN_RE.search(cwd)
        if not m:
            continue
        cfg, fault, bench, run = m.groups()
        k = (cfg if fault is None else "%s fault %s" % (cfg, fault), bench,
             os.path.join(cwd[:m.start()], run))
        a = out.setdefault(k, [0.0, first, last])
        a[0] += float(cpu)
        a[1] = min(a[1], first)
        a[2] = max(a[2], last)
    if not out:
        raise CostError("no process ran in a sign-off run folder")
    return out


def table(per_run):
    """Rows per (config, bench): runs, cpu min/max a run, wall min/max a run, cpu in all (s)."""
    rows = {}
    for (cfg, bench, _), (cpu, first, last) in per_run.items():
        rows.setdefault((cfg, bench), []).append((cpu, last - first))
    out = []
    for (cfg, bench), v in sorted(rows.items()):
        cpus = [c for c, _ in v]
        walls = [w for _, w in v]
        out.append((cfg, bench, len(v), min(cpus), max(cpus), min(walls), max(walls), sum(cpus)))
    return out


def main(argv):
    if len(argv) >= 3 and argv[0] == "watch":
        every = float(argv[4]) if len(argv) >= 5 and argv[3] == "--every" else 2.0
        watch(argv[1], argv[2], every)
        return 0
    if len(argv) == 3 and argv[0] == "table":
        if not os.path.isfile(argv[1]):
            raise CostError("no record %s" % argv[1])
        with open(argv[1]) as f:
            try:
                seen = json.load(f)
            except json.JSONDecodeError as exc:
                raise CostError("%s is not a record: %s" % (argv[1], exc)) from None
        total = 0.0
        print("| config | bench | runs | CPU a run (s) | wall a run (s) | CPU in all (min) |")
        print("|---|---|---|---|---|---|")
        for cfg, bench, n, c0, c1, w0, w1, cs in table(runs(seen)):
            print("| %s | %s | %d | %.0f-%.0f | %.0f-%.0f | %.1f |" % (cfg, bench, n, c0, c1, w0, w1, cs / 60))
            total += cs
        print("runs in all: %.1f CPU-min" % (total / 60))
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CostError as exc:
        print("ERROR: run_cost: %s" % exc, file=sys.stderr)
        sys.exit(1)
