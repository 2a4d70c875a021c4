"""Known-answer tests of the offset-trim search of benches/slicer_char.py.

slicer_char measures the trim's trip point at every code with trip_multi: one
transient a round holding one rising staircase of input levels per trim code,
the code changed with the input at a falling clock edge, each code's window
narrowed round by round and moved when its trip point lies outside it.  Here
its ngspice run (run_tran) is replaced by an ideal comparator in numpy whose
trip point is a known function of the trim code of each cycle, so that each
code's answer is exact: it must come back within the search's resolution (a
factor of 2 or a swapped sign is far outside it), a step back between two codes
must show with its sign, a trip point outside the first window must be found by
moving the window, one beyond reach must raise, and a missing clock, a garbled
staircase or a wrong code count must raise.
"""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import slicer_char as sc  # noqa: E402


def fake_trim_slicer(trip_of_code, clock=True, calls=None):
    """A run_tran stand-in: an ideal comparator whose trip point in cycle k is
    trip_of_code(trim[k]); q_p settles 30 ps after each rising clock edge."""
    def run(vals, vcm, name, trim=0, **kw):
        if calls is not None:
            calls.append((name, list(trim) if not isinstance(trim, int) else trim))
        codes = list(trim) if not isinstance(trim, int) else [trim] * len(vals)
        assert len(codes) == len(vals)
        v = sc.vdd()
        t = np.arange(0.0, sc.T0 + (len(vals) + 0.5) * sc.PER, 0.5e-12)
        edge = 10e-12
        ph = np.mod(t - (sc.T0 - edge / 2), sc.PER)
        ck = np.clip(ph / edge, 0, 1) * (ph < sc.PER / 2) + np.clip(1 - (ph - sc.PER / 2) / edge, 0, 1) * (
            ph >= sc.PER / 2)
        ck = v * ck if clock else np.zeros_like(t)
        ck[t < sc.T0 - edge / 2] = 0.0
        qp = np.zeros_like(t)
        for k, vd in enumerate(vals):
            target = v if vd > trip_of_code(codes[k]) else 0.0
            later = t >= sc.T0 + k * sc.PER + 30e-12
            qp = np.where(later, target, qp)
        return t, (ck, qp, v - qp, np.full_like(t, -30e-6), ck, ck)
    return run


class FakeRun(unittest.TestCase):
    def setUp(self):
        self.saved = sc.run_tran

    def tearDown(self):
        sc.run_tran = self.saved


class Staircase(unittest.TestCase):
    def test_known_count(self):
        lv = np.linspace(0.0, 0.010, 11)           # 1 mV levels
        d = lv > 0.0043
        tp, where = sc.staircase_trip(d, lv)
        self.assertEqual(where, 0)
        self.assertAlmostEqual(tp, 0.0045, places=9)   # 5 zeros: 0 + 4.5 steps

    def test_outside(self):
        lv = np.linspace(0.0, 0.010, 11)
        self.assertEqual(sc.staircase_trip(np.ones(11, bool), lv)[1], -1)
        self.assertEqual(sc.staircase_trip(np.zeros(11, bool), lv)[1], +1)

    def test_garbled(self):
        with self.assertRaises(sc.BenchError):
            sc.staircase_trip([0, 1, 1], [0.0, 0.001])
        with self.assertRaises(sc.BenchError):
            sc.staircase_trip([0, 1], [0.001, 0.0])


class TripMulti(FakeRun):
    # a trim of 4 mV a code with a step back of 2 mV between codes 7 and 8
    @staticmethod
    def law(c):
        m = abs(c)
        f = 0.004 * m - (0.006 if m >= 8 else 0.0)
        return f if c >= 0 else -f

    def test_known_trips_and_step_back(self):
        sc.run_tran = fake_trim_slicer(self.law)
        codes = [-8, -7, -1, 0, 1, 7, 8]
        win = {c: (self.law(c) - 0.006, self.law(c) + 0.004) for c in codes}
        r = sc.trip_multi("m", 0.525, win, nlev=21, rounds=2)
        for c in codes:
            tp, res, nonmono = r[c]
            self.assertLess(res, 0.0002)
            self.assertLess(abs(tp - self.law(c)), res, f"code {c}")
            self.assertEqual(nonmono, 0)
        self.assertAlmostEqual(r[8][0] - r[7][0], -0.002, delta=2 * r[8][1])
        self.assertAlmostEqual(r[-7][0] - r[-8][0], -0.002, delta=2 * r[8][1])
        self.assertAlmostEqual(r[1][0] - r[0][0], 0.004, delta=2 * r[1][1])

    def test_window_moved_both_ways(self):
        sc.run_tran = fake_trim_slicer(lambda c: 0.003 * c)
        win = {5: (0.030, 0.040), -5: (-0.005, 0.005)}   # trip +15 mV below, -15 mV above
        r = sc.trip_multi("m", 0.525, win, nlev=11, rounds=2)
        self.assertLess(abs(r[5][0] - 0.015), r[5][1])
        self.assertLess(abs(r[-5][0] + 0.015), r[-5][1])

    def test_falling_staircase_with_hysteresis(self):
        # a comparator that keeps its last decision unless the input passes it by 1.5 mV
        def run(vals, vcm, name, trim=0, **kw):
            state, th = [False], []
            for vd in vals:
                if state[0] and vd < -0.0015:
                    state[0] = False
                elif not state[0] and vd > 0.0015:
                    state[0] = True
                th.append(-0.0015 if state[0] else 0.0015)
            it = iter(th)
            return fake_trim_slicer(lambda c: next(it))(vals, vcm, name, trim=trim)
        sc.run_tran = run
        up = sc.trip_multi("m", 0.525, {0: (-0.006, 0.006)}, nlev=25, rounds=1)[0]
        down = sc.trip_multi("m", 0.525, {0: (-0.006, 0.006)}, nlev=25, rounds=1, direction="down")[0]
        self.assertLess(abs(up[0] - 0.0015), up[1])
        self.assertLess(abs(down[0] + 0.0015), down[1])

    def test_beyond_reach_raises(self):
        sc.run_tran = fake_trim_slicer(lambda c: 0.5)
        with self.assertRaises(sc.BenchError):
            sc.trip_multi("m", 0.525, {1: (0.0, 0.01)}, nlev=11, rounds=1, max_shifts=2)

    def test_codes_held_per_cycle(self):
        calls = []
        sc.run_tran = fake_trim_slicer(self.law, calls=calls)
        sc.trip_multi("m", 0.525, {3: (0.0, 0.02), -2: (-0.02, 0.0)}, nlev=8, rounds=1)
        name, trims = calls[0]
        self.assertEqual(trims, [3] * (sc.WARMUP + 8) + [-2] * (sc.WARMUP + 8))

    def test_missing_clock_raises(self):
        sc.run_tran = fake_trim_slicer(self.law, clock=False)
        with self.assertRaises(sc.BenchError):
            sc.trip_multi("m", 0.525, {1: (0.0, 0.01)}, nlev=11, rounds=1)


