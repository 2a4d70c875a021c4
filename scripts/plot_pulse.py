#!/usr/bin/env python3
"""Draw the 16 dB channel's pulse response before and after the CTLE: plots/pulse_16db_<corner>.png.

Reads one run folder of the bench `model` (default make model's,
build/signoff/unmurk.sim.model/spec/model/tt): its block runs' ngspice results in params/
(params/channels/s21_channel_16db.txt and .log, the channel's S21dd between 50 ohm ports
from DC; params/ctle_ac/ac_<k>.txt, the CTLE's complex gain from its pads to its output as
the lane loads it, code k = 8 x boost + peak width), the adapted code of the 16 dB channel
from model.json, and the model's taps from params/model_params.txt.  Both pulses are the
response to one 80 ps bit of 1 V (open circuit, 25 ps linear edges, launched at t = 0) by
the project's own FFT pulse, as the first lane's bench rule computes it
(scripts/unmurk/lanepick.py combined_pulses): channel.pulse_spectrum, S21/2 for the
channel alone, times lanepick.ctle_on_grid of the code's CTLE gain after it,
channel.fft_pulse.  Each pulse's peak-distortion opening at its best phase
(lanepick.pulse_eye) is in the legend and its UI-spaced samples are marked.  Beside them,
dashed, the model's own pulse at the adapted code from its taps (training.pulse): the
response that the model trains on.  So the plot is from the schematic (ngspice ac runs of
the netlists at the run's corner), with the model's taps as a check.

Run: `python3 scripts/plot_pulse.py [MODEL_FOLDER] [--run NAME] [--out PNG]`.  Exits
non-zero, naming what, when a file is missing or garbled.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from unmurk import channel, ctle, lanepick, ngspice  # noqa: E402

CHANNEL = "channel_16db"
BEFORE_UI, AFTER_UI = 4, 14      # the plot's window: UI before and after the CTLE pulse's peak


def read_s21(folder, name=CHANNEL):
    """(f, s21) from channel.sweep's files in `folder`: s21_<name>.txt (the ac points, df .. fmax)
    and the DC point s21_dc in s21_<name>.log.  The points must be the grid df, 2 df ... that
    channel.frequency_grid makes; ValueError naming the file otherwise, or when a file is missing,
    a value is not finite, or the DC point is missing."""
    folder = Path(folder)
    data, log = folder / f"s21_{name}.txt", folder / f"s21_{name}.log"
    try:
        fa, (re, im) = ngspice.read_wrdata(data, 2)
        h0 = ngspice.measures(log.read_text(), ["s21_dc"])["s21_dc"]
    except (OSError, ngspice.SpiceError) as e:
        raise ValueError(f"{data.parent}: the channel's S21: {e}") from None
    if fa.size < 2 or not fa[0] > 0:
        raise ValueError(f"{data}: no ac points from a positive first frequency")
    df = float(fa[0])
    f = channel.frequency_grid(df * fa.size, df)
    if np.max(np.abs(fa - f[1:])) > 1e-6 * df:
        raise ValueError(f"{data}: the ac points are not the uniform grid {df:g} .. {df * fa.size:g} Hz")
    s21 = np.concatenate([[h0 + 0j], re + 1j * im])
    if not np.all(np.isfinite(s21)):
        raise ValueError(f"{data}: S21 holds values that are not finite")
    return f, s21


def read_ctle(folder, code):
    """(fc, hc) of one (boost, peak width) code from ctle.sweep's ac_<k>.txt in `folder`
    (k = 8 x boost + peak width, the block runs' order), swept to lanepick.CTLE_F_STOP."""
    b, pw = (int(x) for x in code)
    if not (0 <= b < 16 and 0 <= pw < 8):
        raise ValueError(f"CTLE code {code} is outside boost 0..15, peak width 0..7")
    try:
        return ctle.read_curve(Path(folder) / f"ac_{8 * b + pw}.txt", ctle.n_points(lanepick.CTLE_F_STOP))
    except ngspice.SpiceError as e:
        raise ValueError(str(e)) from None


def pulses(f, s21, fc, hc, dt=lanepick.DT):
    """(t, before, after): the response to one 80 ps bit of 1 V through the channel alone
    (S21/2) and through the channel and the CTLE (S21/2 times the CTLE's gain put on the grid
    by lanepick.ctle_on_grid), by channel.fft_pulse, as lanepick.combined_pulses has them."""
    f = np.asarray(f, float)
    x = channel.pulse_spectrum(f, amp=1.0, bit=lanepick.UI, t_start=0.0)
    t, before = channel.fft_pulse(f, np.asarray(s21) / 2, x, dt)
    h = lanepick.ctle_on_grid(f, np.asarray(fc, float), np.asarray(hc, complex), float(fc[-1]))
    _, after = channel.fft_pulse(f, np.asarray(s21) / 2 * h, x, dt)
    return t, before, after


def adapted_code(folder, ch=16):
    """(boost, pw, status) of channel `ch` from the model bench's model.json."""
    path = Path(folder) / "model.json"
    try:
        c = json.loads(path.read_text())["channels"][str(ch)]
        return int(c["boost"]), int(c["pw"]), int(c["status"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ValueError(f"{path}: no adapted code of the {ch} dB channel ({e!r})") from None


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?",
                    default=str(ROOT / "build" / "signoff" / "unmurk.sim.model" / "spec" / "model" / "tt"))
    ap.add_argument("--run", default="", help="name of the run, for the caption")
    ap.add_argument("--out", default=None, help="the PNG (default plots/pulse_16db_<corner>.png)")
    a = ap.parse_args()
    folder = Path(a.folder)
    try:
        corner = json.loads((folder / "model.json").read_text())["corner"]
        b, pw, status = adapted_code(folder)
        f, s21 = read_s21(folder / "params" / "channels")
        fc, hc = read_ctle(folder / "params" / "ctle_ac", (b, pw))
        t, before, after = pulses(f, s21, fc, hc)
        from unmurk import training
        p = training.read_params(folder / "params" / "model_params.txt")
        tm, ym = training.pulse(p, 16, (b, pw))
    except (OSError, ValueError, KeyError) as e:
        print(f"plot_pulse: FAILED: {e}", file=sys.stderr)
        return 1
    ui = lanepick.UI
    o_b, tc_b = lanepick.pulse_eye(t, before)
    o_a, tc_a = lanepick.pulse_eye(t, after)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from unmurk import plotinfo
    fig, ax = plt.subplots(figsize=(7.6, 4.6), dpi=100)
    lo, hi = tc_a - BEFORE_UI * ui, tc_a + AFTER_UI * ui
    for y, tc, o, colour, label in (
            (before, tc_b, o_b, "tab:gray", "channel alone (S21/2)"),
            (after, tc_a, o_a, "tab:blue", f"channel and CTLE at the adapted code {b}, {pw}")):
        keep = (t >= lo) & (t <= hi)
        ax.plot(t[keep] * 1e9, y[keep] * 1e3, color=colour, lw=1.4,
                label=f"{label}: peak {y.max() * 1e3:.1f} mV, opening {o * 1e3:+.1f} mV")
        ks = np.arange(-BEFORE_UI, AFTER_UI + 1)
        ts = tc + ks * ui
        ts = ts[(ts >= lo) & (ts <= hi)]
        ax.plot(ts * 1e9, np.interp(ts, t, y) * 1e3, "o", color=colour, ms=3.5)
    keep = (tm >= lo) & (tm <= hi)
    ax.plot(tm[keep] * 1e9, ym[keep] * 1e3, "--", color="tab:orange", lw=1.0,
            label="the model's taps at the same code (what the model trains on)")
    ax.axhline(0, color="0.5", lw=0.6)
    ax.set_xlim(lo * 1e9, hi * 1e9)
    ax.set_xlabel("time from the bit's launch (ns); dots: one a UI (80 ps) from each pulse's best phase")
    ax.set_ylabel("differential voltage for a 1 V bit (mV)")
    lock = "" if status == training.STATUS_LOCKED else f" (training ended unlocked, status {status})"
    ax.set_title(f"16 dB channel: the pulse of one bit before and after the CTLE, {corner}{lock}\n"
                 "schematic: ngspice ac of the channel and of the CTLE as the lane loads it, FFT pulse; "
                 "opening = peak - sum |ISI|", fontsize=9)
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, plotinfo.caption([folder], run=a.run, how=f"the model bench's block runs at {corner} "
                                          "(params/channels, params/ctle_ac), the adapted code from model.json",
                                          width=120), fontsize=7.5, color="0.3")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    out = Path(a.out) if a.out else ROOT / "plots" / f"pulse_16db_{corner}.png"
    fig.savefig(out)
    print(f"plot_pulse: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
