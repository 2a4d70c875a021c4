#!/usr/bin/env python3
"""Draw the slicers' offsets before and after trim: plots/offset_trim.png.

Reads the per-draw table that the bench `mismatch` leaves in its run folder,
offsets.json (scripts/unmurk/offset.py read_table): for every draw and slicer the
offset before trim, the code that offset_cal chose, the offset after trim and the
logic's flag.  One panel a corner: every draw along the axis, the four slicers side by
side, the untrimmed offset hollow and the trimmed one filled; a slicer that offset_cal
flagged is drawn in red.  The specification's +-12 mV after trim is marked.  Each panel's
title sums up its table (the worst trimmed offset with its sign, their rms, how many lie
above and below zero); the plot measures nothing of its own.

Run: `python3 scripts/plot_offsets.py [FOLDER ...] [--out plots/offset_trim.png]
[--run NAME]`; each FOLDER is one corner's run folder (default build/mismatch/tt, ss, ff,
those that exist; make plots gives make mismatch's, or a signoff run's with RUN_DIR).
The caption names the run, the folders and the commit.  Exits non-zero when a table is missing or garbled.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from unmurk import offset as off  # noqa: E402

LIMIT_MV = 12.0     # the specification's limit on the trimmed offset
COLOURS = {"data_e": "tab:blue", "data_o": "tab:green", "err_a": "tab:orange", "err_b": "tab:purple"}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folders", nargs="*")
    ap.add_argument("--out", default=str(ROOT / "plots" / "offset_trim.png"))
    ap.add_argument("--run", default="", help="name of the run, for the title")
    a = ap.parse_args()
    folders = [Path(f) for f in a.folders] or [p for p in (ROOT / "build" / "mismatch" / c for c in ("tt", "ss", "ff"))
                                               if (p / "offsets.json").exists()]
    if not folders:
        print("plot_offsets: FAILED: no run folder with offsets.json", file=sys.stderr)
        return 1
    tables = []
    try:
        for f in folders:
            tables.append(off.read_table(Path(f) / "offsets.json"))
    except ValueError as e:
        print(f"plot_offsets: FAILED: {e}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(len(tables), 1, figsize=(8, 2.6 * len(tables) + 0.6), sharex=True, squeeze=False)
    for ax, (meta, rows) in zip(axes[:, 0], tables):
        for k, s in enumerate(off.SLICERS):
            rs = [r for r in rows if r["slicer"] == s]
            x = [r["draw"] + (k - 1.5) * 0.18 for r in rs]
            ax.scatter(x, [r["before_mv"] for r in rs], s=14, facecolors="none", edgecolors=COLOURS[s],
                       linewidths=0.8, label=f"{s} before")
            ax.scatter(x, [r["after_mv"] for r in rs], s=12,
                       c=["red" if r["flagged"] else COLOURS[s] for r in rs], label=f"{s} after")
        for y in (-LIMIT_MV, LIMIT_MV):
            ax.axhline(y, color="0.4", lw=0.7, ls="--")
        ax.axhline(0, color="0.7", lw=0.5)
        nflag = sum(r["flagged"] for r in rows)
        after = [r["after_mv"] for r in rows]
        worst = max(after, key=abs)
        rms = (sum(v * v for v in after) / len(after)) ** 0.5
        npos, nneg = sum(v > 0 for v in after), sum(v < 0 for v in after)
        ax.set_title(f"{meta.get('corner', '?')}: sigma {meta.get('vt_sigma_mv', float('nan')):.1f} mV a device, "
                     f"{meta.get('draws', '?')} draws, {nflag} flagged; resolution "
                     f"{meta.get('resolution_mv', float('nan')):.2f} mV\nafter trim: worst {worst:+.2f} mV, "
                     f"rms {rms:.2f} mV, {npos} above and {nneg} below zero", fontsize=8)
        ax.set_ylabel("offset (mV)", fontsize=8)
        ax.set_xticks(sorted({r["draw"] for r in rows}))
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3, lw=0.4)
    axes[0, 0].legend(fontsize=7.5, ncol=4, loc="upper right")
    axes[-1, 0].set_xlabel("draw (hollow: before trim; filled: after offset_cal; red: flagged; "
                           "dashed: the specification's +-12 mV)", fontsize=7)
    fig.suptitle("Slicer offsets at the slicer input, before and after trim (schematic)", fontsize=10)
    from unmurk import plotinfo
    fig.text(0.01, 0.008, plotinfo.caption(folders, run=a.run, how="the bench mismatch", width=140), fontsize=7.5,
             color="0.3")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(a.out, dpi=80)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
