#!/usr/bin/env python3
"""Draw the CTLE's gain at each corner side by side: plots/ctle_corners.png.

Reads the run folders of the bench `ctle_ac` (benches/ctle_ac.py; one a corner, those given,
by hand in build/ctle_ac/CORNER/ or a signoff run's spec/ctle_ac/CORNER/): the gain curve of
every code the bench swept, in transistors, from the run's curves.json.  The figures that the
bench printed (boost at the lowest and highest codes, the peak-width shift, the peak frequency
and gain at boost 15 and 8, peak width 0) are computed again from those curves with the bench's
own functions (scripts/unmurk/ctle.py: boost_db, slope_db, peak) and must agree with the
printed ones to their printed digits, or the script fails: the plot shows the bench's curves
and figures, not a reading of its own.

Two panels: the gain against frequency at each corner (the highest codes 15,7, boost 15 at peak
width 0 and the lowest codes 0,0), each corner's boost-15 peak marked with its frequency and
gain, and the boost (gain at 6.25 GHz over DC) against the boost code at peak width 0 and 7 at
each corner, with the specification's boost rows (boost_low_ss, boost_high_ss: they bind at ss)
drawn.

Run: `python3 scripts/plot_ctle_corners.py CTLE_AC_FOLDER ... [--run NAME] [--out PNG]`.
Exits non-zero, naming what, when a folder's curves are missing or garbled, two folders are of
one corner, or a figure disagrees with the bench's printed one.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import ctle  # noqa: E402

CURVES = "curves.json"
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
ORDER = ("tt", "ss", "ff")
LOWEST, HIGHEST, PW_BOOST = (0, 0), (15, 7), 8
SHOWN = ((HIGHEST, "-", "codes 15,7 (highest)"), ((15, 0), "--", "codes 15,0"), (LOWEST, ":", "codes 0,0 (lowest)"))
# (printed key, decimals): the figures checked against the bench's
CHECKED = (("boost_lowest_db", 3), ("boost_highest_db", 3), ("peak_width_shift_db", 3),
           ("peak_freq_b15_ghz", 3), ("peak_gain_b15_db", 3), ("peak_freq_b8_ghz", 3), ("peak_gain_b8_db", 3))


class PlotError(ValueError):
    pass


def read_curves(folder):
    """{corner, f (array), codes: {(b, pw): curve dict as ctle.figures gives}, printed} of a run."""
    path = Path(folder) / CURVES
    try:
        d = json.loads(path.read_text())
    except OSError as e:
        raise PlotError(f"{path}: can't be read ({e}); the bench ctle_ac writes it") from None
    except json.JSONDecodeError as e:
        raise PlotError(f"{path}: garbled ({e})") from None
    for k in ("corner", "f_hz", "codes", "printed"):
        if k not in d:
            raise PlotError(f"{path}: no {k!r}")
    f = np.asarray(d["f_hz"], dtype=float)
    if f.ndim != 1 or f.size < 3 or np.any(np.diff(f) <= 0) or f[0] > ctle.F_MID or f[-1] < ctle.F_NYQ:
        raise PlotError(f"{path}: f_hz is not a rising grid through 3 and 6.25 GHz")
    codes = {}
    for key, db in d["codes"].items():
        try:
            b, pw = (int(x) for x in key.split(","))
        except ValueError:
            raise PlotError(f"{path}: code {key!r} is not 'boost,peak width'") from None
        db = np.asarray(db, dtype=float)
        if db.shape != f.shape or not np.all(np.isfinite(db)):
            raise PlotError(f"{path}: code {key}: {db.size} gains for {f.size} frequencies, or not finite")
        codes[(b, pw)] = ctle.figures(f, 10 ** (db / 20))
    need = [LOWEST, HIGHEST, (15, 0), (8, 0)] + [(b, pw) for pw in (0, 7) for b in range(16)] \
        + [(PW_BOOST, pw) for pw in range(8)]
    lack = sorted({c for c in need if c not in codes})
    if lack:
        raise PlotError(f"{path}: no curve for code(s) {', '.join(f'{b},{pw}' for b, pw in lack)}")
    return dict(corner=str(d["corner"]), f=f, codes=codes, printed=dict(d["printed"]))


def figures(run):
    """The bench's printed figures, computed again from the run's curves."""
    c = run["codes"]
    out = {"boost_lowest_db": ctle.boost_db(c[LOWEST]), "boost_highest_db": ctle.boost_db(c[HIGHEST]),
           "peak_width_shift_db": ctle.slope_db(c[(PW_BOOST, 7)]) - ctle.slope_db(c[(PW_BOOST, 0)])}
    for b in (15, 8):
        fp, gp, _ = ctle.peak(c[(b, 0)]["f"], c[(b, 0)]["db"])
        out[f"peak_freq_b{b}_ghz"] = fp / 1e9
        out[f"peak_gain_b{b}_db"] = gp
    return out


def check(run, folder):
    """PlotError unless every CHECKED figure of the curves equals the printed one to its digits."""
    mine = figures(run)
    for key, dec in CHECKED:
        if key not in run["printed"]:
            raise PlotError(f"{folder}: the bench printed no {key}")
        try:
            theirs = float(run["printed"][key])
        except ValueError:
            raise PlotError(f"{folder}: {key} = {run['printed'][key]!r} is no number") from None
        if abs(round(mine[key], dec) - theirs) > 0.51 * 10 ** -dec:
            raise PlotError(f"{folder}: {key} from the curves is {mine[key]:.{dec}f}, the bench printed "
                            f"{theirs:.{dec}f}")
    return mine


def load(folders):
    """[(corner, run, figures)] in the corners' order; a corner given twice fails."""
    runs = {}
    for folder in folders:
        run = read_curves(folder)
        if run["corner"] in runs:
            raise PlotError(f"two folders of corner {run['corner']}")
        runs[run["corner"]] = (run, check(run, folder), folder)
    order = [c for c in ORDER if c in runs] + sorted(c for c in runs if c not in ORDER)
    return [(c, runs[c][0], runs[c][1], runs[c][2]) for c in order]


