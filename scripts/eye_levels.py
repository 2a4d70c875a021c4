#!/usr/bin/env python3
"""The CTLE output's swing in a lane run: its extremes and its levels at the eye centres.

Reads a lane bench's run folder (benches/lane.py; by hand, a `signoff sim` or a `signoff run`'s
spec/lane/CORNER/): eye.json (the compared bits' first UI, their count and the eye centre that
the bench's eye-width measurement found) and lane.dat (the transient's differential CTLE output,
v(xrx.ctle_out_p) - v(xrx.ctle_out_n)), and prints, over the bits the eye width was measured
on (scripts/unmurk/eye.py, levels):

    corner = tt
    ctle_out_high_mv, ctle_out_low_mv     the largest and smallest differential output
    ctle_out_ppd_mv                       their difference (the swing, mVppd)
    ctle_out_inner_mv                     the smallest |v| at the eye centres (the inner eye's half-height)
    ctle_out_centre_high_mv, ctle_out_centre_low_mv   the largest and smallest v at the eye centres

Run: `python3 scripts/eye_levels.py LANE_FOLDER ...`; exits 1, naming what, when a file is
missing or garbled.  Schematic figures: the lane's transistors.
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import eye as eyelib  # noqa: E402
from unmurk import wave  # noqa: E402

P, N = "v(xrx.ctle_out_p)", "v(xrx.ctle_out_n)"
KEYS = ("corner", "ui_s", "first_bit_s", "centre_s", "bits")


def folder_levels(folder):
    """(corner, eyelib.Levels) of a lane run folder."""
    folder = Path(folder)
    try:
        meta = json.loads((folder / "eye.json").read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ValueError(f"{folder / 'eye.json'}: missing or garbled ({e})") from None
    lack = [k for k in KEYS if k not in meta]
    if lack:
        raise ValueError(f"{folder / 'eye.json'}: no {', '.join(lack)}")
    try:
        d = wave.read_table(folder / "lane.dat", required=(P, N))
    except wave.SpiceError as e:
        raise ValueError(str(e)) from None
    lv = eyelib.levels(d["time"], d[P] - d[N], meta["ui_s"], meta["bits"], meta["first_bit_s"], meta["centre_s"])
    return str(meta["corner"]), lv


def main(argv=None):
    folders = list(sys.argv[1:] if argv is None else argv)
    if not folders:
        print("eye_levels: name one or more lane run folders", file=sys.stderr)
        return 1
    for f in folders:
        try:
            corner, lv = folder_levels(f)
        except ValueError as e:
            print(f"eye_levels: FAILED: {e}", file=sys.stderr)
            return 1
        print(f"corner = {corner}")
        for key, x in (("ctle_out_high_mv", lv.high), ("ctle_out_low_mv", lv.low),
                       ("ctle_out_ppd_mv", lv.high - lv.low), ("ctle_out_inner_mv", lv.inner),
                       ("ctle_out_centre_high_mv", lv.outer_high), ("ctle_out_centre_low_mv", lv.outer_low)):
            print(f"{key} = {x * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
