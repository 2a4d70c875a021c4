#!/usr/bin/env python3
"""Draw the training trace of one model run: plots/training_<channel>db_<corner>.png.

Reads the trace that the bench `model` (or `lane`) leaves in its run folder,
train_<channel>db/train_trace.txt (scripts/unmurk/rnm.py read_trace): one row
at each state change of the sequencer and one at each measurement of the
adaptation, with the code measured (boost, peak width), the mask (V threshold
codes, H phase codes) and the violation count.  The plot shows the codes and
the mask against the link time of training (bits x 80 ps), with the states
shaded; it measures nothing of its own.

Run: `python3 scripts/plot_training.py [RUN_FOLDER] [--channel 16] [--corner tt]
[--run NAME]`; NAME (the run that made the folder) goes in the title.  Exits
non-zero when the trace is missing or garbled.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from unmurk import rnm  # noqa: E402

UI = 80e-12
STATES = {0: "reset", 1: "calibration", 2: "adaptation", 3: "lock", 4: "mission", 5: "failed"}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", default=str(ROOT / "build" / "model" / "tt"))
    ap.add_argument("--channel", type=int, default=16)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--run", default="", help="name of the run, for the title")
    a = ap.parse_args()
    path = Path(a.folder) / f"train_{a.channel}db" / "train_trace.txt"
    try:
        rows = rnm.read_trace(path)
    except (OSError, ValueError) as e:
        print(f"plot_training: FAILED: {e}", file=sys.stderr)
        return 1
    meas = [r for r in rows if r["kind"] == "meas"]
    states = [r for r in rows if r["kind"] == "state"]
    if not meas or not states:
        print(f"plot_training: FAILED: {path} has {len(meas)} measurement and {len(states)} state rows",
              file=sys.stderr)
        return 1
    us = lambda r: r["bit"] * UI * 1e6  # noqa: E731
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.0, 4.4), dpi=90, sharex=True)
    tm = np.array([us(r) for r in meas])
    ax1.step(tm, [r["boost"] for r in meas], where="post", label="boost measured (0..15)")
    ax1.step(tm, [r["pw"] for r in meas], where="post", label="peak width measured (0..7)")
    ax1.set_ylabel("code")
    ax1.set_ylim(-0.5, 15.5)
    ax2.step(tm, [r["h"] for r in meas], where="post", label="mask H (phase codes, UI/64)")
    ax2.step(tm, [r["v"] for r in meas], where="post", label="mask V (threshold codes)")
    ax2.plot(tm, [r["count"] for r in meas], ".", ms=3, label="violations a measurement")
    ax2.set_ylabel("code / count")
    ax2.set_xlabel("training time (us of link time)")
    t_end = max(tm.max(), max(us(r) for r in states))
    for k, r in enumerate(states):
        t1 = us(states[k + 1]) if k + 1 < len(states) else t_end
        if r["state"] in (1, 3):
            for ax in (ax1, ax2):
                ax.axvspan(us(r), t1, color="0.9", lw=0)
        ax1.annotate(STATES.get(r["state"], str(r["state"])), (us(r), 15.0), fontsize=6, rotation=90,
                     va="top")
    for ax in (ax1, ax2):
        ax.legend(fontsize=6, loc="upper right")
        ax.grid(alpha=0.3)
    last = states[-1]          # the codes driven when the sequencer last changed state
    title = (f"Training on the {a.channel} dB channel, {a.corner} (model, real logic): "
             f"{STATES.get(last['state'], last['state'])} at boost {last['boost']}, pw {last['pw']}, "
             f"H {last['h']}")
    if a.run:
        title += f"\n{a.run}"
    ax1.set_title(title, fontsize=8)
    fig.tight_layout()
    out = ROOT / "plots" / f"training_{a.channel}db_{a.corner}.png"
    fig.savefig(out)
    print(f"plot_training: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