def draw(loaded, out, run_name=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from unmurk import plotinfo
    low, high = plotinfo.limit("boost_low_ss"), plotinfo.limit("boost_high_ss")
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(11.5, 4.8), dpi=90, gridspec_kw=dict(width_ratios=(1.4, 1)))
    for corner, run, fig_, _ in loaded:
        col = COLOURS.get(corner, "0.3")
        for code, ls, what in SHOWN:
            r = run["codes"][code]
            ax.semilogx(r["f"], r["db"], ls, color=col, lw=1.1, label=f"{corner}, {what}")
        fp, gp = fig_["peak_freq_b15_ghz"], fig_["peak_gain_b15_db"]
        ax.plot([fp * 1e9], [gp], "v", color=col, ms=7)
        for pw, mk, ls in ((0, "o", "-"), (7, "s", "--")):
            bx.plot(range(16), [ctle.boost_db(run["codes"][(b, pw)]) for b in range(16)], mk + ls, color=col,
                    ms=3, lw=1, label=f"{corner}, peak width {pw}")
    peaks = ["peak of codes 15,0 (v) and 8,0, the bench's:"] + [
        f"{c}: {fg['peak_freq_b15_ghz']:.2f} GHz, {fg['peak_gain_b15_db']:.2f} dB;  "
        f"{fg['peak_freq_b8_ghz']:.2f} GHz, {fg['peak_gain_b8_db']:.2f} dB" for c, _, fg, _ in loaded]
    ax.text(0.02, 0.97, "\n".join(peaks), transform=ax.transAxes, ha="left", va="top", fontsize=7.5,
            family="monospace", bbox=dict(boxstyle="round", fc="white", ec="0.7", lw=0.6))
    ax.axvline(ctle.F_NYQ, color="0.45", lw=0.8, ls="--")
    ax.text(ctle.F_NYQ * 0.93, 0.03, "6.25 GHz", transform=ax.get_xaxis_transform(), ha="right", fontsize=8,
            color="0.3")
    ax.set_xlim(ctle.F_START, loaded[0][1]["f"][-1])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain, CTLE output over pads (dB)")
    ax.set_title("Gain at the highest, boost-15 and lowest codes", fontsize=9.5)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6.5, ncol=len(loaded), loc="center left", bbox_to_anchor=(0.0, 0.52))
    bx.axhline(low["max"], color="0.2", lw=1, ls=":")
    bx.text(15, low["max"] + 0.3, f"boost_low_ss: codes 0,0 at most {low['max']:g} dB at "
            f"{'/'.join(low['corners'])}", ha="right", va="bottom", fontsize=7.5)
    bx.axhline(high["min"], color="0.2", lw=1, ls="--")
    bx.text(15, high["min"] + 0.3, f"boost_high_ss: codes 15,7 at least {high['min']:g} dB at "
            f"{'/'.join(high['corners'])}", ha="right", va="bottom", fontsize=7.5)
    bx.set_xlabel("boost code")
    bx.set_ylabel("boost: gain at 6.25 GHz over DC (dB)")
    bx.set_title("Boost against the code, and the specification's rows", fontsize=9.5)
    bx.grid(True, lw=0.3)
    bx.legend(fontsize=6.5, loc="upper left")
    corners = "/".join(c for c, *_ in loaded)
    fig.suptitle(f"CTLE at {corners}: transistors, loaded by four slicers", fontsize=11)
    cap = plotinfo.caption([f for *_, f in loaded], run=run_name,
                           how="schematic (ngspice ac of the bench ctle_ac at each corner, four slicers' load)",
                           width=170)
    fig.text(0.01, 0.01, cap, fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folders", nargs="+", help="ctle_ac run folders, one a corner")
    ap.add_argument("--run", default="", help="the run's name, for the caption")
    ap.add_argument("--out", default=str(ROOT / "plots" / "ctle_corners.png"))
    a = ap.parse_args(argv)
    try:
        loaded = load(a.folders)
        draw(loaded, a.out, a.run)
    except (PlotError, KeyError, ValueError) as e:
        print(f"plot_ctle_corners: FAILED: {e}", file=sys.stderr)
        return 1
    for corner, _, fg, _ in loaded:
        print(f"{corner}: boost {fg['boost_lowest_db']:.3f} .. {fg['boost_highest_db']:.3f} dB, boost-15 peak "
              f"{fg['peak_freq_b15_ghz']:.3f} GHz {fg['peak_gain_b15_db']:.3f} dB, boost-8 peak "
              f"{fg['peak_freq_b8_ghz']:.3f} GHz", file=sys.stderr)
    print(f"plot written: {a.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
