"""Known-answer tests of the equalised eye (scripts/unmurk/eye.py, eye_scan_dfe).

The test waveform is NRZ with straight-line edges and one post-cursor:
    v(t) = A x(t) + h1 x(t - ui),
x the +-1 NRZ of the bits whose edges ramp linearly over tr, centred on the UI
boundaries.  Both terms have their corners on the same instants (the UI
boundaries +- tr/2, on a 1 ps grid), so linear interpolation is exact.

With A = 0.1 V, h1 = 0.04 V, mask m = 25 mV, tr = 48 ps, ui = 80 ps:
- equalised with the tap h1 (the sample of bit k less h1 (2 b[k-1] - 1)), the
  post-cursor cancels wherever x(t - ui) sits at bit k-1's level; bit k's
  mask is then bound on both sides by its own edges alone (a neighbouring
  edge of the delayed term only adds to the margin where it moves), so
  width = ui - m tr / A = 80 - 12 = 68 ps = 0.85 UI (a tap of h1 / 2 gives 0.84,
  one of 2 h1 0.7675 UI);
- without the tap (eye_scan) the left side is bound by a rising edge after two
  equal bits, A 2 phi / tr - h1 >= m: phi >= (m + h1) tr / (2 A) = 15.6 ps,
  the right side by a falling edge after a change, where the delayed edge
  falls with it: -2 (A - h1) phi' / tr >= m, phi' <= -m tr / (2 (A - h1)) =
  -10 ps: width = 80 - 15.6 - 10 = 54.4 ps = 0.68 UI;
- a tap of the wrong sign (-h1) doubles the post-cursor instead: the levels
  A - 2 h1 = 20 mV lie inside the mask, the eye closes.
"""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import unittest

import numpy as np

from unmurk.bits import prbs7
from unmurk.eye import eye_scan, eye_scan_dfe, eye_scan_dfe_taps

UI = 80e-12
A = 0.1
H1 = 0.04
MASK = 0.025
TR = 48e-12
PS = 1e-12
TOL = 0.01 * PS / UI


def nrz_unit(bits_all, t):
    """+-1 NRZ of bits_all (bit j over [j ui, (j+1) ui)) with linear edges of TR on the boundaries."""
    y = np.empty_like(t)
    j = np.clip(np.floor(t / UI).astype(int), 0, bits_all.size - 1)
    s = 2.0 * bits_all - 1.0
    y[:] = s[j]
    for k in range(1, bits_all.size):
        a = np.abs(t - k * UI) <= TR / 2
        y[a] = s[k - 1] + (s[k] - s[k - 1]) * (t[a] - k * UI + TR / 2) / TR
    return y


