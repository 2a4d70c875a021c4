#!/usr/bin/env python3
"""Draw every plot whose run folders exist: what `make plots` runs.

Each plot is one step: a script of scripts/ (plot_*.py) that reads run folders, or a bench
that draws its own plot from a short run of its own by hand at tt (the channels and the
CTLE, ngspice).  A step whose folders exist draws; a step whose folder is missing prints
one line naming the plot, the folder and the command that makes it, and draws nothing; a
plot of several corners draws from the corners whose folders exist and names the others.
The last line sums up: drawn, not drawn, failed.  Exits 0 when every step either drew or
found no folder, and 1 when a script failed (a present folder that is garbled, a figure
that disagrees with its bench's log, a crash).

Folders are given as CORNER=FOLDER (the Makefile gives them: by default those that the
make targets write, with RUN_DIR a signoff run's):

    python3 scripts/plot_all.py [--out-dir plots] [--run NAME] [--run-dir RUN_DIR]
        [--skip STEP,...] --lane tt=DIR ... --model tt=DIR ... --threshold tt=DIR ...
        --mismatch tt=DIR ... --flow tt=DIR

--skip leaves out steps by name (channel, ctle, pulse, eye, margin, sweep, threshold,
training, offsets, layout): `--skip channel,ctle` draws from the folders alone, with no
ngspice run.  The two bench steps write into plots/ whatever --out-dir says.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
BENCH_OF = {"lane": "lane", "model": "model", "threshold": "threshold", "mismatch": "mismatch", "flow": "flow"}


def by_hand_command(kind, corners):
    """The make command that writes the default folders of `kind` at `corners`."""
    if kind == "lane":
        return "; ".join(dict.fromkeys("make lane" if c == "tt" else "make lane-corners" for c in corners))
    if kind in ("model", "threshold"):
        if len(corners) == 1 and corners[0] == "tt":
            return f"make {kind}"
        return (f"make {kind} CORNER={'|'.join(corners)}; each make {kind} empties the last corner's run")
    return {"mismatch": "make mismatch", "flow": "make flow"}[kind]


def shown(folder):
    p = Path(folder).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(folder)


def together(folders):
    """Folders as one name: their common parent once, PARENT/{a, b}, when they share it."""
    names = [shown(f) for f in folders]
    parents = {str(Path(n).parent) for n in names}
    if len(names) > 1 and len(parents) == 1:
        return f"{parents.pop()}/{{{', '.join(Path(n).name for n in names)}}}"
    return ", ".join(names)


def corner_dirs(pairs, what):
    """{corner: Path} from CORNER=FOLDER words; a word of another form raises SystemExit."""
    out = {}
    for w in pairs or ():
        c, sep, d = w.partition("=")
        if not sep or c not in CORNERS or not d:
            raise SystemExit(f"plot_all: --{what} {w!r}: expected CORNER=FOLDER with CORNER one of "
                             f"{', '.join(CORNERS)}")
        out[c] = Path(d)
    return out


class Plots:
    def __init__(self, args):
        self.a = args
        self.out = Path(args.out_dir)
        self.drawn, self.missing, self.failed, self.skipped = [], [], [], []
        self.run_args = ["--run", args.run] if args.run else []

    def hint(self, kind, corners):
        if self.a.run_dir:
            return f"a signoff run in {shown(self.a.run_dir)} holds it: make signoff"
        return by_hand_command(kind, corners)

    def present(self, name, kind, dirs, corners):
        """The corners of `corners` whose folder of `kind` exists; one line naming those that do not."""
        have = [c for c in corners if c in dirs and dirs[c].is_dir()]
        lack = [c for c in corners if c not in have]
        if lack:
            where = together([dirs[c] for c in lack if c in dirs]) or "(no folder given)"
            state = "not drawn" if not have else f"drawn without {', '.join(lack)}"
            print(f"{name}: {state}, no {BENCH_OF[kind]} run at {', '.join(lack)} in {where} "
                  f"({self.hint(kind, lack)})", flush=True)
        if not have:
            self.missing.append(name)
        return have

    def run(self, step, name, cmd, env=None):
        if step in self.a.skip:
            self.skipped.append(name)
            print(f"{name}: skipped (--skip {step})", flush=True)
            return
        r = subprocess.run(cmd, cwd=ROOT, env=env)
        if r.returncode == 0:
            self.drawn.append(name)
        else:
            self.failed.append(name)
            print(f"{name}: FAILED: {' '.join(str(c) for c in cmd[1:3])} exited {r.returncode}", flush=True)

    def png(self, name):
        return str(self.out / name)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out-dir", default=str(ROOT / "plots"))
    ap.add_argument("--run", default="", help="name of the run, for the captions")
    ap.add_argument("--run-dir", default="", help="the signoff run's folder the folders lie in (for the hints)")
    ap.add_argument("--skip", default="", help="steps left out, by name, comma-separated")
    for k in ("lane", "model", "threshold", "mismatch", "flow"):
        ap.add_argument(f"--{k}", action="append", metavar="CORNER=FOLDER")
    a = ap.parse_args()
    a.skip = {s.strip() for s in a.skip.replace(" ", ",").split(",") if s.strip()}
    known = {"channel", "ctle", "pulse", "eye", "margin", "sweep", "threshold", "training", "offsets", "layout"}
    if a.skip - known:
        raise SystemExit(f"plot_all: --skip {', '.join(sorted(a.skip - known))}: no such step "
                         f"(the steps: {', '.join(sorted(known))})")
    lane, model, thr, mis, flow = (corner_dirs(getattr(a, k), k)
                                   for k in ("lane", "model", "threshold", "mismatch", "flow"))
    Path(a.out_dir).mkdir(parents=True, exist_ok=True)
    P = Plots(a)
    py = sys.executable
    s = lambda n: str(ROOT / "scripts" / n)  # noqa: E731

    # the benches that draw their own plots from runs of their own, by hand at tt (ngspice)
    P.run("channel", "plots/channel_loss.png", [py, str(ROOT / "benches" / "channel.py"), "--plot"])
    P.run("ctle", "plots/ctle_boost.png, ctle_peak_width.png", [py, str(ROOT / "benches" / "ctle_ac.py"), "--plot"],
          env=dict(os.environ, UNMURK_CORNER="tt"))

    name = P.png("pulse_16db_tt.png")
    if P.present(name, "model", model, ["tt"]):
        P.run("pulse", name, [py, s("plot_pulse.py"), str(model["tt"]), "--out", name] + P.run_args)
    for c in CORNERS:
        name = P.png(f"eye_ctle_{c}.png")
        if P.present(name, "lane", lane, [c]):
            P.run("eye", name, [py, s("plot_eye.py"), str(lane[c]), "--out", name] + P.run_args)
    for step, script, png in (("margin", "plot_margins.py", "margin_16db.png"),
                              ("sweep", "plot_sweep.py", "sweep_16db.png")):
        name = P.png(png)
        have = P.present(name, "model", model, list(CORNERS))
        if have:
            P.run(step, name, [py, s(script)] + [str(model[c]) for c in have] + ["--out", name] + P.run_args)
    name = P.png("threshold_dac.png")
    have = P.present(name, "threshold", thr, list(CORNERS))
    if have:
        P.run("threshold", name, [py, s("plot_threshold.py")] + [str(thr[c]) for c in have] + ["--out", name]
              + P.run_args)
    name = P.png("training_16db_tt.png")
    if P.present(name, "model", model, ["tt"]):
        P.run("training", name, [py, s("plot_training.py"), str(model["tt"]), "--channel", "16", "--corner", "tt",
                                 "--out", name] + P.run_args)
    name = P.png("offset_trim.png")
    have = P.present(name, "mismatch", mis, list(CORNERS))
    if have:
        P.run("offsets", name, [py, s("plot_offsets.py")] + [str(mis[c]) for c in have] + ["--out", name]
              + P.run_args)
    name = P.png("logic_layout.png")
    if P.present(name, "flow", flow, ["tt"]):
        P.run("layout", name, [py, s("plot_layout.py"), str(flow["tt"]), "--out", name] + P.run_args)

    line = (f"plots: {len(P.drawn)} drawn, {len(P.missing)} not drawn (no run folder), {len(P.failed)} failed"
            + (f", {len(P.skipped)} skipped" if P.skipped else ""))
    if P.missing:
        line += "; not drawn: " + ", ".join(Path(n).name for n in P.missing)
    if P.failed:
        line += "; FAILED: " + ", ".join(P.failed)
    print(line, flush=True)
    return 1 if P.failed else 0


if __name__ == "__main__":
    sys.exit(main())
