#!/usr/bin/env python3
"""Draw the error slicers' threshold DAC transfer: plots/threshold_dac.png.

Reads the run folders of the bench `threshold` (benches/threshold.py; one a corner, those
given): the trip point of an error slicer at every threshold code -63..+63, in transistors,
from the bench's own bank logs, read as the bench reads them: the pilot bank
(pilot/pilot.log, codes PILOT_CODES, then its retries pilot_retry/, pilot_wide/), the main bank
(main/main.log, every other code in order, then main_retry/, main_bisection/, main_wide/ with
the codes that the bank before left unbracketed), each log's decision records judged by the
bench's judge_bank at half the run's supply (its header.spice); the thr_dac's own output from
dac_op/dac_op.log (the bench's read_dac_op).  The bench's figures() of those trip points must
give what the bench printed in its log (command.log: trip_p63_mv, trip_m63_mv, trip_0_mv,
step_mv, range_mv, resolution_mv, gain_min, gain_max) to their printed digits, or the script
fails: the plot shows the bench's trip points, not a reading of its own.

Two panels: the trip point against the code at each corner, with the specification's range
(threshold_range, at least its min at both ends) marked; the step between neighbouring codes
at each corner, with the specification's largest step (threshold_step).

Run: `python3 scripts/plot_threshold.py THRESHOLD_FOLDER ... [--run NAME] [--out PNG]`.
Exits non-zero, naming what, when a log is missing or garbled or a figure disagrees.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

from unmurk import slicerbank  # noqa: E402
import threshold as th  # noqa: E402
from plot_margins import log_values  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
STAGES = {"pilot": ("", "_retry", "_wide"), "main": ("", "_retry", "_bisection", "_wide")}
# the bench's printed figures that the trip points read here must give: key, figures() key, decimals
CHECKED = (("trip_p63_mv", "trip_p63_mv", 3), ("trip_m63_mv", "trip_m63_mv", 3), ("trip_0_mv", "trip_0_mv", 3),
           ("step_mv", "step_mv", 3), ("range_mv", "range_mv", 3), ("resolution_mv", "resolution_mv", 3),
           ("gain_min", "gain_min", 4), ("gain_max", "gain_max", 4))
REC_CYCLE = re.compile(r"^REC \d+ (\d+) ", re.MULTILINE)


def supply_v(folder):
    """The run's vdd from its header.spice (`.param vdd=...`)."""
    path = Path(folder) / "header.spice"
    try:
        m = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", path.read_text(), re.MULTILINE | re.IGNORECASE)
    except OSError as e:
        raise ValueError(f"{path}: can't be read ({e})") from None
    if not m:
        raise ValueError(f"{path}: no .param vdd")
    return float(m.group(1))


def bank(folder, name, codes, vdd):
    """{code: (trip, resolution)} of one bank and its retries, as the bench's measure() made them."""
    out, todo = {}, list(codes)
    for k, suffix in enumerate(STAGES[name]):
        log_path = Path(folder) / f"{name}{suffix}" / f"{name}{suffix}.log"
        if not todo:
            if log_path.exists():
                raise ValueError(f"{log_path}: a retry with no code left to retry (a log of another run?)")
            continue
        try:
            log = log_path.read_text()
        except OSError as e:
            raise ValueError(f"{log_path}: can't be read ({e}); codes {todo} have no trip point") from None
        cycles = [int(c) for c in REC_CYCLE.findall(log)]
        if not cycles:
            raise ValueError(f"{log_path}: no decision records")
        try:
            res = th.judge_bank(log, len(todo), max(cycles) + 1, 0, vdd)
        except (th.BenchError, slicerbank.BankError) as e:
            raise ValueError(f"{log_path}: {e}") from None
        nxt = []
        for c, r in zip(todo, res):
            if r is None:
                nxt.append(c)
            else:
                out[c] = r
        todo = nxt
    if todo:
        raise ValueError(f"{folder}: {name}: codes {todo} not bracketed after the last retry")
    return out


def check_printed(figs, printed, folder):
    """The bench's figures() of the trip points read here against the figures that it printed
    (CHECKED, each to its printed digits); ValueError naming each that differs."""
    bad = [f"{k} {figs[fk]:.{d}f} (the log {printed[k]:.{d}f})" for k, fk, d in CHECKED
           if abs(figs[fk] - printed[k]) > 0.5 * 10 ** -d + 1e-9]
    if bad:
        raise ValueError(f"{folder}: the trip points read here do not give the bench's figures: {', '.join(bad)}")


