"""What a bench run cost: its CPU seconds (its own and its children's) and wall seconds.

Every bench calls track(name) at the start of its main().  When the process ends
(normally or through sys.exit), one line goes to stderr, and so to the run
folder's log under signoff:

    cost: bench lane, corner tt: 2101.4 CPU s (2080.2 user, 21.2 system), 1350.2 s wall

and, when $UNMURK_COST_LOG names a file (`.ci/run` sets it), the same figures are
appended to it as one tab-separated record:

    bench  corner  cpu_s  user_s  system_s  wall_s  run_folder

The CPU seconds are getrusage's for this process and for every child it has
waited for (ngspice, Verilator's builds, the flow's make); a child that is still
running when the bench ends is not counted.  summarise() reads such a log back
for `.ci/run` (summarise: each bench's sign-off runs, then each planted fault's
runs, which run in a copy of the project): a record that is not seven fields, or whose figures are not
finite numbers, is an error, never skipped.
"""
import atexit
import math
import os
import resource
import sys
import time

FIELDS = ("bench", "corner", "cpu_s", "user_s", "system_s", "wall_s", "run_folder")


def _usage():
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + c.ru_utime, s.ru_stime + c.ru_stime


def track(bench):
    """Report this process's cost at its exit (see the module's header)."""
    t0 = time.time()
    u0, s0 = _usage()

    def report():
        u, s = _usage()
        user, system, wall = u - u0, s - s0, time.time() - t0
        corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("UNMURK_CORNER") or "-"
        print(f"cost: bench {bench}, corner {corner}: {user + system:.1f} CPU s "
              f"({user:.1f} user, {system:.1f} system), {wall:.1f} s wall", file=sys.stderr, flush=True)
        log = os.environ.get("UNMURK_COST_LOG")
        if log:
            folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
            rec = [bench, corner, f"{user + system:.1f}", f"{user:.1f}", f"{system:.1f}", f"{wall:.1f}", folder]
            with open(log, "a") as f:
                f.write("\t".join(rec) + "\n")

    atexit.register(report)


class CostLogError(ValueError):
    pass


def read_log(path):
    """The records of a cost log: a list of dicts with FIELDS (figures as floats)."""
    out = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.rstrip("\n")
            if not line:
                continue
            parts = line.split("\t")
            if len(parts) != len(FIELDS):
                raise CostLogError(f"{path}:{n}: {len(parts)} fields, not {len(FIELDS)}: {line!r}")
            rec = dict(zip(FIELDS, parts))
            for k in ("cpu_s", "user_s", "system_s", "wall_s"):
                try:
                    v = float(rec[k])
                except ValueError:
                    raise CostLogError(f"{path}:{n}: {k} is not a number: {rec[k]!r}") from None
                if not math.isfinite(v) or v < 0:
                    raise CostLogError(f"{path}:{n}: {k} is not a finite, non-negative number: {v}")
                rec[k] = v
            out.append(rec)
    return out


def where_run(run_folder):
    """'bench' for a sign-off bench run; 'fault NAME' for a run in the copy of the project in
    which signoff plants a fault (its run folder is .../faults/NAME/run/spec/BENCH/CORNER)."""
    parts = os.path.normpath(run_folder).split(os.sep)
    for i in range(len(parts) - 2, -1, -1):
        if parts[i] == "faults" and i + 2 < len(parts) and parts[i + 2] == "run":
            return f"fault {parts[i + 1]}"
    return "bench"


def summarise(records):
    """Lines of a table: each bench's CPU seconds summed over its corners (each corner's
    figure in brackets), the benches' own runs first, then each planted fault's runs, and the
    sum of all.  Returns (lines, total CPU s)."""
    rows = {}
    for r in records:
        key = (where_run(r["run_folder"]), r["bench"])
        per = rows.setdefault(key, {})
        per[r["corner"]] = per.get(r["corner"], 0.0) + r["cpu_s"]
    lines = []
    total = 0.0
    for where, bench in sorted(rows, key=lambda k: (k[0] != "bench", k[0], k[1])):
        per = rows[(where, bench)]
        s = sum(per.values())
        total += s
        corners = ", ".join(f"{c} {v:.0f}" for c, v in sorted(per.items()))
        lines.append(f"{where:28s} {bench:12s} {s:8.0f} CPU s  ({corners})")
    lines.append(f"{'every bench run':28s} {'':12s} {total:8.0f} CPU s  ({total / 60:.1f} CPU minutes)")
    return lines, total


def main(argv):
    if len(argv) != 2:
        print("usage: python3 scripts/unmurk/cost.py COST_LOG", file=sys.stderr)
        return 2
    try:
        lines, _ = summarise(read_log(argv[1]))
    except (OSError, CostLogError) as e:
        print(f"cost: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
