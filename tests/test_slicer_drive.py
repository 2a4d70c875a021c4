"""Known-answer tests of benches/slicer_drive.py's reading: the records of a run (every
test once, numbers) and the trip point carried to the slicer's inputs (a known trip point
and a known gain from the sources to the inputs come back; a record all one way, a 0
above a 1, a missing or garbled test fails)."""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import slicer_drive as sd  # noqa: E402

VDD = 0.7


def bisection_log(trip, gain, lo, hi, n, inverted=False):
    """The REC lines of n halvings of [lo, hi] by an ideal comparator at `trip` (in the
    sources' levels), the inputs at gain times the level."""
    out, x = [], 0.5 * (lo + hi)
    for k in range(n):
        d = (x > trip) != inverted
        out.append(f"REC {k} {x:.9g} {VDD if d else 1e-4:.6g} {gain * x:.9g}")
        lo, hi = (lo, x) if d else (x, hi)
        x = 0.5 * (lo + hi)
    return "\n".join(out) + "\n" + sd.DONE + "\n"


class Reading(unittest.TestCase):
    def test_known_trip_and_gain(self):
        for trip, gain in ((0.3419, 0.3525), (-0.1201, 1.0), (0.1166, 0.9966)):
            lo, hi = sorted((0.8 * trip, 1.3 * trip))
            lv, q, od = sd.read_records(bisection_log(trip, gain, lo, hi, 10), 10)
            t, br = sd.slice_trip(lv, q, od, VDD)
            self.assertAlmostEqual(t, gain * trip, delta=abs(gain) * (hi - lo) / 2 ** 10)
            self.assertAlmostEqual(br, abs(gain) * (hi - lo) / 2 ** 10, delta=1e-8)

    def test_all_one_way_or_inverted_fails(self):
        lv, q, od = sd.read_records(bisection_log(0.5, 1.0, 0.1, 0.2, 6), 6)     # trip above the window
        with self.assertRaises(sd.BenchError):
            sd.slice_trip(lv, q, od, VDD)
        lv = np.array([0.10, 0.12]); q = np.array([VDD, 1e-4]); od = lv.copy()   # a 1 below a 0
        with self.assertRaises(sd.BenchError):
            sd.slice_trip(lv, q, od, VDD)

    def test_missing_repeated_or_garbled_fails(self):
        log = bisection_log(0.12, 1.0, 0.1, 0.14, 5)
        with self.assertRaises(sd.BenchError):
            sd.read_records(log, 6)                                           # a test missing
        with self.assertRaises(sd.BenchError):
            sd.read_records(log + "REC 2 0.1 0.7 0.1\n", 5)                  # a test twice
        with self.assertRaises(sd.BenchError):
            sd.read_records(log.replace("REC 3 ", "REC 3 nan "), 5)          # not a number
        lines = log.splitlines()
        with self.assertRaises(sd.BenchError):
            sd.read_records("\n".join(lines[:2] + lines[3:]), 5)


class Window(unittest.TestCase):
    def test_window_both_signs_and_the_pads(self):
        self.assertEqual(sd.window("network1", 0.1, 0.35), (0.1 * sd.GAIN_LO, 0.1 * sd.GAIN_HI))
        lo, hi = sd.window("ohm50", -0.1, 0.35)
        self.assertAlmostEqual(lo, -0.1 * sd.GAIN_HI)
        self.assertAlmostEqual(hi, -0.1 * sd.GAIN_LO)
        lo, hi = sd.window("slice", 0.1, 0.25)
        self.assertAlmostEqual(lo, 0.1 * sd.GAIN_LO / 0.25)
        self.assertAlmostEqual(hi, 0.1 * sd.GAIN_HI / 0.25)


if __name__ == "__main__":
    unittest.main()
