"""Tests of the margin scan (scripts/plot_margins.py): Q of an error rate (1e-12 gives the bench's
7.034; garbled rates fail); one point of the scan on a noise-free NRZ waveform of linear edges
whose eye is known in closed form (the walls move in by the mask's share of the edge and by Q
sigma_t each, the height falls by 2 Q sigma_v: a factor of 2 or a swapped jitter sign is caught);
the bench log's figures read and compared (a missing key, a garbled value, a disagreement fail)."""
import math
import sys
from pathlib import Path

import numpy as np

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_margins as pm  # noqa: E402
from unmurk import training  # noqa: E402

UI = training.UI
A, TR = 0.3, 20e-12          # levels +-A, 0-100 % linear edges of TR centred on the UI boundaries


def nrz_entry(nbits=200, seed=3, t_first=1e-9, d=0.3e-9):
    """(t, y, bits, t_first, cursor) as rnm.read_sweep gives it: bit k's UI starts at
    t_first + d + k UI, so its centre is a cursor of d + UI/2 after its launch."""
    rng = np.random.default_rng(seed)
    allb = rng.integers(0, 2, nbits + 4)
    allb[:4] = (0, 1, 0, 1)
    s = 2.0 * allb - 1.0
    t_b0 = t_first + d - 2 * UI                    # the start of the first padding bit
    kt, kv = [t_b0 - UI], [s[0] * A]
    for k in range(1, s.size):
        b = t_b0 + k * UI
        kt += [b - TR / 2, b + TR / 2]
        kv += [s[k - 1] * A, s[k] * A]
    kt.append(t_b0 + (s.size + 1) * UI)
    kv.append(s[-1] * A)
    t = np.arange(t_b0 - 0.5 * UI, t_b0 + (s.size + 0.5) * UI, 0.25e-12)
    y = np.interp(t, kt, kv)
    return t, y, allb[2:2 + nbits].astype(np.uint8), t_first, d + UI / 2


class QOfBer(TempDirCase):
    def test_known_values(self):
        self.assertAlmostEqual(pm.q_of_ber(1e-12), training.Q_1E12, delta=1e-3)
        self.assertAlmostEqual(pm.q_of_ber(0.5 * math.erfc(3 / math.sqrt(2))), 3.0, places=8)
        self.assertGreater(pm.q_of_ber(1e-15), pm.q_of_ber(1e-3))

    def test_garbled_rate_fails(self):
        for bad in (0.0, 0.5, 0.7, -1e-12, float("nan"), float("inf")):
            with self.assertRaises(ValueError, msg=repr(bad)):
                pm.q_of_ber(bad)


class MarginAt(TempDirCase):
    def test_closed_form(self):
        entry = nrz_entry()
        sv, st, q = 5e-3, 1e-12, 7.0
        r = pm.margin_at(entry, sv, st, q)
        shift = (q * sv * TR / (2 * A) + q * st) / UI       # the mask's share of the edge, then the jitter
        self.assertAlmostEqual(r["left_ui"], -0.5 + shift, delta=2e-4)
        self.assertAlmostEqual(r["right_ui"], 0.5 - shift, delta=2e-4)
        self.assertAlmostEqual(r["width_ui"], 1 - 2 * shift, delta=3e-4)
        self.assertAlmostEqual(r["right_ui"] - r["left_ui"], r["width_ui"], delta=1e-6)
        self.assertAlmostEqual(r["height_v"], 2 * A - 2 * q * sv, delta=1e-6)

    def test_more_jitter_less_width_more_noise_less_height(self):
        entry = nrz_entry()
        base = pm.margin_at(entry, 5e-3, 1e-12, 7.0)
        jit = pm.margin_at(entry, 5e-3, 2e-12, 7.0)
        noisy = pm.margin_at(entry, 10e-3, 1e-12, 7.0)
        self.assertAlmostEqual(base["width_ui"] - jit["width_ui"], 2 * 7.0 * 1e-12 / UI, delta=1e-4)
        self.assertAlmostEqual(base["height_v"] - noisy["height_v"], 2 * 7.0 * 5e-3, delta=1e-6)

    def test_scan_is_ordered_by_rate(self):
        rows = pm.scan(nrz_entry(), 5e-3, 1e-12, bers=(1e-3, 1e-9, 1e-15))
        w = [r["width_ui"] for r in rows]
        self.assertTrue(w[0] > w[1] > w[2])
        self.assertEqual([r["ber"] for r in rows], [1e-3, 1e-9, 1e-15])

    def test_garbled_noise_fails(self):
        with self.assertRaises(ValueError):
            pm.margin_at(nrz_entry(), -1e-3, 1e-12, 7.0)
        with self.assertRaises(ValueError):
            pm.margin_at(nrz_entry(), float("nan"), 1e-12, 7.0)


class Log(TempDirCase):
    def test_values_and_check(self):
        log = self.dir / "command.log"
        log.write_text("# corner tt\neye_width_1e12_ui = 0.7818\neye_height_1e12_mv = 290.88\nq_1e12 = 7.034\n")
        self.assertEqual(pm.log_values(log, ["q_1e12"]), {"q_1e12": 7.034})
        r = dict(folder=self.dir)
        pm.check_log(r, 0.78182, 290.8801)
        with self.assertRaisesRegex(ValueError, "bench printed"):
            pm.check_log(r, 0.7830, 290.88)
        with self.assertRaisesRegex(ValueError, "bench printed"):
            pm.check_log(r, 0.7818, 289.88)

    def test_missing_or_garbled_fails(self):
        log = self.dir / "command.log"
        log.write_text("eye_width_1e12_ui = 0.7818\n")
        with self.assertRaisesRegex(ValueError, "eye_height_1e12_mv"):
            pm.log_values(log, ["eye_width_1e12_ui", "eye_height_1e12_mv"])
        log.write_text("eye_width_1e12_ui = wide\n")
        with self.assertRaisesRegex(ValueError, "no number"):
            pm.log_values(log, ["eye_width_1e12_ui"])
        with self.assertRaises(ValueError):
            pm.log_values(self.dir / "none.log", ["eye_width_1e12_ui"])
