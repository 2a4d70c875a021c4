#!/usr/bin/env python3
"""Draw the model's margin scan at the adapted code on the 16 dB channel: plots/margin_16db.png.

Reads the run folders of the bench `model` (one a corner; those given that exist): the
noise-free waveform of every code from the exhaustive sweep (sweep_16db/sweep.txt, the
bits that the sweep simulated), the adapted code (model.json), and the model's stated noise
and jitter (params/model_params.txt: ctle_noise_v of the adapted code, clk_rj_s).  At each
error rate from 1e-3 to 1e-15 the dual-tail estimate of the model bench's 1e-12 figures
(training.margins_1e12 with the Q of that rate, 0.5 erfc(Q / sqrt 2) = rate): the horizontal
margin, the eye's width at a mask of Q sigma_v less 2 Q sigma_t, drawn as a bathtub (its two
walls, the eye's edges at that mask moved in by Q sigma_t each, from the data clock, from
eye.eye_scan as margins_1e12 calls it), and the vertical margin, the inner eye height at the
data clock, the worst over +-Q sigma_t, less 2 Q sigma_v.  These are estimates from a
noise-free eye with Gaussian tails, not counted errors: the model bench writes no error
counts against the sampling phase.  At 1e-12 the scan takes the bench's own Q
(training.Q_1E12) and must give the figures that the bench printed in its log (command.log:
eye_width_1e12_ui, eye_height_1e12_mv) to their printed digits, or the script fails.

Run: `python3 scripts/plot_margins.py MODEL_FOLDER ... [--run NAME] [--out PNG]`.  Exits
non-zero, naming what, when a file is missing or garbled or a figure disagrees with the log.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from unmurk import eye as eyelib  # noqa: E402
from unmurk import rnm, training  # noqa: E402

BERS = tuple(10.0 ** -k for k in np.arange(3, 15.01, 0.25))
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def q_of_ber(ber):
    """Q with 0.5 erfc(Q / sqrt 2) = ber, for 0 < ber < 0.5 (bisection to 1e-12)."""
    ber = float(ber)
    if not (math.isfinite(ber) and 0 < ber < 0.5):
        raise ValueError(f"an error rate must lie between 0 and 0.5, not {ber!r}")
    lo, hi = 0.0, 40.0
    while hi - lo > 1e-12:
        mid = 0.5 * (lo + hi)
        if 0.5 * math.erfc(mid / math.sqrt(2)) > ber:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def margin_at(entry, sigma_v, sigma_t, q, ui=training.UI):
    """One point of the scan at Q = q: dict(q, width_ui, height_v, left_ui, right_ui).

    width_ui and height_v are training.margins_1e12(entry, sigma_v, sigma_t, q); left_ui and
    right_ui are the bathtub's walls, in UI from the data clock (the cursor): the eye's edges
    at the mask q sigma_v (eye.eye_scan, as margins_1e12 calls it) moved in by q sigma_t each,
    so that right - left is width_ui (negative where the estimate is closed).  A closed eye at
    that mask gives nan walls."""
    w, h = training.margins_1e12(entry, sigma_v, sigma_t, q=q)
    t, y, bits, t_first, cursor = entry
    t0 = t_first + cursor - 0.5 * ui
    e = eyelib.eye_scan(t, y, ui, np.asarray(bits), t0, q * sigma_v)
    if e.width > 0:
        left = (e.left - 0.5 * ui + q * sigma_t) / ui
        right = (e.right - 0.5 * ui - q * sigma_t) / ui
    else:
        left = right = float("nan")
    return dict(q=q, width_ui=w, height_v=h, left_ui=left, right_ui=right)


def scan(entry, sigma_v, sigma_t, bers=BERS):
    """margin_at at the Q of each error rate in `bers`: a list of dicts with `ber` added."""
    return [dict(margin_at(entry, sigma_v, sigma_t, q_of_ber(b)), ber=b) for b in bers]


def log_values(path, keys):
    """{key: float} of `key = number` lines in a bench's log; ValueError when the log or a key
    is missing or a value is no number."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ValueError(f"{path}: the bench's log can't be read ({e})") from None
    out = {}
    for ln in text.splitlines():
        k, sep, v = ln.partition("=")
        if sep and k.strip() in keys:
            try:
                out[k.strip()] = float(v.split()[0])
            except (ValueError, IndexError):
                raise ValueError(f"{path}: {k.strip()} = {v.strip()!r} is no number") from None
    missing = [k for k in keys if k not in out]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} in the bench's log")
    return out


