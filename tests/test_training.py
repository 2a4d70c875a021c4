"""Tests of scripts/unmurk/training.py: the parameter reader, the sweep's pick, the gap and the
1e-12 estimates, each on inputs with a known answer."""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import unittest

import numpy as np

from unmurk import caseparams, training
from unmurk.bits import prbs7
from unmurk.eye import Eye
from tests.tempdir import TempDirCase
from tests.test_eye import nrz

UI = 80e-12


def eye(w):
    return Eye(w, 0.0, 0.0, 0.0)


class ReadParams(TempDirCase):
    def setUp(self):
        super().setUp()
        self.p = caseparams.synthetic(provenance="tests/test_training.py")
        self.path = caseparams.write(self.dir / "p.txt", self.p, short_tables=False)
        self.text = self.path.read_text()

    def test_round_trip(self):
        r = training.read_params(self.path)
        self.assertEqual(r["provenance"], "tests/test_training.py")
        self.assertEqual(r["dt_s"], self.p["dt_s"])
        self.assertEqual(len(r["ctle_h"]), 128)
        b, pw, g = self.p["ctle_h"][8 * 5 + 3]
        self.assertEqual((b, pw), (5, 3))
        np.testing.assert_allclose(r["ctle_h"][(5, 3)], g, rtol=1e-6)
        np.testing.assert_allclose(r["ch16_taps"], self.p["ch16_taps"], rtol=1e-6)
        self.assertEqual(r["sl_trim_trip_v"].size, 63)

    def bad(self, text, word):
        f = self.dir / "bad.txt"
        f.write_text(text)
        with self.assertRaises(ValueError) as c:
            training.read_params(f)
        self.assertIn("bad.txt", str(c.exception))
        if word:
            self.assertIn(word, str(c.exception))

    def test_garbled_files_raise_naming_file_and_key(self):
        t = self.text
        self.bad(t.replace("clk_rj_s 4e-13", "clk_rj_s nan"), "clk_rj_s")
        self.bad(t.replace("clk_rj_s 4e-13", "clk_rj_s abc"), "clk_rj_s")
        self.bad(t.replace("sl_offset_v 4 ", "sl_offset_v 3 "), None)   # the reader stops at the next key
        self.bad(t.replace("sl_sens_v", "sl_sensitivity_v"), "sl_sens_v")
        self.bad(t[:t.index("noise_seed")], "noise_seed")
        self.bad(t.replace("\n0 1 ", "\n0 2 ", 1), None)

    def test_missing_file_raises(self):
        with self.assertRaises(ValueError) as c:
            training.read_params(self.dir / "none.txt")
        self.assertIn("none.txt", str(c.exception))


class Pick(unittest.TestCase):
    def test_best_code_and_tie_to_lower_boost(self):
        w = {(3, 1): eye(0.5), (4, 0): eye(0.7), (2, 5): eye(0.7), (9, 0): eye(0.6)}
        self.assertEqual(training.best_code(w), ((2, 5), 0.7))

    def test_gap_in_both_orders(self):
        w = {(1, 0): eye(0.40), (2, 0): eye(0.62)}
        locked = dict(status=4, boost=1, pw=0)
        self.assertAlmostEqual(training.adapt_gap(w, locked)[0], 0.22)
        w = {(1, 0): eye(0.62), (2, 0): eye(0.40)}
        self.assertAlmostEqual(training.adapt_gap(w, locked)[0], 0.0)

    def test_no_lock_adapts_nothing(self):
        w = {(1, 0): eye(0.62), (2, 0): eye(0.40)}
        gap, adapted, code, best = training.adapt_gap(w, dict(status=9, boost=1, pw=0))
        self.assertEqual((gap, adapted, code), (0.62, 0.0, (1, 0)))


