#!/usr/bin/env python3
"""Bench `ctle_ac`: the CTLE's gain from DC to 40 GHz over its codes, in transistors.

What it shows: the boost at 6.25 GHz over DC at the lowest codes (b=0, pw=0)
and at the highest (b=15, pw=7), and the shift of gain(3 GHz) - gain(6.25 GHz)
between peak-width codes 0 and 7 at mid-scale boost (b=8): the specification's
CTLE rows.  The shift is signed: (slope at pw=7) - (slope at pw=0), positive
when code 7 gives the wider peak, as the code convention has it, so an array
wired the wrong way round fails the row.  Extra figures: the DC gain at the lowest and highest codes and its
range over every code swept, the smallest step of the boost between adjacent
boost codes (peak width 0 and 7; positive means the boost grows with the code),
the peak frequency and peak gain at boost 15 and boost 8 (peak width 0: the
largest sample, refined by a parabola in log f; `_at_sweep_end = 1` when the
curve still rises at 40 GHz) and their gain at 40 GHz, the operating point
(common modes), the supply currents, and the bench's cost (CPU seconds of its
ngspice run).  It leaves every code's gain curve in its run folder (curves.json),
from which scripts/plot_ctle_corners.py draws the corners side by side.

Deck (scripts/unmurk/ctle.py writes it): a 50 ohm per side source, ac 1
differential, AC-coupled by bench capacitors, drives the pads; rx_term sets
their common mode; circuits/ctle.sp (two ctle_stage in cascade) is biased by
bias_gen from a 20 uA bench current into iref; the output is loaded by four
real circuits/strongarm.sp slicers (clock held low = reset, trim codes 0,
reference inputs at the output common mode through 100 kohm), as in the lane.
One deck, one operating point, then one ac run (1 MHz..40 GHz, 40 points a
decade: the points up to 10 GHz are those of the earlier 10 GHz sweep, so the
figures at DC, 3 and 6.25 GHz are unchanged) per code with the code sources
altered.  Gain = differential output
over differential pad voltage.  Codes swept: every boost code at peak width 0
and 7, every peak-width code at boost 8.

Run: `python3 benches/ctle_ac.py` from the project root, under signoff with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, or by hand with
UNMURK_CORNER=tt|ss|ff.  `--plot` also draws plots/ctle_boost.png and
plots/ctle_peak_width.png (1 MHz to 40 GHz) from the same run (the committed plots are the tt
run).  It exits non-zero, naming what failed, when ngspice fails or stops
early, a measure or a data file is missing or garbled.
"""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)

from unmurk import ctle, ngspice  # noqa: E402

F_STOP = 40e9
PEAK_CODES = ((15, 0), (8, 0))
LOWEST = (0, 0)
HIGHEST = (15, 7)
PW_BOOST = 8


