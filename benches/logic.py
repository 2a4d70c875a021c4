#!/usr/bin/env python3
"""Bench `logic`: the real logic (rtl/) with its loops closed around the real-number models (Verilator).

Builds benches/tb_logic.sv with the models (model/*.sv, lane_model around the
real unmurk_ctrl) and rtl/*.sv in the run folder ($SIGNOFF_DIR under signoff,
else build/logic/), then runs every case below, two at a time, each a
self-checking run of its own (what each checks is written at the top of
benches/tb_logic.sv).  The parameter sets are the committed synthetic ones
(tests/cases/params_logic*.txt, written by scripts/unmurk/caseparams.py);
noise and jitter are on, with the fixed seed SEED.  A case names the channel
record it runs on (ch8, ch12 or ch16); in params_logic_long those records
hold channels of 20, 24 and 28 dB (caseparams.LONG_LOSSES_DB), and the line
of the case gives the loss.  The DFE cases write DFE_CFG right after reset
(+dfe_cfg); params_logic and params_logic_long carry the DFE record that the
model needs for a tap (caseparams.LOGIC_DFE_STEP_V, LOGIC_DFE_SETTLE_S).

Prints one line a case (its result and every check it made), then

    failures = N           cases that failed (a check failed, or the run
                           crashed, timed out or did not end)
    cases = M              cases run
    trim_fail_flagged = F  1 only when the offset case ended in status 9 with
                           the bit of the out-of-range slicer alone and the
                           other three trims found
    dfe_no_eye_flagged = E 1 only when the DFE case whose eye does not open at
                           the floor even with the tap (dfe_no_eye) passed and
                           ended in status 12 with STATUS[14], never locked
    cpu_seconds = S        CPU seconds of the whole bench (build and runs)

Exits non-zero, naming what failed, when Verilator is missing, a parameter
set is missing, or the build fails; a failing case is counted, listed, and
is not an exit of the bench.
"""
import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)

from unmurk import rnm  # noqa: E402  (the models' file order)
from unmurk import caseparams  # noqa: E402  (the long set's losses)

TB = ROOT / "benches" / "tb_logic.sv"
CASES_DIR = ROOT / "tests" / "cases"
EXE_NAME = "tb_logic"
SEED = 1
MISSION_BITS = 1 << 20     # bits of mission mode with PRBS_ERR checked at 0
MAX_CYCLES = 400000        # core cycles a case may take to end (6.4 M bits)
RUN_TIMEOUT_S = 600        # wall-clock guard of one run
END_MARKER = "tb_logic: end"

# name, tb case, channel record (ch8, ch12, ch16), parameter set, further plusargs
CASES = [
    ("ch8", "train", 8, "params_logic.txt", ()),
    ("ch12", "train", 12, "params_logic.txt", ()),
    ("ch16", "train", 16, "params_logic.txt", ()),
    ("trim_range", "offset", 8, "params_logic_offset.txt", ()),
    ("no_lock", "nolock", 8, "params_logic.txt", ()),
    ("forced", "force", 8, "params_logic.txt", ()),
    ("prbs_errors", "errors", 8, "params_logic.txt", ()),
    # the eye shut at the lock floor: 20 dB (too narrow at V for a host's H floor of 12, written
    # to LOCK_CFG: the reset floor of 1 takes it), 24 dB (V halved)
    ("no_eye_h", "noeye", 8, "params_logic_long.txt", ("+floor=h", "+lock_cfg=000e0c0e")),
    ("no_eye_v", "noeye", 12, "params_logic_long.txt", ("+floor=v",)),
    ("lock_check_errors", "lockerr", 8, "params_logic.txt", ()),
    ("errors_drop_lock", "errdrop", 8, "params_logic.txt", ()),
    # the limit's worth of errors on each side of a window's end (counted from the entry into
    # mission): within a window of the documented length, so the lock must drop
    ("errors_straddle_window", "errstraddle", 8, "params_logic.txt", ()),
    # the one-tap DFE (DFE_CFG written right after reset): at 24 dB the CTLE alone halves V
    # (no_eye_v), with the tap searched it locks; a forced tap skips the tap search; at 28 dB
    # the eye does not open at the floor even with the tap
    ("dfe_needs_tap", "train", 12, "params_logic_long.txt", ("+dfe_cfg=00000001",)),
    ("dfe_forced", "train", 8, "params_logic.txt", ("+dfe_cfg=00000302",)),
    ("dfe_no_eye", "noeye", 16, "params_logic_long.txt", ("+dfe_cfg=00000001", "+floor=v")),
    # the adaptation's time-out (1000 cycles; 30000 in DFE mode, past the first CTLE scan):
    # status 10 in the CTLE-only mode, 15 with the tap searched
    ("adapt_timeout", "adapttmo", 8, "params_logic.txt", ("+tmo_adapt=1000", "+status=10")),
    ("dfe_adapt_timeout", "adapttmo", 12, "params_logic_long.txt",
     ("+tmo_adapt=30000", "+status=15", "+dfe_cfg=00000001")),
]
# The loss of each channel record where it is not the record's name.
LOSS_DB = {"params_logic_long.txt": dict(zip((8, 12, 16), caseparams.LONG_LOSSES_DB))}


