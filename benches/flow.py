#!/usr/bin/env python3
"""Bench `flow`: unmurk_ctrl through the kit's stock OpenROAD flow on asap7, routed.

Runs OpenROAD-flow-scripts as installed ($FLOW_HOME, its asap7 platform, unchanged) on the
project's constraints beside it: flow/config.mk (the flow's settings, with the reason for
each), flow/unmurk_ctrl.sdc (clocks, derates and every port's budget) and
flow/final_corners.tcl (each corner timed on its own at the flow's final report step).
The flow reads every rtl/*.sv file through read_slang with SYNTHESIS defined, as CI's lint
and synthesis read them; it synthesises at the slow corner, places, builds the clock tree,
repairs timing at the slow and fast corners (CORNERS = slow fast), routes to the end of
detailed routing, extracts the routed logic with OpenRCX and times it.  Stages, in order,
each the flow's own make target: synth, floorplan, place, cts, grt, route, finish; the console
gets each stage's start, wall time and CPU seconds, and the flow's output goes to
flow.log in the run folder ($SIGNOFF_DIR under signoff, else build/flow/).

Prints, read from the flow's own reports and logs (scripts/unmurk/flowreport.py):
    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
        worst slack of every path end at that corner (6_corners.rpt: both clocks, the
        ports, the asynchronous reset's recovery and removal), ns
    route_violations     left after detailed routing (5_route_drc.rpt, equal to the
                         router's last count in 5_2_route.log)
    derate_pct           the smallest early or late derate of the SDC that the final
                         timing read (6_final.sdc, written by the flow), %
    period_ns            the shortest clock period of that SDC, ns
    period_core_ns       the other clock's period, ns
and, for the record, the flow's design area and utilisation (6_report.log), its cell
count, and the flow's CPU seconds (user and system of every process it ran) and wall time.

Exits non-zero, naming what failed, when a tool is missing, a stage fails, or a report is
missing, cut short or can't be read; it then prints no figure.
NUM_CORES is the processor affinity's count, at most FLOW_THREADS (3).  The flow's result
does not move with its threads (the same settings and logic gave the same four slacks to
the tenth of a ps on 8 threads in CI 8a3a3c2 and on 3 by hand), but its CPU seconds were
far apart: 4264 CPU s on CI's 8 threads beside the other benches, 2555 on 3 threads by
hand on a loaded machine (notes: the logic's flow and its cost).
"""
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)

from unmurk import flowreport as fr  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
STAGES = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")
CORNERS = ("slow", "fast")
PLATFORM, DESIGN, VARIANT = "asap7", "unmurk_ctrl", "base"


def fail(msg):
    print(f"flow: FAILED: {msg}", file=sys.stderr)
    print(f"flow: FAILED: {msg}", flush=True)
    sys.exit(1)


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    p = Path(d) if d else ROOT / "build" / "flow"
    p.mkdir(parents=True, exist_ok=True)
    return p.resolve()


# The flow's threads at most (NUM_CORES), fewer where the affinity grants fewer.
FLOW_THREADS = 3


def cores():
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 1
    return max(1, min(n, FLOW_THREADS))


def children_cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main():
    cost.track("flow")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    if not CONFIG.is_file():
        fail(f"{CONFIG} is missing")

    work = run_dir()
    if not os.environ.get("SIGNOFF_DIR"):
        print(f"flow: a run by hand, outside sign-off, in {work}", flush=True)
    for sub in ("objects", "logs", "results", "reports"):
        shutil.rmtree(work / sub, ignore_errors=True)
    env = dict(os.environ)
    env.update(UNMURK_ROOT=str(ROOT), WORK_HOME=str(work), NUM_CORES=str(cores()),
               FLOW_VARIANT=VARIANT, TMPDIR="/tmp")
    cmd = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", f"NUM_CORES={cores()}", f"FLOW_VARIANT={VARIANT}"]
    log_path = work / "flow.log"
    total_cpu0, total_t0 = children_cpu_s(), time.monotonic()
    with open(log_path, "w") as log:
        for k, stage in enumerate(STAGES, 1):
            print(f"flow: stage {k}/{len(STAGES)} {stage} starts ({cores()} threads)", flush=True)
            c0, t0 = children_cpu_s(), time.monotonic()
            r = subprocess.run(cmd + [stage], cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
            dt, dc = time.monotonic() - t0, children_cpu_s() - c0
            print(f"flow: stage {stage}: {dt:.0f} s wall, {dc:.0f} CPU s", flush=True)
            if r.returncode != 0:
                fail(f"stage {stage} exited {r.returncode} (see {log_path})")
    cpu_s, wall_s = children_cpu_s() - total_cpu0, time.monotonic() - total_t0

    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    try:
        slack = fr.read_corners(reports / "6_corners.rpt", CORNERS)
        viol = fr.read_route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        sdc = results / "6_final.sdc"
        derate = fr.read_derate_pct(sdc)
        periods = fr.read_periods(sdc)
        area, util = fr.read_design_area(logs / "6_report.log")
    except fr.ReportError as e:
        fail(str(e))
    if set(periods) != {"clk_word", "clk_core"}:
        fail(f"{sdc}: clocks {sorted(periods)}, not clk_word and clk_core")

    print(f"setup_slack_slow_ns = {slack['slow'][0]:.4f}")
    print(f"hold_slack_slow_ns = {slack['slow'][1]:.4f}")
    print(f"setup_slack_fast_ns = {slack['fast'][0]:.4f}")
    print(f"hold_slack_fast_ns = {slack['fast'][1]:.4f}")
    print(f"route_violations = {viol}")
    print(f"derate_pct = {derate:.2f}")
    print(f"period_ns = {min(periods.values()):.4f}")
    print(f"period_core_ns = {periods['clk_core']:.4f}")
    print(f"design_area_um2 = {area:.1f}")
    print(f"utilisation_pct = {util:.1f}")
    print(f"flow_cpu_s = {cpu_s:.0f}")
    print(f"flow_wall_s = {wall_s:.0f}")
    print(f"flow: run folder {work}; reports in {reports}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
