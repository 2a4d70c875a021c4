"""Tests of the DFE mode's pick, gap and gain in scripts/unmurk/training.py, on known answers.

The sweep test takes the post-cursor waveform of tests/test_eye_dfe.py (A = 0.1 V, h1 =
0.04 V, 48 ps edges) as two CTLE codes' outputs, one as it is and one scaled by 1/2, with
a tap table of 2 mV a code: at tap code 20 (40 mV, h1) the equalised eye is 0.85 UI, at
code 10 0.84 UI, at code 0 0.68 UI (tests/test_eye_dfe.py); on the half-size code at tap
code 10 (its h1, 20 mV) 1 - m tr / (A ui / 2) = 0.70 UI.  0.85 UI is the widest, on the
full-size code.  The gain of the setting (0, 0, 20) over the CTLE-only mode is then
0.85 - 0.68 UI.
"""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import unittest

import numpy as np

from unmurk import training
from unmurk.bits import prbs7
from unmurk.eye import Eye
from tests.test_eye_dfe import A, H1, MASK, TR, nrz_unit

UI = 80e-12
PS = 1e-12


def eye(w):
    return Eye(w, 0.0, 0.0, 0.0)


class Pick(unittest.TestCase):
    def test_best_and_ties_to_lower_boost_pw_tap(self):
        w = {(3, 1, 5): eye(0.5), (4, 0, 2): eye(0.7), (2, 5, 9): eye(0.7), (2, 5, 3): eye(0.7),
             (9, 0, 0): eye(0.6)}
        self.assertEqual(training.dfe_best(w), ((2, 5, 3), 0.7))

    def test_gap_in_both_orders(self):
        locked = dict(status=4, boost=1, pw=0, tap=7)
        w = {(1, 0, 7): eye(0.40), (1, 0, 8): eye(0.62)}
        self.assertAlmostEqual(training.dfe_adapt_gap(w, locked)[0], 0.22)
        w = {(1, 0, 7): eye(0.62), (1, 0, 8): eye(0.40)}
        self.assertAlmostEqual(training.dfe_adapt_gap(w, locked)[0], 0.0)

    def test_no_lock_adapts_nothing(self):
        w = {(1, 0, 7): eye(0.62), (2, 0, 0): eye(0.40)}
        gap, adapted, code, best = training.dfe_adapt_gap(w, dict(status=13, boost=1, pw=0, tap=7))
        self.assertEqual((gap, adapted, code), (0.62, 0.0, (1, 0, 7)))

    def test_gain_in_both_orders(self):
        locked = dict(status=4, boost=1, pw=0, tap=7)
        w = {(1, 0, 7): eye(0.55)}
        g = training.dfe_gain(w, locked, {(1, 0): eye(0.30), (5, 2): eye(0.35)})
        self.assertAlmostEqual(g[0], 0.20)
        self.assertEqual(g[2], (5, 2))
        g = training.dfe_gain(w, locked, {(1, 0): eye(0.65), (5, 2): eye(0.35)})
        self.assertAlmostEqual(g[0], -0.10)


class Sweep(unittest.TestCase):
    def test_the_tap_that_is_h1_opens_the_known_eye(self):
        allb = prbs7(140)
        t = np.arange(0, 140 * 80 + 1) * PS
        v = A * nrz_unit(allb, t) + H1 * nrz_unit(allb, t - UI)
        k0, cursor = 4, 40 * PS                  # bit k's nominal UI starts half a UI before its cursor
        bits = allb[k0:k0 + 128]
        sweep = {(0, 0): (t, v, bits, k0 * UI, cursor), (1, 0): (t, 0.5 * v, bits, k0 * UI, cursor)}
        taps = [2e-3 * c for c in range(32)]
        w = training.dfe_sweep_widths(sweep, taps)
        self.assertEqual(len(w), 64)
        self.assertAlmostEqual(w[(0, 0, 20)].width, 0.85, delta=1e-4)
        self.assertAlmostEqual(w[(0, 0, 0)].width, 0.68, delta=1e-4)
        self.assertAlmostEqual(w[(0, 0, 10)].width, 0.84, delta=1e-4)
        self.assertAlmostEqual(w[(1, 0, 10)].width, 0.70, delta=1e-4)   # half size: 1 - m tr / (A ui / 2)
        best, width = training.dfe_best(w)
        self.assertAlmostEqual(width, 0.85, delta=1e-4)
        self.assertEqual(best[:2], (0, 0))
        self.assertLessEqual(best[2], 20)
        plain = training.sweep_widths(sweep)
        g = training.dfe_gain(w, dict(status=4, boost=0, pw=0, tap=20), plain)
        self.assertEqual(g[2], (0, 0))
        self.assertAlmostEqual(g[0], 0.85 - 0.68, delta=2e-4)

    def test_bad_tap_table_raises(self):
        with self.assertRaises(ValueError):
            training.dfe_sweep_widths({}, [0.0] * 31)
        with self.assertRaises(ValueError):
            training.dfe_sweep_widths({}, [float("nan")] * 32)


if __name__ == "__main__":
    unittest.main()
