#!/usr/bin/env python3
"""Draw the model's 128-code sweep on the 16 dB channel, the adapted code marked: plots/sweep_16db.png.

Reads the run folders of the bench `model` (one a corner; those given): the exhaustive
sweep's noise-free waveform of every (boost, peak width) code (sweep_16db/sweep.txt, the
bits it simulated) and the training's result (model.json: the adapted code and whether it
locked).  Each code's eye width at the +-25 mV mask is the bench's own measurement
(training.sweep_widths, scripts/unmurk/eye.py), the best code and the gap training.adapt_gap's;
one panel a corner, boost across and peak width up, the adapted code boxed and the best
starred.  The adapted code's width, the best width and the gap must be the figures that the
bench printed in its log (command.log: eye_adapted_16db_ui, eye_best_16db_ui,
adapt_gap_16db_ui) to their printed digits, or the script fails.

Run: `python3 scripts/plot_sweep.py MODEL_FOLDER ... [--run NAME] [--out PNG]`.  Exits
non-zero, naming what, when a file is missing or garbled or a figure disagrees with the log.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from unmurk import plotinfo, rnm, training  # noqa: E402
from plot_margins import log_values  # noqa: E402

CH = 16


def read_corner(folder, ch=CH):
    """dict(corner, trained, widths, gap, adapted, best, best_w, nbits, folder) of one model run."""
    folder = Path(folder)
    try:
        meta = json.loads((folder / "model.json").read_text())
        c = meta["channels"][str(ch)]
        trained = dict(status=int(c["status"]), boost=int(c["boost"]), pw=int(c["pw"]))
        corner = str(meta["corner"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ValueError(f"{folder / 'model.json'}: no training result of the {ch} dB channel ({e!r})") from None
    sw = rnm.read_sweep(folder / f"sweep_{ch}db" / "sweep.txt")
    widths = training.sweep_widths(sw)
    gap, adapted, best, best_w = training.adapt_gap(widths, trained)
    nbits = int(np.asarray(next(iter(sw.values()))[2]).size)
    return dict(corner=corner, trained=trained, widths=widths, gap=gap, adapted=adapted, best=best,
                best_w=best_w, nbits=nbits, folder=folder)


def check_log(r, ch=CH):
    keys = [f"eye_adapted_{ch}db_ui", f"eye_best_{ch}db_ui", f"adapt_gap_{ch}db_ui"]
    got = log_values(r["folder"] / "command.log", keys)
    mine = dict(zip(keys, (r["adapted"], r["best_w"], r["gap"])))
    bad = [f"{k} {mine[k]:.4f} (the log {got[k]:.4f})" for k in keys if abs(got[k] - mine[k]) > 0.5e-4 + 1e-9]
    if bad:
        raise ValueError(f"{r['folder']}: the sweep's figures differ from the bench's log: {', '.join(bad)}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folders", nargs="+")
    ap.add_argument("--run", default="", help="name of the run, for the caption")
    ap.add_argument("--out", default=str(ROOT / "plots" / "sweep_16db.png"))
    a = ap.parse_args()
    try:
        rows = [read_corner(f) for f in a.folders]
        for r in rows:
            check_log(r)
    except (OSError, ValueError, KeyError) as e:
        print(f"plot_sweep: FAILED: {e}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    n = len(rows)
    fig, axes = plt.subplots(1, n, figsize=(3.6 * n + 1.2, 4.3), dpi=100, squeeze=False)
    top = max(max(e.width for e in r["widths"].values()) for r in rows)
    for ax, r in zip(axes[0], rows):
        grid = np.array([[r["widths"][(b, pw)].width for b in range(16)] for pw in range(8)])
        im = ax.imshow(grid, origin="lower", cmap="viridis", vmin=0, vmax=top, aspect="auto",
                       extent=(-0.5, 15.5, -0.5, 7.5))
        for pw in range(8):
            for b in range(16):
                v = grid[pw, b]
                ax.text(b, pw, f"{v:.2f}"[1:] if 0 < v < 1 else f"{v:.0f}", ha="center", va="center",
                        fontsize=4.5, color="w" if v < 0.6 * top else "k")
        tr = r["trained"]
        locked = tr["status"] == training.STATUS_LOCKED
        ax.add_patch(plt.Rectangle((tr["boost"] - 0.5, tr["pw"] - 0.5), 1, 1, fill=False, ec="red", lw=1.8))
        ax.plot([r["best"][0]], [r["best"][1]], "*", color="orange", ms=9, mec="k", mew=0.5)
        ax.set_xticks(range(0, 16, 3))
        ax.set_yticks(range(8))
        ax.set_xlabel("boost code")
        ax.set_title(f"{r['corner']}: adapted {tr['boost']}, {tr['pw']} "
                     f"{'' if locked else '(unlocked) '}{r['adapted']:.3f} UI (box)\n"
                     f"best {r['best'][0]}, {r['best'][1]} {r['best_w']:.3f} UI (star), gap {r['gap']:.3f} UI",
                     fontsize=8)
    axes[0, 0].set_ylabel("peak-width code")
    fig.subplots_adjust(left=0.06, right=0.9, top=0.8, bottom=0.2, wspace=0.12)
    cb = fig.colorbar(im, cax=fig.add_axes((0.915, 0.2, 0.012, 0.6)))
    cb.set_label("eye width at +-25 mV (UI)", fontsize=8)
    nb = sorted({r["nbits"] for r in rows})
    fig.suptitle("Model, 16 dB channel: the eye width at every CTLE code, noise off "
                 f"({'/'.join(map(str, nb))} bits a code), and the code that the logic adapted", fontsize=9.5)
    fig.text(0.01, 0.01, plotinfo.caption([r["folder"] for r in rows], run=a.run,
                                          how="model (Verilator), the exhaustive sweep, noise and jitter off",
                                          width=150), fontsize=7, color="0.3")
    fig.savefig(a.out)
    print(f"plot_sweep: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
