"""Known-answer tests of the link budget's equations (scripts/unmurk/budget.py).

Each case has a figure worked by hand from the equations: a lossless flat lane,
a 16 dB channel that a 16 dB boost equalises, and a swing that falls short of
what the slicers need.  A factor of 2 (mVppd against mV), a swapped pair of
gains or a flipped sign moves a figure by far more than the tolerance.  Missing,
non-finite or impossible inputs must raise.
"""
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from unmurk.budget import BudgetError, close  # noqa: E402


class Budget(unittest.TestCase):
    def test_flat_lossless(self):
        # a 1 V open-circuit bit through a matched, lossless, flat lane: p0 = 0.5, no ISI
        t = close(0.0, 0.0, 0.0, 0.0, 0.5, 1.0)
        self.assertAlmostEqual(t["eye_half_height_mv"], 400.0, places=6)   # +-0.4 V at matched load
        self.assertAlmostEqual(t["needs_mv"], 25.0 + 12.0 + 1.0, places=9)
        self.assertAlmostEqual(t["swing_margin_mv"], 362.0, places=6)
        self.assertAlmostEqual(t["nyquist_swing_mvppd"], 4 / math.pi * 800.0, places=6)
        self.assertAlmostEqual(t["ctle_boost_db"], 0.0, places=9)

    def test_equalised_channel(self):
        # 16 dB at Nyquist, 1 dB at DC; CTLE -3 dB at DC and +12 dB at Nyquist: 15 dB boost
        t = close(16.0, 1.0, -3.0, 12.0, 0.1, 0.5)
        self.assertAlmostEqual(t["ctle_boost_db"], 15.0, places=9)
        self.assertAlmostEqual(t["loss_left_db"], 0.0, places=9)
        self.assertAlmostEqual(t["nyquist_swing_mvppd"], 4 / math.pi * 800.0 * 10 ** (-4 / 20), places=6)
        self.assertAlmostEqual(t["eye_half_height_mv"], 80.0, places=6)
        self.assertAlmostEqual(t["swing_margin_mv"], 80.0 - 37.5, places=6)

    def test_swapped_gains_change_the_sign_of_the_boost(self):
        a = close(16.0, 1.0, -3.0, 12.0, 0.1, 0.5)
        b = close(16.0, 1.0, 12.0, -3.0, 0.1, 0.5)
        self.assertGreater(a["ctle_boost_db"], 0)
        self.assertLess(b["ctle_boost_db"], 0)
        self.assertGreater(b["loss_left_db"], a["loss_left_db"])

    def test_short_swing_gives_a_negative_margin(self):
        t = close(16.0, 1.0, -3.0, 12.0, 0.04, 2.0)
        self.assertAlmostEqual(t["swing_margin_mv"], 32.0 - 39.0, places=6)

    def test_bad_inputs_raise(self):
        for args in [(None, 1.0, 0.0, 0.0, 0.1, 1.0), (16.0, 1.0, float("nan"), 0.0, 0.1, 1.0),
                     (-16.0, 1.0, 0.0, 0.0, 0.1, 1.0), (16.0, 1.0, 0.0, 0.0, 0.1, 0.0),
                     (16.0, 1.0, 0.0, 0.0, "0.1", 1.0)]:
            with self.assertRaises(BudgetError):
                close(*args)


if __name__ == "__main__":
    unittest.main()
