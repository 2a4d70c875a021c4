#!/usr/bin/env python3
"""Draw the eye at the CTLE output from one lane run: plots/eye_ctle_<corner>.png.

Reads the run folder of benches/lane.py (default make lane's,
build/signoff/unmurk.sim.lane/spec/lane/tt): lane.dat, the
transient's waveforms, and eye.json, which the lane bench writes beside it with
the start of the first compared UI, the eye centre that its eye-width measurement
found, the number of bits compared and the width it printed.  Each compared bit's
differential CTLE output is drawn over two UI centred on that bit's eye centre,
with the +-25 mV mask and the measured width.  The plot shows the run's figures;
it measures nothing of its own.

Run: `python3 scripts/plot_eye.py [RUN_FOLDER] [--run NAME] [--out PNG]`; NAME (for
example the signoff run that made the folder) is written in the caption; PNG defaults to
plots/eye_ctle_<corner>.png, the corner the run's eye.json names.  Exits non-zero when a
file is missing or garbled.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from unmurk import wave  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?",
                    default=str(ROOT / "build" / "signoff" / "unmurk.sim.lane" / "spec" / "lane" / "tt"))
    ap.add_argument("--run", default="", help="name of the run, for the caption")
    ap.add_argument("--out", default=None, help="the PNG (default plots/eye_ctle_<corner>.png)")
    a = ap.parse_args()
    folder = Path(a.folder)
    need = ["v(xrx.ctle_out_p)", "v(xrx.ctle_out_n)"]
    try:
        meta = json.loads((folder / "eye.json").read_text())
        data = wave.read_table(folder / "lane.dat", required=need)
        missing = [k for k in ("corner", "ui_s", "first_bit_s", "centre_s", "bits", "mask_v", "eye_width_ui",
                               "boost", "peak_width") if k not in meta]
        if missing:
            raise ValueError(f"{folder / 'eye.json'}: no {', '.join(missing)}")
    except (OSError, ValueError, wave.SpiceError) as e:
        print(f"plot_eye: FAILED: {e}", file=sys.stderr)
        return 1
    t = data["time"]
    v = data[need[0]] - data[need[1]]
    ui = meta["ui_s"]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from unmurk import plotinfo
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    tg = np.linspace(-ui, ui, 161)
    for k in range(meta["bits"]):
        c = meta["first_bit_s"] + k * ui + meta["centre_s"]
        ax.plot(tg / ui, 1e3 * np.interp(c + tg, t, v), color="tab:blue", lw=0.4, alpha=0.35)
    w = meta["eye_width_ui"]
    m = 1e3 * meta["mask_v"]
    ax.fill_between([-w / 2, w / 2], -m, m, color="tab:red", alpha=0.25, lw=0,
                    label=f"open at the +-{m:.0f} mV mask: {w:.3f} UI")
    lim = plotinfo.limit("eye_width_ss")        # the specification's eye width, at the slow corner
    wl = lim["min"]
    ax.plot([-wl / 2, wl / 2, wl / 2, -wl / 2, -wl / 2], [-m, -m, m, m, -m], color="k", lw=1.2, ls="--",
            label=f"the limit: {wl:g} UI at +-{m:.0f} mV (at {'/'.join(lim.get('corners', []))})")
    ax.set_xlabel("time from the eye centre (UI, 80 ps)")
    ax.set_ylabel("CTLE output, differential (mV)")
    ax.set_title(f"Eye at the CTLE output, lane at {meta['corner']}, schematic: {meta['bits']} bits, "
                 f"codes {meta['boost']}, {meta['peak_width']}", fontsize=10)
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, plotinfo.caption([folder], run=a.run, how=f"schematic at {meta['corner']} (ngspice)",
                                          width=105), fontsize=7.5, color="0.3")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    out = Path(a.out) if a.out else ROOT / "plots" / f"eye_ctle_{meta['corner']}.png"
    fig.savefig(out)
    print(f"plot_eye: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
