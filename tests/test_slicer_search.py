"""Known-answer tests of the slicer's trip-point search and sensitivity search.

benches/slicer_char.py finds a strongarm's trip point by a staircase search
(trip) and its sensitivity by alternating inputs (min_input_resolved); the
budget bench uses both in CI.  Here its ngspice run (run_tran) is replaced by an
ideal comparator written in numpy: a 6.25 GHz clock, and q_p settling to the
decision a clock-to-q after each rising edge.  The known trip points and
clock-to-q laws give exact answers: a trip point at +7.3 mV must come back
within the search's resolution (a factor of 2 or a flipped sign is far outside
it), an inverted output or a trip point outside the window must raise, and a
missing clock must raise.
"""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import slicer_char as sc  # noqa: E402


def fake_slicer(trip_v, tcq=lambda vd: 30e-12, inverted=False, clock=True):
    """A run_tran stand-in: an ideal comparator with the given trip point and clock-to-q."""
    def run(vals, vcm, name, **kw):
        v = sc.vdd()
        t = np.arange(0.0, sc.T0 + (len(vals) + 0.5) * sc.PER, 0.25e-12)
        edge = 10e-12
        ph = np.mod(t - (sc.T0 - edge / 2), sc.PER)
        ck = np.clip(ph / edge, 0, 1) * (ph < sc.PER / 2) + np.clip(1 - (ph - sc.PER / 2) / edge, 0, 1) * (
            ph >= sc.PER / 2)
        ck = v * ck if clock else np.zeros_like(t)
        ck[t < sc.T0 - edge / 2] = 0.0
        qp = np.zeros_like(t)
        for k, vd in enumerate(vals):
            d = (vd > trip_v) != inverted
            t_valid = sc.T0 + k * sc.PER + tcq(vd - trip_v)
            ramp = np.clip((t - t_valid) / 5e-12 + 0.5, 0, 1)
            target = v if d else 0.0
            later = t >= sc.T0 + k * sc.PER
            qp = np.where(later, qp + (target - qp) * ramp, qp) if k else np.where(later, target * ramp, qp)
        ii = np.full_like(t, -30e-6)
        return t, (ck, qp, v - qp, ii, ck, ck)
    return run


class FakeRun(unittest.TestCase):
    """Puts slicer_char's own run_tran back after each test."""
    def setUp(self):
        self.saved = sc.run_tran

    def tearDown(self):
        sc.run_tran = self.saved


class TripSearch(FakeRun):
    def test_positive_trip_point(self):
        sc.run_tran = fake_slicer(0.0073)
        tp, res = sc.trip("t", 0.525, -0.06, 0.06, nlev=24)
        self.assertLess(res, 0.001)
        self.assertLess(abs(tp - 0.0073), res)

    def test_negative_trip_point(self):
        sc.run_tran = fake_slicer(-0.0073)
        tp, res = sc.trip("t", 0.525, -0.06, 0.06, nlev=24)
        self.assertLess(abs(tp + 0.0073), res)

    def test_inverted_output_raises(self):
        sc.run_tran = fake_slicer(0.0, inverted=True)
        with self.assertRaises(sc.BenchError):
            sc.trip("t", 0.525, -0.06, 0.06, nlev=24)

    def test_trip_outside_the_window_raises(self):
        sc.run_tran = fake_slicer(0.08)
        with self.assertRaises(sc.BenchError):
            sc.trip("t", 0.525, -0.06, 0.06, nlev=24)

    def test_missing_clock_raises(self):
        sc.run_tran = fake_slicer(0.0, clock=False)
        with self.assertRaises(sc.BenchError):
            sc.trip("t", 0.525, -0.06, 0.06, nlev=24)


class Sensitivity(FakeRun):
    def test_every_amplitude_resolved(self):
        sc.run_tran = fake_slicer(0.0, tcq=lambda vd: 30e-12 + 5e-12 * math.log(0.005 / max(abs(vd), 1e-6)))
        amp, late = sc.min_input_resolved("s", 0.525, 0.0)
        self.assertEqual(amp, 0.0005)
        self.assertAlmostEqual(late, 30e-12 + 5e-12 * math.log(10), delta=1e-12)

    def test_slow_regeneration_below_two_millivolts(self):
        # clock-to-q beyond the 80 ps high phase below 1.5 mV: 1 mV fails, 2 mV is the figure
        sc.run_tran = fake_slicer(0.0, tcq=lambda vd: 40e-12 if abs(vd) >= 0.0015 else 90e-12)
        amp, _ = sc.min_input_resolved("s", 0.525, 0.0)
        self.assertEqual(amp, 0.002)

    def test_offset_not_centred(self):
        # a 3 mV offset that the centre given does not take out: +-2 mV decides one way only
        sc.run_tran = fake_slicer(0.003)
        amp, _ = sc.min_input_resolved("s", 0.525, 0.0)
        self.assertEqual(amp, 0.005)

    def test_nothing_resolved_raises(self):
        sc.run_tran = fake_slicer(0.010)
        with self.assertRaises(sc.BenchError):
            sc.min_input_resolved("s", 0.525, 0.0)


if __name__ == "__main__":
    unittest.main()


class DriveDeck(unittest.TestCase):
    """tran_deck's inputs: 50 ohm bench sources, or sources g above the inputs' levels behind
    the network that stands for the CTLE's output (its nodes started at their DC state)."""

    def deck(self, **kw):
        from unittest import mock
        with mock.patch.object(sc, "dac_op", return_value=(0.5, 0.5, 0.0)), \
                mock.patch.object(sc, "dac_ic_lines", return_value="* dac ic"):
            return sc.tran_deck([0.02, -0.01], 0.527, **kw)

    def test_fifty_ohm(self):
        d = self.deck()
        self.assertIn("Rip ips in_p 50", d)
        self.assertIn("Vip ips 0 PWL(0.00000e+00 0.537000", d)     # 0.527 + 0.02 / 2
        self.assertNotIn("Rlap", d)

    def test_ctle_network(self):
        g = sc.ctleout.source_gain()
        d = self.deck(drive="ctle")
        self.assertIn("Rlap isp in_p {1.78k*rscale}", d)
        self.assertIn("Cccn obn in_n {100f*cscale}", d)
        self.assertIn(f"Vip isp 0 PWL(0.00000e+00 {0.527 + g * 0.01:.6f}", d)
        self.assertIn(f"{0.527 - g * 0.005:.6f}", d)                 # the second level, -0.01 V, p side
        self.assertIn("v(in_p)=0.537000 v(in_n)=0.517000", d)        # the inputs start at the first level
        self.assertNotIn("Rip ips in_p 50", d)

    def test_unknown_drive_raises(self):
        with self.assertRaises(sc.BenchError):
            self.deck(drive="75")