def read_corner(folder, ch=16):
    """Everything the scan needs from one model run folder: dict(corner, code, status, entry,
    sigma_v, sigma_t, nbits)."""
    folder = Path(folder)
    try:
        meta = json.loads((folder / "model.json").read_text())
        c = meta["channels"][str(ch)]
        code, status, corner = (int(c["boost"]), int(c["pw"])), int(c["status"]), str(meta["corner"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ValueError(f"{folder / 'model.json'}: no adapted code of the {ch} dB channel ({e!r})") from None
    p = training.read_params(folder / "params" / "model_params.txt")
    sw = rnm.read_sweep(folder / f"sweep_{ch}db" / "sweep.txt")
    return dict(corner=corner, code=code, status=status, entry=sw[code],
                sigma_v=float(p["ctle_noise_v"][code[0] * 8 + code[1]]), sigma_t=float(p["clk_rj_s"]),
                nbits=int(np.asarray(sw[code][2]).size), folder=folder)


def check_log(r, width_ui, height_mv):
    """The 1e-12 point against the bench's printed figures (4 and 2 decimals)."""
    got = log_values(r["folder"] / "command.log", ["eye_width_1e12_ui", "eye_height_1e12_mv"])
    if abs(got["eye_width_1e12_ui"] - width_ui) > 0.5e-4 + 1e-9 or \
            abs(got["eye_height_1e12_mv"] - height_mv) > 0.5e-2 + 1e-9:
        raise ValueError(f"{r['folder']}: at 1e-12 the scan gives {width_ui:.4f} UI, {height_mv:.2f} mV; the "
                         f"bench printed {got['eye_width_1e12_ui']:.4f} UI, {got['eye_height_1e12_mv']:.2f} mV")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folders", nargs="+")
    ap.add_argument("--run", default="", help="name of the run, for the caption")
    ap.add_argument("--out", default=str(ROOT / "plots" / "margin_16db.png"))
    a = ap.parse_args()
    rows, skipped = [], []
    try:
        for f in a.folders:
            r = read_corner(f)
            if r["status"] != training.STATUS_LOCKED:
                skipped.append(f"{r['corner']} (training ended unlocked, status {r['status']})")
                continue
            r["scan"] = scan(r["entry"], r["sigma_v"], r["sigma_t"])
            r["at12"] = margin_at(r["entry"], r["sigma_v"], r["sigma_t"], training.Q_1E12)
            check_log(r, r["at12"]["width_ui"], r["at12"]["height_v"] * 1e3)
            rows.append(r)
    except (OSError, ValueError, KeyError) as e:
        print(f"plot_margins: FAILED: {e}", file=sys.stderr)
        return 1
    if not rows:
        print(f"plot_margins: FAILED: no corner with a locked training ({', '.join(skipped)})", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from unmurk import plotinfo
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(9.0, 4.6), dpi=100, gridspec_kw=dict(width_ratios=(1.3, 1)))
    for r in rows:
        col = COLOURS.get(r["corner"], None)
        s = r["scan"]
        ber = np.array([x["ber"] for x in s])
        ok = np.array([x["right_ui"] >= x["left_ui"] for x in s])
        z = r["at12"]
        lab = (f"{r['corner']}: code {r['code'][0]}, {r['code'][1]}; noise {r['sigma_v'] * 1e3:.2f} mV, "
               f"jitter {r['sigma_t'] * 1e12:.2f} ps rms; {z['width_ui']:.3f} UI at 1e-12")
        ax.plot([x["left_ui"] for x, k in zip(s, ok) if k], ber[ok], color=col, lw=1.3, label=lab)
        ax.plot([x["right_ui"] for x, k in zip(s, ok) if k], ber[ok], color=col, lw=1.3)
        ax.plot([z["left_ui"], z["right_ui"]], [1e-12, 1e-12], "|", color=col, ms=8)
        bx.plot([x["height_v"] * 1e3 for x in s], ber, color=col, lw=1.3,
                label=f"{r['corner']}: {z['height_v'] * 1e3:.1f} mV at 1e-12")
        bx.plot([z["height_v"] * 1e3], [1e-12], "o", color=col, ms=4)
    for axis in (ax, bx):
        axis.set_yscale("log")
        axis.set_ylim(1e-15, 1e-3)
        axis.axhline(1e-12, color="0.4", lw=0.7, ls="--")
        axis.grid(alpha=0.3, which="both", lw=0.4)
        axis.set_ylabel("estimated error rate")
    ax.set_xlim(-0.6, 0.6)
    ax.set_xlabel("sampling phase from the data clock (UI, 80 ps)")
    ax.set_title("horizontal: the eye at a mask of Q x noise,\nless Q x jitter at each edge", fontsize=9)
    ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.17))
    bx.set_xlabel("vertical margin at the data clock (mV)")
    bx.set_title("vertical: the inner eye height, worst\nover +-Q x jitter, less 2 Q x noise", fontsize=9)
    bx.legend(fontsize=7, loc="upper right")
    nb = sorted({r["nbits"] for r in rows})
    fig.suptitle("Model, 16 dB channel, adapted code: margins against the error rate (Gaussian estimate "
                 f"from a noise-free eye of {'/'.join(map(str, nb))} bits)"
                 + (f"; not drawn: {', '.join(skipped)}" if skipped else ""), fontsize=9.5)
    fig.text(0.01, 0.01, plotinfo.caption([r["folder"] for r in rows], run=a.run,
                                          how="model (Verilator), the exhaustive sweep (noise off) at the "
                                              "adapted code; the model's stated noise and jitter; not counted errors",
                                          width=140), fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(a.out)
    print(f"plot_margins: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