class PostCursor(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.all = prbs7(140)
        cls.t = np.arange(0, 140 * 80 + 1) * PS               # a corner on every 1 ps
        cls.v = A * nrz_unit(cls.all, cls.t) + H1 * nrz_unit(cls.all, cls.t - UI)
        # measure bits 4 .. 131 (128 bits): every sample's neighbours lie inside the waveform
        cls.k0 = 4
        cls.bits = cls.all[cls.k0:cls.k0 + 128]
        cls.t0 = cls.k0 * UI

    def test_tap_h1_opens_to_the_known_width(self):
        e = eye_scan_dfe(self.t, self.v, UI, self.bits, self.t0, MASK, H1)
        self.assertAlmostEqual(e.width, 1 - MASK * TR / (A * UI), delta=TOL)     # 0.85 UI
        self.assertAlmostEqual(e.left, MASK * TR / (2 * A), delta=0.01 * PS)    # 6 ps
        self.assertAlmostEqual(e.right, UI - MASK * TR / (2 * A), delta=0.01 * PS)

    def test_without_the_tap(self):
        want = (80 - 15.6 - 0.025 * 48 / (2 * (0.1 - 0.04))) / 80
        e = eye_scan(self.t, self.v, UI, self.bits, self.t0, MASK)
        self.assertAlmostEqual(e.width, want, delta=TOL)                        # 0.68 UI
        self.assertAlmostEqual(e.left, 15.6 * PS, delta=0.01 * PS)

    def test_wrong_sign_and_twice_the_tap_shrink_it(self):
        plain = eye_scan(self.t, self.v, UI, self.bits, self.t0, MASK).width
        right = eye_scan_dfe(self.t, self.v, UI, self.bits, self.t0, MASK, H1).width
        wrong = eye_scan_dfe(self.t, self.v, UI, self.bits, self.t0, MASK, -H1).width
        twice = eye_scan_dfe(self.t, self.v, UI, self.bits, self.t0, MASK, 2 * H1).width
        self.assertEqual(wrong, 0.0)
        self.assertLess(wrong, plain)
        self.assertAlmostEqual(twice, 0.7675, delta=1e-3)
        self.assertLess(twice, right - 0.05)
        self.assertGreater(right, plain + 0.1)

    def test_decided_bits_inverted_is_the_tap_reversed(self):
        a = eye_scan_dfe(self.t, self.v, UI, self.bits, self.t0, MASK, H1 / 4, decided=1 - self.bits)
        b = eye_scan_dfe(self.t, self.v, UI, self.bits, self.t0, MASK, -H1 / 4)
        self.assertGreater(a.width, 0.3)
        self.assertEqual(a, b)

    def test_tap_zero_is_eye_scan_without_bit_0(self):
        e0 = eye_scan_dfe(self.t, self.v, UI, self.bits, self.t0, MASK, 0.0)
        es = eye_scan(self.t, self.v, UI, self.bits[1:], self.t0 + UI, MASK)
        self.assertAlmostEqual(e0.width, es.width, delta=1e-9)
        self.assertAlmostEqual(e0.left, es.left, delta=1e-6 * PS)
        self.assertAlmostEqual(e0.right, es.right, delta=1e-6 * PS)

    def test_bit_0_is_left_out(self):
        # bit 0 given the wrong value: eye_scan closes, the equalised eye at tap 0 does not see it
        b = self.bits.copy()
        b[0] = 1 - b[0]
        self.assertEqual(eye_scan(self.t, self.v, UI, b, self.t0, MASK).width, 0.0)
        self.assertEqual(eye_scan_dfe(self.t, self.v, UI, b, self.t0, MASK, 0.0),
                         eye_scan_dfe(self.t, self.v, UI, self.bits, self.t0, MASK, 0.0))

    def test_many_taps_are_each_tap_alone(self):
        taps = [0.0, H1, -H1, 0.5 * H1, 2 * H1]
        many = eye_scan_dfe_taps(self.t, self.v, UI, self.bits, self.t0, MASK, taps)
        self.assertEqual(len(many), len(taps))
        for tap, e in zip(taps, many):
            np.testing.assert_equal(tuple(e), tuple(eye_scan_dfe(self.t, self.v, UI, self.bits, self.t0,
                                                                 MASK, tap)))

    def test_missing_or_garbled_input_raises(self):
        t, v, b, t0 = self.t, self.v, self.bits, self.t0
        bad_v = v.copy()
        bad_v[500] = np.nan
        cases = {
            "length": lambda: eye_scan_dfe(t[:-1], v, UI, b, t0, MASK, H1),
            "nan wave": lambda: eye_scan_dfe(t, bad_v, UI, b, t0, MASK, H1),
            "nan tap": lambda: eye_scan_dfe(t, v, UI, b, t0, MASK, float("nan")),
            "decided length": lambda: eye_scan_dfe(t, v, UI, b, t0, MASK, H1, decided=b[:-1]),
            "decided not bits": lambda: eye_scan_dfe(t, v, UI, b, t0, MASK, H1, decided=2 * b),
            "decided nan": lambda: eye_scan_dfe(t, v, UI, b, t0, MASK, H1,
                                                decided=np.where(b == 1, 1.0, np.nan)),
            "empty bits": lambda: eye_scan_dfe(t, v, UI, [], t0, MASK, H1),
            "no taps": lambda: eye_scan_dfe_taps(t, v, UI, b, t0, MASK, []),
            "not covered": lambda: eye_scan_dfe(t, v, UI, self.all, 0.0, MASK, H1),
            "bits after 0 constant": lambda: eye_scan_dfe(t, v, UI, np.r_[0, np.ones(20, int)], t0,
                                                          MASK, H1),
        }
        for name, fn in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                fn()


if __name__ == "__main__":
    unittest.main()
