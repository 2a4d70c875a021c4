#!/usr/bin/env python3
"""Bench `budget`: the link budget at one corner, from this corner's own block runs.

What it shows: the swing left at the data slicers after the 16 dB channel and the
CTLE, less what the slicers need, as `swing_margin_mv` (the specification's budget
row), and every term of it as a figure of its own (scripts/unmurk/budget.py holds
the equations).

Runs, all at this corner and in this run, every one an ngspice run of the
project's netlists:
  1. the channel's S21 (channel_16db between 50 ohm ports, DC and 50 MHz .. 100 GHz):
     its loss at DC and at 6.25 GHz;
  2. the CTLE's ac over all 128 (boost, peak-width) codes as the lane loads it (four
     strongarm slicers), and the budget's own choice of codes, the first lane's bench
     rule (scripts/unmurk/lanepick.py: the largest peak-distortion opening of the
     combined channel x CTLE pulse, ties to the lower boost, then the lower peak
     width); the opening of that pulse.  The budget asks whether a code closes the
     link; the lane runs on the codes that the logic adapts (benches/lane.py);
  3. the CTLE's ac at the picked codes alone: its gain at DC (1 MHz) and 6.25 GHz, and
     its output common mode;
  4. the slicer's sensitivity: a strongarm fed by a thr_dac at code zero, clocked at
     6.25 GHz through clk_buf (benches/slicer_char.py's decks), its trip point found
     at the CTLE's output common mode of run 3, then inputs alternating by +-5, 2, 1,
     0.5 mV about it (slicer_char.min_input_resolved): the smallest amplitude that every
     decision follows, with its clock-to-q inside the 80 ps evaluation phase.  0.5 mV is the smallest tried, so a
     figure of 0.5 is an upper bound and the budget uses it as it is.
The transmitter's swing (800 mVppd into matched 100 ohm, 1.6 Vppd open circuit), the +-25 mV mask and the 12 mV residual offset
are the specification's figures; the offset is its limit after trim, which stands in
the budget until a mismatch bench measures the offset.

Run: `python3 benches/budget.py` under signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR), or by hand with UNMURK_CORNER=tt|ss|ff.  It exits non-zero, naming what
failed, when an ngspice run fails or stops early, a measure is missing, or a term is
not a finite number.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)
sys.path.insert(0, str(ROOT / "benches"))

from unmurk import budget as budgetlib  # noqa: E402
from unmurk import channel as chanlib  # noqa: E402
from unmurk import ctle as ctlelib  # noqa: E402
from unmurk import lanepick  # noqa: E402
from unmurk import ngspice  # noqa: E402
import slicer_char as sc  # noqa: E402

CELLS = ["rx_term", "cal_sw", "bias_gen", "ctle_stage", "strongarm", "thr_dac", "clk_buf"]


def fail(msg):
    print(f"budget: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def sensitivity_mv(folder, vcm):
    """The smallest alternating input (mV) that the slicer resolves within its high phase."""
    sc.FOLDER = folder
    if not sc.clk_buf_available():
        raise sc.BenchError("the netlist has no clk_buf: the slicer's clock must come through it")
    center, res = sc.trip("trip0", vcm, -0.06, 0.06, nlev=24, ckbuf=True)
    print(f"# slicer trip point at code zero {center * 1e3:.2f} mV (resolution {res * 1e3:.2f} mV), "
          f"common mode {vcm:.4f} V")
    amp, _ = sc.min_input_resolved("alt", vcm, center, ckbuf=True)
    return amp * 1e3


def main():
    tools.need('budget', ['ngspice'])
    cost.track("budget")
    ngspice.yield_to_lane()
    folder = ngspice.work_dir("budget")
    cells = ngspice.cells_text(CELLS)
    print(f"# corner {ngspice.corner_name()}")

    f, s21 = chanlib.sweep("channel_16db", fmax=lanepick.FMAX, df=lanepick.DF, folder=folder / "channel")
    loss_nyq = chanlib.loss_at(f, s21, 6.25e9)
    loss_dc = chanlib.loss_at(f, s21, 0.0)

    pick = lanepick.pick_codes(folder / "codes", cells)
    b, pw = pick["boost"], pick["pw"]

    op, res = ctlelib.sweep([(b, pw)], folder / "ctle", cells=cells)
    r = res[(b, pw)]

    sens = sensitivity_mv(folder / "slicer", op["out_cm"])

    terms = budgetlib.close(loss_nyq, loss_dc, r["dc_db"], r["g625_db"], pick["opening_v"], sens)
    print(f"boost_code = {b}")
    print(f"peak_width_code = {pw}")
    print(f"ctle_out_cm_v = {op['out_cm']:.4f}")
    print(f"pulse_opening_mv = {pick['opening_v'] * 1e3:.2f}")
    for k, v in terms.items():
        print(f"{k} = {v:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SpiceError, sc.BenchError, budgetlib.BudgetError, OSError, ValueError, KeyError) as e:
        fail(str(e))