def fail(msg):
    print(f"ctle_ac: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


CURVES = "curves.json"


def write_curves(path, res, corner, printed):
    """The run's gain curves for scripts/plot_ctle_corners.py: {corner, f_hz (the sweep's grid,
    the same for every code), codes: {"b,pw": gain in dB on f_hz}, printed: {key: the text the
    bench printed}} (the plot recomputes those figures from the curves and fails unless they
    agree)."""
    import json
    grids = {tuple(np.round(np.asarray(r["f"], dtype=float), 3)) for r in res.values()}
    if len(grids) != 1:
        fail("the codes' ac runs have different frequency grids")
    f = np.asarray(next(iter(res.values()))["f"], dtype=float)
    Path(path).write_text(json.dumps(dict(
        corner=corner, f_hz=[float(x) for x in f],
        codes={f"{b},{pw}": [float(x) for x in r["db"]] for (b, pw), r in sorted(res.items())},
        printed=printed)) + "\n")


def codes_swept():
    codes = [(b, 0) for b in range(16)] + [(b, 7) for b in range(16)]
    codes += [(PW_BOOST, pw) for pw in range(1, 7)]
    return codes


def plot(res, corner, folder):
    """plots/ctle_boost.png and plots/ctle_peak_width.png from this run: on the left the gain
    against frequency, one curve a code, coloured by the code (a colour bar, no legend); on the
    right the figure that the code moves, with the specification's limit drawn (from the
    locked limits); the run (corner, folder, commit) in the caption."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib import cm, colors
    from unmurk import plotinfo
    out = ROOT / "plots"
    out.mkdir(exist_ok=True)
    low, high, shift = (plotinfo.limit(n) for n in ("boost_low_ss", "boost_high_ss", "peak_width_shift"))
    how = f"by hand at {corner}, schematic (ngspice ac, four slicers' load)"
    if os.environ.get("SIGNOFF_DIR"):
        how = f"signoff at {corner}, schematic (ngspice ac, four slicers' load)"
    caption = plotinfo.caption([folder], how=how)

    def gain_panel(ax, codes, which, cbar_label, fig):
        cmap = plt.get_cmap("viridis")
        n = len(codes)
        norm = colors.Normalize(vmin=-0.5, vmax=n - 0.5)
        for i, c in enumerate(codes):
            r = res[c]
            ax.semilogx(r["f"], r["db"], color=cmap(norm(c[which])), lw=1.1)
        top = max(float(np.max(res[c]["db"])) for c in codes)
        ax.set_ylim(top=top + 3.0)                # room for the lines' labels above the curves
        for fx, text, ha, k in ((ctle.F_MID, "3 GHz ", "right", 0.93), (ctle.F_NYQ, " 6.25 GHz", "left",
                                                                         1.07)):
            ax.axvline(fx, color="0.45", lw=0.8, ls="--")
            ax.text(fx * k, 0.97, text, transform=ax.get_xaxis_transform(), ha=ha, va="top",
                    fontsize=8, color="0.3")
        ax.set_xlim(ctle.F_START, F_STOP)
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("gain, CTLE output over pads (dB)")
        ax.grid(True, which="both", lw=0.3)
        sm = cm.ScalarMappable(norm=norm, cmap=cmap)
        cb = fig.colorbar(sm, ax=ax, pad=0.02, ticks=range(0, n, 1 if n <= 8 else 3))
        cb.set_label(cbar_label)

    # the boost: gain at 6.25 GHz over DC against the boost code, both ends of the peak width
    def finish(fig, name):
        fig.suptitle(f"CTLE at {corner}, transistors, loaded by four slicers", fontsize=11)
        fig.text(0.01, 0.01, caption, fontsize=7.5, color="0.3")
        fig.tight_layout(rect=(0, 0.04, 1, 1))
        fig.savefig(out / name)
        plt.close(fig)
        print(f"plot written: plots/{name}", file=sys.stderr)

    fig, (ax, bx) = plt.subplots(1, 2, figsize=(9.6, 4.3), dpi=90, gridspec_kw=dict(width_ratios=(1.45, 1)))
    gain_panel(ax, [(b, 0) for b in range(16)], 0, "boost code (peak width 0)", fig)
    ax.set_title("Gain over the boost code", fontsize=10)
    for pw, mk in ((0, "o"), (7, "s")):
        bx.plot(range(16), [ctle.boost_db(res[(b, pw)]) for b in range(16)], mk + "-", ms=3.5, lw=1,
                label=f"peak width {pw}")
    bx.axhline(low["max"], color="tab:red", lw=1, ls=":")
    bx.text(15, low["max"] - 0.3, f"lowest codes (0, 0): at most {low['max']:g} dB at "
            f"{'/'.join(low['corners'])}", ha="right", va="top", fontsize=8, color="tab:red")
    bx.axhline(high["min"], color="tab:red", lw=1, ls="--")
    bx.text(15, high["min"] - 0.3, f"highest codes (15, 7): at least {high['min']:g} dB at "
            f"{'/'.join(high['corners'])}", ha="right", va="top", fontsize=8, color="tab:red")
    bx.plot([0, 15], [ctle.boost_db(res[LOWEST]), ctle.boost_db(res[HIGHEST])], "*", color="tab:red", ms=9,
            label="the rows' codes")
    bx.set_xlabel("boost code")
    bx.set_ylabel("boost: gain at 6.25 GHz over DC (dB)")
    bx.set_title(f"Boost at {corner} against the limits", fontsize=10)
    bx.grid(True, lw=0.3)
    bx.legend(fontsize=8, loc="center right", bbox_to_anchor=(1.0, 0.42))
    finish(fig, "ctle_boost.png")

    # the peak width: the slope gain(3 GHz) - gain(6.25 GHz) against the code, at mid-scale boost
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(9.6, 4.3), dpi=90, gridspec_kw=dict(width_ratios=(1.45, 1)))
    gain_panel(ax, [(PW_BOOST, pw) for pw in range(8)], 1, f"peak-width code (boost {PW_BOOST})", fig)
    ax.set_title("Gain over the peak-width code", fontsize=10)
    slopes = [ctle.slope_db(res[(PW_BOOST, pw)]) for pw in range(8)]
    bx.plot(range(8), slopes, "o-", ms=3.5, lw=1)
    need = slopes[0] + shift["min"]
    bx.axhline(need, color="tab:red", lw=1, ls="--")
    bx.text(7, need + 0.1, f"code 7 at least {shift['min']:g} dB above code 0", ha="right", va="bottom",
            fontsize=8, color="tab:red")
    bx.annotate("", xy=(7, slopes[7]), xytext=(7, slopes[0]),
                arrowprops=dict(arrowstyle="<->", color="0.3", lw=0.8))
    bx.text(6.8, 0.5 * (slopes[0] + slopes[7]), f"shift {slopes[7] - slopes[0]:.2f} dB", ha="right",
            va="center", fontsize=8)
    bx.axhline(slopes[0], color="0.6", lw=0.6)
    bx.set_xlabel("peak-width code")
    bx.set_ylabel(f"gain(3 GHz) - gain(6.25 GHz), boost {PW_BOOST} (dB)")
    bx.set_title(f"Peak-width shift at {corner} against the limit", fontsize=10)
    bx.grid(True, lw=0.3)
    finish(fig, "ctle_peak_width.png")


def main():
    tools.need('ctle_ac', ['ngspice'])
    cost.track("ctle_ac")
    ngspice.yield_to_lane()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--plot", action="store_true", help="also draw the two response plots")
    args = ap.parse_args()
    work = ngspice.work_dir("ctle_ac")
    if not (ROOT / "circuits" / "ctle.sp").exists():
        fail("circuits/ctle.sp is missing")
    if not os.environ.get("SIGNOFF_NETLIST"):
        for c in ctle.CELLS:
            if not (ROOT / "circuits" / f"{c}.sp").exists():
                fail(f"circuits/{c}.sp is missing: the bench loads the CTLE with the real cell")
    try:
        op, res = ctle.sweep(codes_swept(), work, f_stop=F_STOP)
    except ngspice.SpiceError as e:
        fail(str(e))
    corner = ngspice.corner_name()
    vdd = ngspice.corner_value("vdd")

    lo, hi = res[LOWEST], res[HIGHEST]
    shift = ctle.slope_db(res[(PW_BOOST, 7)]) - ctle.slope_db(res[(PW_BOOST, 0)])
    steps = [ctle.boost_db(res[(b + 1, pw)]) - ctle.boost_db(res[(b, pw)]) for pw in (0, 7) for b in range(15)]
    dcs = [r["dc_db"] for r in res.values()]

    printed = {}                      # the figures that the corners' plot checks, as printed

    def show(key, text):
        printed[key] = text
        print(f"{key} = {text}")

    show("boost_lowest_db", f"{ctle.boost_db(lo):.3f}")
    show("boost_highest_db", f"{ctle.boost_db(hi):.3f}")
    show("peak_width_shift_db", f"{shift:.3f}")
    print(f"dc_gain_lowest_db = {lo['dc_db']:.3f}")
    print(f"dc_gain_highest_db = {hi['dc_db']:.3f}")
    print(f"dc_gain_min_db = {min(dcs):.3f}")
    print(f"dc_gain_max_db = {max(dcs):.3f}")
    print(f"boost_step_min_db = {min(steps):.3f}")
    print(f"gain_625_highest_db = {hi['g625_db']:.3f}")
    for b, pw in PEAK_CODES:
        r = res[(b, pw)]
        try:
            fp, gp, at_end = ctle.peak(r["f"], r["db"])
        except ngspice.SpiceError as e:
            fail(str(e))
        show(f"peak_freq_b{b}_ghz", f"{fp / 1e9:.3f}")
        show(f"peak_gain_b{b}_db", f"{gp:.3f}")
        show(f"peak_at_sweep_end_b{b}", f"{int(at_end)}")
        print(f"gain_40g_b{b}_db = {r['db'][-1]:.3f}")
    print(f"ctle_supply_ua = {op['ctle_ua']:.2f}")
    print(f"ctle_power_uw = {op['ctle_ua'] * vdd:.2f}")
    print(f"rx_term_supply_ua = {op['term_ua']:.2f}")
    print(f"iref_ua = {op['iref_ua']:.2f}")
    print(f"out_cm_v = {op['out_cm']:.4f}")
    print(f"mid_cm_v = {op['mid_cm']:.4f}")
    print(f"pad_cm_v = {op['pad_cm']:.4f}")
    print(f"vbn_v = {op['vbn_v']:.4f}")
    print(f"codes_swept = {len(res)}")
    print("slicer_loads = 4")
    print(f"f_stop_ghz = {res[LOWEST]['f'][-1] / 1e9:.3f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cost_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    write_curves(work / CURVES, res, corner, printed)
    if args.plot:
        plot(res, corner, work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
