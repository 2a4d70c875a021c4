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
ngspice run).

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

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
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


def codes_swept():
    codes = [(b, 0) for b in range(16)] + [(b, 7) for b in range(16)]
    codes += [(PW_BOOST, pw) for pw in range(1, 7)]
    return codes


def plot(res, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = ROOT / "plots"
    out.mkdir(exist_ok=True)
    jobs = [("ctle_boost.png", [(b, 0) for b in range(16)], lambda c: f"b={c[0]}",
             f"CTLE gain over the boost code, peak width 0 ({corner}, transistors, 4 slicers)"),
            ("ctle_peak_width.png", [(PW_BOOST, pw) for pw in range(8)], lambda c: f"pw={c[1]}",
             f"CTLE gain over the peak-width code, boost {PW_BOOST} ({corner}, transistors, 4 slicers)")]
    for name, codes, label, title in jobs:
        fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
        cmap = plt.get_cmap("viridis")
        for i, c in enumerate(codes):
            r = res[c]
            ax.semilogx(r["f"], r["db"], color=cmap(i / max(1, len(codes) - 1)), lw=1.2, label=label(c))
        for fx in (ctle.F_MID, ctle.F_NYQ):
            ax.axvline(fx, color="0.6", lw=0.8, ls="--")
        ax.set_xlim(ctle.F_START, F_STOP)
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("gain, output over pads (dB)")
        ax.set_title(title, fontsize=9)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=6, ncol=2, loc="upper left")
        fig.tight_layout()
        fig.savefig(out / name)
        plt.close(fig)
        print(f"plot written: plots/{name}", file=sys.stderr)


def main():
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

    print(f"boost_lowest_db = {ctle.boost_db(lo):.3f}")
    print(f"boost_highest_db = {ctle.boost_db(hi):.3f}")
    print(f"peak_width_shift_db = {shift:.3f}")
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
        print(f"peak_freq_b{b}_ghz = {fp / 1e9:.3f}")
        print(f"peak_gain_b{b}_db = {gp:.3f}")
        print(f"peak_at_sweep_end_b{b} = {int(at_end)}")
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
    if args.plot:
        plot(res, corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
