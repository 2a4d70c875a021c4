#!/usr/bin/env python3
"""Draw the training trace of one model run: plots/training_<channel>db_<corner>.png.

Reads the trace that the bench `model` (or `lane`) leaves in its run folder (default make
model's, build/signoff/unmurk.sim.model/spec/model/tt),
train_<channel>db/train_trace.txt (scripts/unmurk/rnm.py read_trace): one row
at each state change of the sequencer and one at each measurement of the
adaptation, with the code measured (boost, peak width), the mask (V threshold
codes, H phase codes) and the violation count.  Three panels against the link time
of training (bits x 80 ps): the codes measured; the mask's half-width H (in ps, a
phase code is UI/64) with its half-height V (in mV: the error slicers' trip
offsets at +-V from the run's own threshold table, sl_thr_trip_v of the folder's
params/model_params.txt, half their difference, as the model applies them; in
codes where that file is missing); the violations of each measurement (the sum of the four counts,
on a scale linear to 10 and logarithmic above) with the logic's pass count drawn:
a side of the mask passes at a count of MASK_CFG's pass count or less (2 at reset,
"Unmurk: interfaces between the blocks", section "Registers"; the training writes no
register), so both sides can pass only where the sum is at most twice that.  The
states are shaded, and named in the legend with their times; the caption names the
run, the folder and the commit.  The plot measures nothing of its own.

Run: `python3 scripts/plot_training.py [RUN_FOLDER] [--channel 16] [--corner tt]
[--run NAME] [--out PNG]`; NAME (the run that made the folder) goes in the caption; PNG
defaults to plots/training_<channel>db_<corner>.png.  Exits non-zero when the trace is
missing or garbled.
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
PASS_COUNT = 2      # MASK_CFG [23:16] at reset: the count at or below which one side of the mask passes


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?",
                    default=str(ROOT / "build" / "signoff" / "unmurk.sim.model" / "spec" / "model" / "tt"))
    ap.add_argument("--channel", type=int, default=16)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--run", default="", help="name of the run, for the caption")
    ap.add_argument("--out", default=None, help="the PNG (default plots/training_<channel>db_<corner>.png)")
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
    v_mv = None            # the mask's half-height in mV at V codes, from the run's threshold table
    noise = "noise and jitter on (their sizes: the run's params/model_params.txt, not found)"
    try:
        from unmurk import training
        p = training.read_params(Path(a.folder) / "params" / "model_params.txt")
        trip = np.asarray(p["sl_thr_trip_v"], float)
        if trip.shape == (127,):
            v_mv = lambda v: (trip[63 + int(v)] - trip[63 - int(v)]) / 2 * 1e3  # noqa: E731
        nv = np.asarray(p["ctle_noise_v"], float) * 1e3
        noise = (f"noise on: CTLE output {nv.min():.2f} .. {nv.max():.2f} mV rms (each code its own), "
                 f"clock jitter {p['clk_rj_s'] * 1e12:.2f} ps rms, seed {p['noise_seed']}")
    except (OSError, ValueError, KeyError):
        pass
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from unmurk import plotinfo

    fig, (ax1, ax2, ax3) = plt.subplots(3, 1, figsize=(8.0, 7.4), dpi=90, sharex=True,
                                        gridspec_kw=dict(height_ratios=(1, 1, 1.2)))
    tm = np.array([us(r) for r in meas])
    t_end = max(tm.max(), max(us(r) for r in states))
    # the states: one shade each in every panel, named with their times in a legend of their own
    shades = {1: "#fde0c5", 2: "#ffffff", 3: "#c6dbef", 4: "#c7e9c0", 5: "#fcbba1"}
    handles = []
    for k, r in enumerate(states):
        t0 = us(r)
        t1 = us(states[k + 1]) if k + 1 < len(states) else t_end
        name = STATES.get(r["state"], str(r["state"]))
        for ax in (ax1, ax2, ax3):
            ax.axvspan(t0, t1, color=shades.get(r["state"], "0.9"), lw=0, zorder=0)
            ax.axvline(t0, color="0.5", lw=0.6, ls=":", zorder=1)
        if k + 1 == len(states):
            span = f"from {t0:.2f} us"
        elif t1 - t0 >= 0.01:
            span = f"{t0:.2f} .. {t1:.2f} us"
        else:
            span = f"at {t0:.2f} us, {states[k + 1]['bit'] - r['bit']} bits"
        handles.append(plt.Rectangle((0, 0), 1, 1, fc=shades.get(r["state"], "0.9"), ec="0.5", lw=0.5,
                                     label=f"{name}: {span}"))

    ax1.step(tm, [r["boost"] for r in meas], where="post", lw=1, label="boost (0..15)")
    ax1.step(tm, [r["pw"] for r in meas], where="post", lw=1, label="peak width (0..7)")
    ax1.set_ylabel("CTLE code measured")
    ax1.set_ylim(-0.5, 15.5)
    ax1.set_yticks(range(0, 16, 3))
    leg = ax1.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0), title="codes",
                     title_fontsize=8)
    ax1.add_artist(leg)
    ax1.legend(handles=handles, fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 0.45), title="states",
               title_fontsize=8)

    ax2.step(tm, [r["h"] * UI / 64 * 1e12 for r in meas], where="post", lw=1, color="tab:green",
             label="H: half-width (ps)")
    ax2.set_ylabel("mask H (ps)", color="tab:green")
    ax2b = ax2.twinx()
    if v_mv is not None:
        vv, vlab = [v_mv(r["v"]) for r in meas], "mask V (mV)"
    else:
        vv, vlab = [r["v"] for r in meas], "mask V (threshold codes)"
    ax2b.step(tm, vv, where="post", lw=1, color="tab:purple", label="V: half-height")
    ax2b.set_ylabel(vlab, color="tab:purple")
    ax2b.set_ylim(bottom=0, top=max(vv) * 1.25 + 1e-9)

    cnt = np.array([r["count"] for r in meas])
    ax3.plot(tm, cnt, ".", ms=2.5, color="tab:red", label="violations a measurement (four counts summed)")
    ax3.set_yscale("symlog", linthresh=10, linscale=1.0)
    ax3.set_ylim(-0.5, max(10, cnt.max()) * 1.6)
    ax3.axhline(PASS_COUNT, color="k", lw=1, ls="--",
                label=f"a side passes at {PASS_COUNT} or less (MASK_CFG at reset)")
    ax3.axhline(2 * PASS_COUNT, color="k", lw=0.8, ls=":", label=f"both sides can pass: {2 * PASS_COUNT} or less")
    ax3.set_ylabel("violations")
    ax3.set_xlabel("training time (us of link time, 80 ps a bit)")
    ax3.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    for ax in (ax1, ax2, ax3):
        ax.grid(alpha=0.3)
        ax.set_xlim(0, t_end * 1.01)

    last = states[-1]          # the codes driven when the sequencer last changed state
    v_text = f"{v_mv(last['v']):.1f} mV" if v_mv is not None else f"{last['v']} codes"
    step = f" ({last['v']} threshold codes)" if v_mv is not None else ""
    title = (f"Training on the {a.channel} dB channel at {a.corner}: the model with the real logic\n"
             f"{STATES.get(last['state'], last['state'])} at boost {last['boost']}, peak width {last['pw']}, "
             f"mask +-{v_text}{step}, +-{last['h'] * UI / 64 * 1e12:.1f} ps, after {last['bit'] / 1e6:.2f} M bits")
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.008, plotinfo.caption([a.folder], run=a.run, how=f"model (Verilator) at {a.corner}, {noise}",
                                           width=130), fontsize=7.5, color="0.3")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    out = Path(a.out) if a.out else ROOT / "plots" / f"training_{a.channel}db_{a.corner}.png"
    fig.savefig(out)
    print(f"plot_training: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
