#!/usr/bin/env python3
"""Bench `reset`: unmurk_ctrl out of reset, every output bit tested for x or z (Icarus).

Compiles benches/tb_reset.sv with every rtl/*.sv file (`iverilog -g2012`) in
the run folder ($SIGNOFF_DIR under signoff, else build/reset/), runs it with
vvp, and prints the bench's lines:

    unknown_outputs = N   output bits of unmurk_ctrl seen x or z at least once
    outputs_checked = M   distinct output bits checked (the sum of the output
                          widths, 148)
    thr_cfg_reset = R     THR_CFG read after reset (the bench prints an ERROR
                          line, which fails this bench, unless it is its reset
                          value of the register map and the read gives no pslverr)

and the edges checked (8 rising edges of clk_i in reset from the first, then
2000 after release, each 1 ps after the edge), the state reached, and the end
marker.  What the stimulus is and how the check samples is written at the top
of benches/tb_reset.sv.

Exits non-zero, naming what failed, when iverilog or vvp is missing, the
compile fails, the run fails or times out, an assertion of the logic fires
(an "ERROR" line of the simulator), or the run does not print its end marker
or any of the three figure lines.  It prints no figure when it fails.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)
TB = ROOT / "benches" / "tb_reset.sv"
END_MARKER = "tb_reset: end"
FIGURES = ("unknown_outputs", "outputs_checked", "thr_cfg_reset")
RUN_TIMEOUT_S = 300     # the run takes about a second; a hang is a failure


def fail(msg):
    print(f"reset: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    p = Path(d) if d else ROOT / "build" / "reset"
    p.mkdir(parents=True, exist_ok=True)
    return p


def main():
    cost.track("reset")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no rtl/*.sv file")
    if not TB.is_file():
        fail(f"{TB.relative_to(ROOT)} is missing")
    work = run_dir()
    exe = work / "tb_reset.vvp"
    if exe.exists():
        exe.unlink()
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(exe), "-s", "tb_reset",
           str(TB)] + [str(s) for s in sources]
    comp = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    (work / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not exe.is_file():
        sys.stderr.write(comp.stdout + comp.stderr)
        fail(f"iverilog exited with {comp.returncode} (log in {work / 'compile.log'})")
    try:
        run = subprocess.run(["vvp", "-n", str(exe)], cwd=work, capture_output=True, text=True,
                             timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"vvp did not end within {RUN_TIMEOUT_S} s")
    out = run.stdout + run.stderr
    (work / "run.log").write_text(out)
    if run.returncode != 0:
        sys.stderr.write(out)
        fail(f"vvp exited with {run.returncode} (log in {work / 'run.log'})")
    errors = [ln for ln in out.splitlines() if re.search(r"\bERROR\b|\bError:", ln)]
    if errors:
        sys.stderr.write("\n".join(errors) + "\n")
        fail(f"{len(errors)} assertion error line(s) in the run (log in {work / 'run.log'})")
    lines = run.stdout.splitlines()
    if END_MARKER not in lines:
        sys.stderr.write(out)
        fail(f"the run did not print its end marker '{END_MARKER}'")
    for name in FIGURES:
        if not any(re.fullmatch(rf"{name} = \d+", ln) for ln in lines):
            fail(f"the run printed no '{name} = N' line")
    for ln in lines:
        if ln == END_MARKER:
            break
        print(ln)
    return 0


if __name__ == "__main__":
    sys.exit(main())