def read_corner(folder):
    """dict(corner, trips {code: V}, vd {code: V}, figures, folder) of one threshold run folder."""
    folder = Path(folder)
    vdd = supply_v(folder)
    try:
        cells = (folder / "cells.spice").read_text()
        nets = slicerbank.dac_nets(cells)
        dac = th.read_dac_op((folder / "dac_op" / "dac_op.log").read_text(), th.CODES, nets)
    except (OSError, th.BenchError, slicerbank.BankError, th.ng.SpiceError) as e:
        raise ValueError(f"{folder}: the thr_dac's operating points: {e}") from None
    vd = {c: dac[c][0] - dac[c][1] for c in th.CODES}
    pilot = bank(folder, "pilot", th.PILOT_CODES, vdd)
    main_codes = [c for c in th.CODES if c not in pilot]
    got = pilot | bank(folder, "main", main_codes, vdd)
    trips = {c: got[c][0] for c in th.CODES}
    res = {c: got[c][1] for c in th.CODES}
    try:
        f = th.figures(trips, vd, res)
    except th.BenchError as e:
        raise ValueError(f"{folder}: {e}") from None
    printed = log_values(folder / "command.log", [k for k, _, _ in CHECKED] + ["vcm_ctle_v"])
    check_printed(f, printed, folder)
    corner = next((ln.split()[-1] for ln in (folder / "command.log").read_text().splitlines()
                   if ln.startswith("# corner ")), folder.name)
    return dict(corner=corner, trips=trips, vd=vd, figures=f, vcm=printed["vcm_ctle_v"], folder=folder)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folders", nargs="+")
    ap.add_argument("--run", default="", help="name of the run, for the caption")
    ap.add_argument("--out", default=str(ROOT / "plots" / "threshold_dac.png"))
    a = ap.parse_args()
    try:
        rows = [read_corner(f) for f in a.folders]
    except (OSError, ValueError) as e:
        print(f"plot_threshold: FAILED: {e}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from unmurk import plotinfo
    rng, stp = plotinfo.limit("threshold_range"), plotinfo.limit("threshold_step")
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(7.6, 6.4), dpi=100, sharex=True,
                                 gridspec_kw=dict(height_ratios=(1.6, 1)))
    codes = np.array(th.CODES)
    for r in rows:
        col = COLOURS.get(r["corner"])
        t = np.array([r["trips"][c] for c in th.CODES]) * 1e3
        f = r["figures"]
        ax.plot(codes, t, ".-", ms=2.5, lw=0.9, color=col,
                label=f"{r['corner']}: {f['trip_m63_mv']:+.1f} .. {f['trip_p63_mv']:+.1f} mV, "
                      f"{f['step_avg_mv']:.3f} mV a code; common mode {r['vcm']:.3f} V")
        bx.plot(codes[1:] - 0.5, np.diff(t), ".-", ms=2.5, lw=0.7, color=col,
                label=f"{r['corner']}: largest {f['step_mv']:.2f} mV (codes {f['step_pair'][0]:+d}, "
                      f"{f['step_pair'][1]:+d}), smallest {f['step_min_mv']:.2f}")
    lim = rng["min"]
    for c, s in ((63, 1), (-63, -1)):
        ax.plot([c - 12 * s, c], [s * lim, s * lim], color="k", lw=1.2, ls="--")
        ax.plot([c], [s * lim], "^" if s > 0 else "v", color="k", ms=5)
    ax.text(62, -lim + 6, f"the limit: trip(+63) and -trip(-63)\nat least {lim:g} mV (dashed)", fontsize=7.5,
            ha="right", va="bottom")
    ax.axhline(0, color="0.6", lw=0.5)
    ax.set_ylabel("trip point, input-referred (mV)")
    ax.legend(fontsize=7.5, loc="upper left")
    ax.grid(alpha=0.3)
    bx.axhline(stp["max"], color="k", lw=1, ls="--", label=f"the limit: at most {stp['max']:g} mV")
    bx.set_ylim(0, max(stp["max"] * 1.6, max(r["figures"]["step_mv"] for r in rows) * 1.6))
    bx.set_ylabel("step to the next code (mV)")
    bx.set_xlabel("threshold code (sign-magnitude, -63 .. +63)")
    bx.legend(fontsize=7, loc="upper center", ncol=2)
    bx.grid(alpha=0.3)
    fig.suptitle("Error slicer's trip point against its threshold code (schematic: a strongarm at trim 0 "
                 "with its thr_dac,\ninputs driven as the CTLE drives them, at the CTLE's output common mode)",
                 fontsize=9.5)
    fig.text(0.01, 0.01, plotinfo.caption([r["folder"] for r in rows], run=a.run,
                                          how="the bench threshold (ngspice), its bank logs read by its own "
                                              "judge_bank", width=125), fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(a.out)
    print(f"plot_threshold: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