class TrimFigures(unittest.TestCase):
    @staticmethod
    def table(law, res=0.0005):
        return {c: (law(c), res) for c in sc.TRIM_CODES}

    def test_known_table(self):
        # 4 mV a code, 6 mV at 15/16, 9 mV at -8/-7; then code -3 raised by 6 mV:
        # -4/-3 is the largest step (10 mV) and -3/-2 a step back (-2 mV)
        def law(c):
            return 0.004 * c + (0.002 if c >= 16 else 0.0) - (0.005 if c <= -8 else 0.0)
        t = self.table(law)
        t[-3] = (t[-3][0] + 0.006, 0.0005)
        f = sc.trim_figures(t)
        self.assertAlmostEqual(f["max"], 0.010, places=9)
        self.assertEqual(f["max_at"], -4)
        self.assertAlmostEqual(f["min"], -0.002, places=9)
        self.assertEqual(f["min_at"], -3)
        self.assertEqual(f["back"], 1)
        self.assertAlmostEqual(f["p31"], 0.126, places=9)
        self.assertAlmostEqual(f["m31"], -0.129, places=9)
        self.assertAlmostEqual(f["range"], 0.126, places=9)        # the smaller end
        self.assertAlmostEqual(f["avg"], 0.255 / 62, places=9)
        self.assertAlmostEqual(f["res"], 0.0005, places=12)

    def test_range_smaller_end_both_ways(self):
        up = sc.trim_figures(self.table(lambda c: 0.004 * c + 0.001))
        down = sc.trim_figures(self.table(lambda c: 0.004 * c - 0.001))
        self.assertAlmostEqual(up["range"], 0.123, places=9)      # -31 end is the smaller
        self.assertAlmostEqual(down["range"], 0.123, places=9)    # +31 end is the smaller

    def test_missing_or_garbled_table_raises(self):
        t = self.table(lambda c: 0.004 * c)
        del t[5]
        with self.assertRaises(sc.BenchError):
            sc.trim_figures(t)
        t = self.table(lambda c: 0.004 * c)
        t[3] = (float("nan"), 0.0005)
        with self.assertRaises(sc.BenchError):
            sc.trim_figures(t)

    def test_estimates(self):
        e = sc.trim_estimates({-31: -0.124, 0: 0.0, 16: 0.070, 31: 0.130})
        self.assertAlmostEqual(e[8], 0.035, places=9)
        self.assertAlmostEqual(e[-10], -0.040, places=9)
        self.assertAlmostEqual(e[24], 0.070 + 8 * 0.004, places=9)
        with self.assertRaises(sc.BenchError):
            sc.trim_estimates({0: 0.0, 31: 0.13})


class TrimSources(unittest.TestCase):
    def test_static_and_pwl(self):
        # -5: bits 0 and 2 toward side p, each line behind the driver's 2 kohm
        s = sc.trim_sources(-5, 4, 0.7)
        self.assertIn("Vtl_tp0b tp0b_s 0 dc 0", s)
        self.assertIn("Vtl_tn0b tn0b_s 0 dc 0.7", s)
        self.assertIn("Vtl_tp2 tp2_s 0 dc 0.7", s)
        self.assertIn("Vtl_tn2 tn2_s 0 dc 0", s)
        self.assertIn("Vtl_tp1 tp1_s 0 dc 0", s)
        self.assertIn("Rtl_tp2 tp2_s tp2 2000", s)
        p = sc.trim_sources([1, 1, -1, -1], 4, 0.7).splitlines()
        # tn0b low while code +1 (bit 0 toward side n), high from the falling edge after rising edge 1
        self.assertEqual(p[0], "Vtl_tn0b tn0b_s 0 PWL(0.00000e+00 0.0000 6.40000e-10 0.0000 6.45000e-10 0.7000)")
        self.assertEqual(p[1], "Rtl_tn0b tn0b_s tn0b 2000")
        self.assertEqual(p[4], "Vtl_tn1 tn1_s 0 PWL(0.00000e+00 0.0000)")   # bit 1 never set
        self.assertEqual(len(p), 20)

    def test_wrong_count_or_code_raises(self):
        with self.assertRaises(sc.BenchError):
            sc.trim_sources([1, 2], 3, 0.7)
        with self.assertRaises(ValueError):
            sc.trim_sources([32], 1, 0.7)


if __name__ == "__main__":
    unittest.main()
