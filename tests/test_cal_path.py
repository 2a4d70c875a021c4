"""Known-answer tests of the calibration-path bench's measurements (benches/cal_path.py).

residual() takes the live copy's differential waveform less the idle copy's over
a time window and returns the largest magnitude and the time average, and
sampled_residual() the same at the slicers' sampling instants; a known
residual (an offset plus a sine, or spikes of each sign) must come back to
within 1 % (a factor of 2 or a flipped sign is far outside), the worst must be
found whichever sign is the larger, and the mean must weigh uneven time steps by
their length.  first_arrival() finds the first time a waveform's magnitude
reaches a level.  Missing, ragged, non-finite or out-of-window inputs must
raise.  No ngspice run is involved.
"""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import cal_path as cp  # noqa: E402

T = np.linspace(0.0, 10e-9, 10001)          # 1 ps steps


class Residual(unittest.TestCase):
    def test_offset_and_sine(self):
        idle = 0.02 * np.sin(2 * np.pi * 6.25e9 * T)          # kickback-like, in both copies
        r = 0.5e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * T)
        mx, mean = cp.residual(T, idle + r, idle, 1e-9, 9e-9)  # eight whole periods of r
        self.assertAlmostEqual(mx, 2.5e-3, delta=0.025e-3)
        self.assertAlmostEqual(mean, 0.5e-3, delta=0.005e-3)

    def test_order_flips_the_mean_not_the_worst(self):
        idle = np.zeros_like(T)
        r = -0.3e-3 * np.ones_like(T)
        mx, mean = cp.residual(T, idle + r, idle, 1e-9, 9e-9)
        self.assertAlmostEqual(mean, -0.3e-3, delta=1e-9)
        self.assertAlmostEqual(mx, 0.3e-3, delta=1e-9)
        mx2, mean2 = cp.residual(T, idle, idle + r, 1e-9, 9e-9)
        self.assertAlmostEqual(mean2, 0.3e-3, delta=1e-9)
        self.assertAlmostEqual(mx2, 0.3e-3, delta=1e-9)

    def test_worst_of_either_sign(self):
        for big, small in ((-4e-3, 1e-3), (4e-3, -1e-3)):
            r = np.zeros_like(T)
            r[3000] = big
            r[6000] = small
            mx, _ = cp.residual(T, r, np.zeros_like(T), 1e-9, 9e-9)
            self.assertAlmostEqual(mx, 4e-3, delta=1e-12)

    def test_window_bounds_the_search(self):
        r = np.zeros_like(T)
        r[500] = 9e-3                                          # at 0.5 ns, before the window
        r[5000] = 1e-3
        mx, _ = cp.residual(T, r, np.zeros_like(T), 1e-9, 9e-9)
        self.assertAlmostEqual(mx, 1e-3, delta=1e-12)

    def test_uneven_steps_weigh_by_length(self):
        # a ramp 0 -> 1 mV over [0, 1] ns: its time average is 0.5 mV however the points lie
        t = np.concatenate([np.linspace(0, 0.1e-9, 200, endpoint=False), np.linspace(0.1e-9, 1e-9, 10)])
        r = 1e-3 * t / 1e-9
        _, mean = cp.residual(t, r, np.zeros_like(t), 0.0, 1e-9)
        self.assertAlmostEqual(mean, 0.5e-3, delta=0.002e-3)

    def test_bad_inputs_raise(self):
        z = np.zeros_like(T)
        bad = z.copy()
        bad[10] = np.nan
        with self.assertRaises(cp.MeasureError):
            cp.residual(T, bad, z, 1e-9, 9e-9)
        with self.assertRaises(cp.MeasureError):
            cp.residual(T, z[:-1], z, 1e-9, 9e-9)                 # ragged
        with self.assertRaises(cp.MeasureError):
            cp.residual(T, z, z, 1e-9, 11e-9)                     # past the record
        with self.assertRaises(cp.MeasureError):
            cp.residual(T, z, z, 5e-9, 5e-9)                      # empty window
        with self.assertRaises(cp.MeasureError):
            cp.residual(T, z, z, 5e-9, 5.002e-9)                  # 3 points
        with self.assertRaises(cp.MeasureError):
            cp.residual(T[::-1], z, z, 1e-9, 9e-9)                # time backwards
        with self.assertRaises(cp.MeasureError):
            cp.residual([], [], [], 0, 1)                         # missing


class Sampled(unittest.TestCase):
    def test_values_at_the_instants(self):
        # r = 1 mV x t/ns: at instants 2, 4, 6 ns it is 2, 4, 6 mV (mean 4 mV, worst 6 mV)
        idle = 0.01 * np.sin(2 * np.pi * 6.25e9 * T)
        r = 1e-3 * T / 1e-9
        mx, mean = cp.sampled_residual(T, idle + r, idle, [2e-9, 4e-9, 6e-9, 9.5e-9], 1e-9, 9e-9)
        self.assertAlmostEqual(mx, 6e-3, delta=1e-9)
        self.assertAlmostEqual(mean, 4e-3, delta=1e-9)

    def test_between_points_and_either_sign(self):
        t = np.array([0.0, 1e-9, 2e-9, 3e-9])
        for big, small in ((-4e-3, 1e-3), (4e-3, -1e-3)):
            live = np.array([0.0, big, small, 0.0])
            mx, mean = cp.sampled_residual(t, live, np.zeros(4), [0.75e-9, 2e-9], 0.0, 3e-9)
            self.assertAlmostEqual(mx, 3e-3, delta=1e-12)        # 3/4 of the way to big
            self.assertAlmostEqual(mean, (0.75 * big + small) / 2, delta=1e-12)

    def test_bad_inputs_raise(self):
        z = np.zeros_like(T)
        with self.assertRaises(cp.MeasureError):
            cp.sampled_residual(T, z, z, [0.5e-9], 1e-9, 9e-9)      # no instant in the window
        with self.assertRaises(cp.MeasureError):
            cp.sampled_residual(T, z, z, [np.nan], 1e-9, 9e-9)
        with self.assertRaises(cp.MeasureError):
            cp.sampled_residual(T, z, z, [5e-9], 1e-9, 12e-9)       # past the record
        with self.assertRaises(cp.MeasureError):
            cp.sampled_residual(T, z[:-2], z, [5e-9], 1e-9, 9e-9)   # ragged


class Arrival(unittest.TestCase):
    def test_ramp_of_either_sign(self):
        for sign in (1, -1):
            v = sign * np.clip((T - 2e-9) * 0.5e9, 0, None)      # 0.5 V/ns from 2 ns
            self.assertAlmostEqual(cp.first_arrival(T, v, 0.1), 2.2e-9, delta=1e-13)

    def test_first_of_two(self):
        v = np.zeros_like(T)
        v[3000:3100] = 0.3
        v[7000:7100] = -0.3
        t = cp.first_arrival(T, v, 0.1)
        self.assertTrue(2.999e-9 < t <= 3.0e-9, t)

    def test_never_and_garbled_raise(self):
        with self.assertRaises(cp.MeasureError):
            cp.first_arrival(T, 0.05 * np.ones_like(T), 0.1)
        with self.assertRaises(cp.MeasureError):
            cp.first_arrival(T, np.full_like(T, np.inf), 0.1)
        with self.assertRaises(cp.MeasureError):
            cp.first_arrival(T, np.ones_like(T), 0.0)
        with self.assertRaises(cp.MeasureError):
            cp.first_arrival(T[:5], np.ones(6), 0.1)


if __name__ == "__main__":
    unittest.main()