class Margins(unittest.TestCase):
    # NRZ of +-A with linear edges of TR centred on the UI boundaries: at a mask m
    # each crossing closes TR m / A of the UI; at mid-UI the inner height is 2A.
    A, TR = 0.2, 20e-12

    def entry(self, bits, cursor=0.5 * UI):
        t_first = 1e-9
        t, v = nrz(bits, t_first - UI, amp=self.A, tr_rise=self.TR, tr_fall=self.TR)
        # bits[0] of nrz is one bit before the measured ones: launch of measured bit 0 at t_first
        return (t, v, bits[1:-1], t_first + cursor - 0.5 * UI, cursor)

    def test_known_margins(self):
        bits = prbs7(130)
        sv, st = 1e-3, 0.5e-12
        w, h = training.margins_1e12(self.entry(bits), sv, st)
        q = training.Q_1E12
        self.assertAlmostEqual(w, 1 - self.TR * q * sv / self.A / UI - 2 * q * st / UI, delta=2e-4)
        self.assertAlmostEqual(h, 2 * self.A - 2 * q * sv, delta=1e-6)

    def test_noise_and_jitter_scale(self):
        bits = prbs7(130)
        w1, h1 = training.margins_1e12(self.entry(bits), 1e-3, 0.5e-12)
        w2, h2 = training.margins_1e12(self.entry(bits), 2e-3, 1.0e-12)
        q = training.Q_1E12
        self.assertAlmostEqual(w1 - w2, self.TR * q * 1e-3 / self.A / UI + 2 * q * 0.5e-12 / UI,
                               delta=2e-4)
        self.assertAlmostEqual(h1 - h2, 2 * q * 1e-3, delta=1e-6)

    def test_jitter_into_the_edge_lowers_the_height(self):
        # A clock 0.25 UI late of mid-bit samples 10 ps before the next edge starts (an
        # edge of 20 ps centred on the boundary); jitter of q sigma_t = 12 ps then samples
        # 2 ps into it, where the level is A (1 - 2 x 2/20).
        bits = prbs7(130)
        q = training.Q_1E12
        e = self.entry(bits, cursor=0.75 * UI)
        e = (e[0], e[1], e[2], e[3] - 0.25 * UI, e[4])   # the eye stays where it is; only the clock moves
        _, h = training.margins_1e12(e, 0.0, 12e-12 / q)
        self.assertAlmostEqual(h, 2 * self.A * (1 - 0.2), delta=1e-4)
        _, h0 = training.margins_1e12(e, 0.0, 9e-12 / q)  # still on the flat top
        self.assertAlmostEqual(h0, 2 * self.A, delta=1e-6)

    def test_bad_noise_raises(self):
        bits = prbs7(130)
        for sv, st in ((float("nan"), 0.0), (-1e-3, 0.0), (1e-3, -1e-12)):
            with self.assertRaises(ValueError):
                training.margins_1e12(self.entry(bits), sv, st)


class Pulse(unittest.TestCase):
    def test_ideal_path_gives_the_bit_and_its_delay(self):
        p = caseparams.synthetic()
        r = {k: (np.asarray(v) if k.endswith("_taps") else v) for k, v in p.items()}
        dt = r["dt_s"]
        r["ch16_taps"] = np.array([0.0, 0.0, 1.0])                # two steps of delay, gain 1
        r["ch16_delay_s"] = 1e-9
        r["ctle_delay_s"] = 20e-12
        r["ctle_h"] = {(b, pw): np.array([0.5]) for b in range(16) for pw in range(8)}
        t, y = training.pulse(r, 16, (3, 2))
        self.assertAlmostEqual(y.max(), 0.5)
        t_on = t[np.flatnonzero(y >= 0.5 - 1e-12)]
        self.assertAlmostEqual(t_on[0], 1e-9 + 20e-12 + 2 * dt + r["tx_edge_s"], delta=dt)
        self.assertAlmostEqual(t_on[-1], 1e-9 + 20e-12 + 2 * dt + UI, delta=dt)



