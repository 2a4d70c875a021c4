#!/usr/bin/env python3
"""threshold: error-slicer threshold range and step, in transistors.

Shows the input-referred trip point of a strongarm (trim code zero, no mismatch)
whose ref_p/ref_n come from a thr_dac, against the threshold code, at one corner.
Prints `range_mv` (the smaller of the trip points at +63 and -63) and `step_mv`
(the largest trip-point step between neighbouring codes among those sampled).

Codes sampled (sign-magnitude, sg=1 negative): 0, +-1, +-2, +-31, +-32, +-62,
+-63: the codes next to zero, the ladder's major carry (31/32, where its largest
step is) and the ends.  A step is taken only between codes one apart
(including -1, 0, +1), so 8 of the 126 neighbour pairs are judged.

Each trip point comes from a staircase search on a differential DC input at the
middle of the CTLE output common-mode range (0.525 V), each level held through a
whole 6.25 GHz clock cycle and each decision read from q_p (see
benches/slicer_char.py, whose deck and search this bench uses).  The clock is a
50 ohm source with 15 ps 20-80 % edges through the project's clk_buf; a netlist
without clk_buf fails the bench.

Run:  python3 benches/threshold.py   (under signoff: $SIGNOFF_HEADER,
$SIGNOFF_NETLIST with strongarm and thr_dac, $SIGNOFF_DIR; else UNMURK_CORNER).
Exits non-zero, naming the failure, when a run fails or a trip point is missing.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slicer_char as sc  # noqa: E402

MAGS = [0, 1, 2, 31, 32, 62, 63]


def main():
    sc.FOLDER = sc.ng.work_dir("threshold")
    vcm = sc.VCM_MID
    if not sc.clk_buf_available():
        raise sc.BenchError("the netlist has no clk_buf: the slicer's clock must come through it")
    ckbuf = True
    trips = {}
    # the ends first (wide window), then the rest from a straight-line estimate
    for code in (63, -63):
        trips[code], _ = sc.trip(f"thr{code}", vcm, -0.4, 0.4, nlev=32, rounds=2, thr_code=code, ckbuf=ckbuf)
        print(f"# code {code:+d}: trip {trips[code] * 1e3:.3f} mV", flush=True)
    g_p, g_n = trips[63] / 63, -trips[-63] / 63
    if g_p <= 0 or g_n <= 0:
        raise sc.BenchError(f"threshold ends have the wrong sign: {trips[63]:.4f}, {trips[-63]:.4f} V")
    res = None
    for m in MAGS[:-1]:
        for code in ((m, -m) if m else (0,)):
            est = code * (g_p if code > 0 else g_n)
            w = 0.006 + 0.06 * abs(est)
            try:
                tp, res = sc.trip(f"thr{code}", vcm, est - w, est + w, nlev=16, rounds=2,
                                  thr_code=code, ckbuf=ckbuf)
            except sc.BenchError as e:      # outside the estimated window: once more, wider
                print(f"# code {code:+d}: {e}; widening the window", flush=True)
                tp, res = sc.trip(f"thr{code}w", vcm, est - 4 * w, est + 4 * w, nlev=24, rounds=2,
                                  thr_code=code, ckbuf=ckbuf)
            trips[code] = tp
            print(f"# code {code:+d}: trip {tp * 1e3:.3f} mV", flush=True)
    codes = sorted(trips)
    steps = [(a, b, trips[b] - trips[a]) for a, b in zip(codes[:-1], codes[1:]) if b - a == 1]
    worst = max(steps, key=lambda s: abs(s[2]))
    nonmono = sum(1 for s in steps if s[2] <= 0)
    print(f"vcm_v = {vcm:.3f}")
    print(f"codes_sampled = {len(trips)}")
    print(f"neighbour_pairs = {len(steps)}")
    print(f"trip_p63_mv = {trips[63] * 1e3:.3f}")
    print(f"trip_m63_mv = {trips[-63] * 1e3:.3f}")
    print(f"resolution_mv = {res * 1e3:.3f}")
    print(f"# largest step between codes {worst[0]:+d} and {worst[1]:+d}")
    print(f"nonmonotonic_steps = {nonmono}")
    print(f"range_mv = {min(trips[63], -trips[-63]) * 1e3:.3f}")
    print(f"step_mv = {abs(worst[2]) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sc.ng.SpiceError, sc.BenchError, OSError, ValueError) as e:
        print(f"threshold: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
