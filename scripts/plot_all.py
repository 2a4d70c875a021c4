#!/usr/bin/env python3
"""Draw every plot whose run folders exist: what `make plots` runs.

Each plot is one step: a script of scripts/ (plot_*.py) that reads run folders, or a bench
that draws its own plot from a short run of its own by hand at tt (the channels and the
CTLE, ngspice).  A step whose folders exist draws; a step whose folder is missing prints
one line naming the plot, the folder and the command that makes it, and draws nothing; a
plot of several corners draws from the corners whose folders exist and names the others, into
--partial-dir (build/plots-partial/ by default) and not --out-dir: a plot of fewer corners never
replaces one of them all (the committed plots in plots/).
The last line sums up: drawn, not drawn, failed.  Exits 0 when every step either drew or
found no folder, and 1 when a script failed (a present folder that is garbled, a figure
that disagrees with its bench's log, a crash).

Folders are given as CORNER=FOLDER (the Makefile gives them: by default those that the
make targets write, with RUN_DIR a signoff run's):

    python3 scripts/plot_all.py [--out-dir plots] [--partial-dir build/plots-partial] [--run NAME] [--run-dir RUN_DIR]
        [--skip STEP,...] --lane tt=DIR ... --model tt=DIR ... --threshold tt=DIR ...
        --mismatch tt=DIR ... --flow tt=DIR

--skip leaves out steps by name (channel, ctle, pulse, eye, margin, sweep, threshold,
training, offsets, layout): `--skip channel,ctle` draws from the folders alone, with no
ngspice run.  The two bench steps write into plots/ whatever --out-dir says; the CTLE step
also runs the bench by hand at ss and ff and draws the three corners side by side
(scripts/plot_ctle_corners.py, into --out-dir).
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
        self.partial = Path(args.partial_dir)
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
            state = ("not drawn" if not have else
                     f"drawn without {', '.join(lack)} into {shown(self.partial)}/ (not {shown(self.out)}/: "
                     f"it does not replace a plot of every corner)")
            print(f"{name}: {state}, no {BENCH_OF[kind]} run at {', '.join(lack)} in {where} "
                  f"({self.hint(kind, lack)})", flush=True)
        if not have:
            self.missing.append(name)
        return have

    def run(self, step, name, cmd, env=None, before=()):
        """Run `cmd` (after each (command, env) of `before`, which must all pass) for plot `name`."""
        if step in self.a.skip:
            self.skipped.append(name)
            print(f"{name}: skipped (--skip {step})", flush=True)
            return
        for c, e in list(before) + [(cmd, env)]:
            r = subprocess.run(c, cwd=ROOT, env=e)
            if r.returncode != 0:
                self.failed.append(name)
                print(f"{name}: FAILED: {' '.join(str(x) for x in c[1:3])} exited {r.returncode}", flush=True)
                return
        self.drawn.append(name)

    def png(self, name):
        return str(self.out / name)

    def dest(self, name, have, corners):
        """Where a plot of `corners` drawn from `have` goes: --out-dir when it has every corner,
        else --partial-dir (made when first needed)."""
        if set(have) >= set(corners):
            return name
        self.partial.mkdir(parents=True, exist_ok=True)
        return str(self.partial / Path(name).name)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out-dir", default=str(ROOT / "plots"))
    ap.add_argument("--partial-dir", default=str(ROOT / "build" / "plots-partial"),
                    help="where a plot of several corners goes when some corners' folders are missing")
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
    ctle_ac = str(ROOT / "benches" / "ctle_ac.py")
    P.run("ctle", "plots/ctle_boost.png, ctle_peak_width.png", [py, ctle_ac, "--plot"],
          env=dict(os.environ, UNMURK_CORNER="tt"))
    # the CTLE at every corner: the bench by hand at ss and ff too (build/ctle_ac/CORNER/, a few
    # CPU seconds each; tt's run is the one above), then the three side by side
    name = P.png("ctle_corners.png")
    by_hand = [ROOT / "build" / "ctle_ac" / c for c in CORNERS]
    P.run("ctle", name, [py, s("plot_ctle_corners.py")] + [str(d) for d in by_hand] + ["--out", name] + P.run_args,
          before=[([py, ctle_ac], dict(os.environ, UNMURK_CORNER=c)) for c in CORNERS if c != "tt"])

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
            name = P.dest(name, have, CORNERS)
            P.run(step, name, [py, s(script)] + [str(model[c]) for c in have] + ["--out", name] + P.run_args)
    name = P.png("threshold_dac.png")
    have = P.present(name, "threshold", thr, list(CORNERS))
    if have:
        name = P.dest(name, have, CORNERS)
        P.run("threshold", name, [py, s("plot_threshold.py")] + [str(thr[c]) for c in have] + ["--out", name]
              + P.run_args)
    name = P.png("training_16db_tt.png")
    if P.present(name, "model", model, ["tt"]):
        P.run("training", name, [py, s("plot_training.py"), str(model["tt"]), "--channel", "16", "--corner", "tt",
                                 "--out", name] + P.run_args)
    name = P.png("offset_trim.png")
    have = P.present(name, "mismatch", mis, list(CORNERS))
    if have:
        name = P.dest(name, have, CORNERS)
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