def fail(msg):
    print(f"logic: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def cpu_children():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def cpu_self():
    ru = resource.getrusage(resource.RUSAGE_SELF)
    return ru.ru_utime + ru.ru_stime


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    p = Path(d) if d else ROOT / "build" / "logic"
    p.mkdir(parents=True, exist_ok=True)
    return p.resolve()


def sources():
    """The models and rtl/*.sv in rnm's order (without the lane's own bench), then tb_logic."""
    return rnm.sources(top=False) + [TB]


def build(folder):
    mdir = folder / "obj"
    exe = mdir / EXE_NAME
    if exe.exists():
        exe.unlink()
    try:
        src = sources()
    except RuntimeError as e:
        fail(str(e))
    if TB not in src:
        fail(f"{TB.relative_to(ROOT)} did not take the place of model/tb_lane.sv in the sources")
    cmd = ["verilator", "--binary", "--timing", "--assert", "--no-sched-zero-delay",
           "--timescale", "1ps/1fs", "-j", "2", "--top-module", "tb_logic", "-o", EXE_NAME,
           "--Mdir", str(mdir)] + [str(p) for p in src]
    r = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0 or not exe.is_file():
        msg = "\n".join(ln for ln in (r.stderr + r.stdout).splitlines() if ln.startswith("%"))
        sys.stderr.write((msg or (r.stderr + r.stdout)[-4000:])[:4000] + "\n")
        fail(f"verilator exited with {r.returncode} (log in {folder / 'build.log'})")
    return exe


def run_case(exe, folder, name, tbcase, channel, params, extra=()):
    """Run one case; returns (name, passed, checks, info, flag, message)."""
    cdir = folder / name
    cdir.mkdir(parents=True, exist_ok=True)
    args = [str(exe), f"+params={CASES_DIR / params}", f"+case={tbcase}", f"+channel={channel}",
            f"+seed={SEED}", f"+mission_bits={MISSION_BITS}", f"+max_cycles={MAX_CYCLES}"]
    args += list(extra)
    t0 = time.monotonic()
    try:
        r = subprocess.run(args, cwd=cdir, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return name, False, [], [], None, f"no end within {RUN_TIMEOUT_S} s"
    out = r.stdout + r.stderr
    (cdir / "run.log").write_text(" ".join(args) + "\n" + out)
    wall = time.monotonic() - t0
    checks = [ln[len("CHECK "):] for ln in r.stdout.splitlines() if ln.startswith("CHECK ")]
    info = [ln[len("INFO "):] for ln in r.stdout.splitlines() if ln.startswith("INFO ")]
    flags = [ln.split() for ln in r.stdout.splitlines()
             if ln.startswith("FLAG trim_fail ") or ln.startswith("FLAG no_eye ")]
    flag = int(flags[-1][2]) if flags and len(flags[-1]) == 3 and flags[-1][2] in ("0", "1") else None
    results = [ln.split() for ln in r.stdout.splitlines() if ln.startswith("RESULT ")]
    if r.returncode != 0:
        tail = [ln for ln in out.splitlines() if "rror" in ln or "atal" in ln][-3:]
        return name, False, checks, info, flag, (f"the run exited with {r.returncode}: "
                                                 + " | ".join(tail))
    if END_MARKER not in r.stdout.splitlines():
        return name, False, checks, info, flag, "the run did not print its end marker"
    if len(results) != 1 or len(results[0]) != 3 or results[0][1] != tbcase or \
            results[0][2] not in ("pass", "fail"):
        return name, False, checks, info, flag, "no single RESULT line"
    if not checks:
        return name, False, checks, info, flag, "the run made no check"
    bad = [c for c in checks if re.match(r"\S+ FAIL:", c)]
    passed = results[0][2] == "pass" and not bad
    return name, passed, checks, info, flag, f"{wall:.1f} s wall"


def main():
    tools.need('logic', ['verilator', 'make', 'c++|g++|clang++'])
    cost.track("logic")
    c0 = cpu_children() + cpu_self()
    for _, _, _, params, _ in CASES:
        if not (CASES_DIR / params).is_file():
            fail(f"parameter set {CASES_DIR / params} is missing "
                 "(python3 scripts/unmurk/caseparams.py tests/cases writes it)")
    if not TB.is_file():
        fail(f"{TB} is missing")
    folder = run_dir()
    exe = build(folder)
    c_build = cpu_children() + cpu_self() - c0
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futs = [pool.submit(run_case, exe, folder, *c) for c in CASES]
        for f in futs:
            results.append(f.result())
    failures = 0
    flagged = 0
    dfe_flagged = 0
    for (name, tbcase, channel, params, _), (rname, passed, checks, info, flag, msg) in \
            zip(CASES, results):
        if not passed:
            failures += 1
        if tbcase == "offset" and passed and flag == 1:
            flagged = 1
        if name == "dfe_no_eye" and passed and flag == 1:
            dfe_flagged = 1
        what = "; ".join(c.split(" ", 1)[1] for c in checks) or "(no check)"
        loss = LOSS_DB.get(params, {}).get(channel, channel)
        print(f"case {name} ({tbcase}, ch{channel} record, {loss:g} dB, {params}): "
              f"{'pass' if passed else 'FAIL'} [{msg}]: {what}")
        for ln in info:
            print(f"  info {ln}")
    cpu = cpu_children() + cpu_self() - c0
    print(f"cost: build {c_build:.1f} CPU s, runs {cpu - c_build:.1f} CPU s")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"trim_fail_flagged = {flagged}")
    print(f"dfe_no_eye_flagged = {dfe_flagged}")
    print(f"cpu_seconds = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
