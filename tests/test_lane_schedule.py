"""The lane's step schedule: its windows (benches/lane.py step_windows), their deck lines,
bound and share (scripts/unmurk/stepsched.py window_lines, ramp_bound, fine_share), the check of ck_word's edges
against its window (edges_outside) and the slicers' decision times (decision_times)."""
import math
import os
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
os.environ.setdefault("UNMURK_CORNER", "tt")
import lane  # noqa: E402
from unmurk import stepsched  # noqa: E402

PS = 1e-12


class WindowLines(unittest.TestCase):
    def test_one_window_known_lines(self):
        lines = stepsched.window_lines("/x/stepramp.osdi", [("a", 80 * PS, 10 * PS, 20 * PS, 2 * PS)], 4.0 * PS)
        self.assertEqual(lines[:3], [".control", "pre_osdi /x/stepramp.osdi", ".endc"])
        model = [ln for ln in lines if ln.startswith(".model stepramp_w0 stepramp ")][0]
        vals = {k: float(v) for k, v in (kv.split("=") for kv in model.split()[3:])}
        # opened one step early: from 8 ps, for 22 ps
        self.assertAlmostEqual(vals["offset"], 8 * PS, delta=1e-18)
        self.assertAlmostEqual(vals["width"], 22 * PS, delta=1e-18)
        self.assertAlmostEqual(vals["fine"], 2 * PS, delta=1e-18)
        self.assertAlmostEqual(vals["coarse"], 4 * PS, delta=1e-18)
        self.assertAlmostEqual(vals["slope"], stepsched.RAMP_SLOPE)
        self.assertIn("Nstep_w0 step_w0 0 stepramp_w0", lines)

    def test_a_start_before_a_step_wraps(self):
        lines = stepsched.window_lines("/o", [("a", 80 * PS, 1 * PS, 20 * PS, 2 * PS)], 4.0 * PS)
        model = [ln for ln in lines if ln.startswith(".model")][0]
        self.assertAlmostEqual(float(dict(kv.split("=") for kv in model.split()[3:])["offset"]), 79 * PS,
                               delta=1e-18)

    def test_bad_windows_fail(self):
        good = ("a", 80 * PS, 10 * PS, 20 * PS, 2 * PS)
        for wins, coarse in (([], 4 * PS),
                             ([good, good], 4 * PS),                                  # a name twice
                             ([("a", 80 * PS, 10 * PS, 80 * PS, 2 * PS)], 4 * PS),     # a whole period
                             ([("a", 80 * PS, 10 * PS, 0.0, 2 * PS)], 4 * PS),         # empty
                             ([("a", 80 * PS, 10 * PS, 20 * PS, 5 * PS)], 4 * PS),     # coarser than coarse
                             ([("a", 80 * PS, float("nan"), 20 * PS, 2 * PS)], 4 * PS),
                             ([("a", 80 * PS, "x", 20 * PS, 2 * PS)], 4 * PS),
                             ([("a", 80 * PS, 10 * PS)], 4 * PS),                     # garbled
                             ([3], 4 * PS),
                             ([good], 0.0), ([good], float("inf"))):
            with self.assertRaises(stepsched.StepError, msg=repr((wins, coarse))):
                stepsched.window_lines("/o", wins, coarse)


class RampBound(unittest.TestCase):
    def test_known_bound(self):
        # 20 ps from 10 ps of every 80 at 2 ps (opened from 8 ps), 4 ps elsewhere, the ramp's
        # slope 0.08: 2 + 0.08 x 10 = 2.8 ps 10 ps before the opening (at 78 ps: -2 ps), 4 ps
        # 25 ps or more before it
        wins = [("a", 80 * PS, 10 * PS, 20 * PS, 2 * PS)]
        h = stepsched.ramp_bound(np.array([9, 29.9, 30.5, 78, 40, 62.5]) * PS, wins, 4 * PS)
        np.testing.assert_allclose(h / PS, [2, 2, 4, 2.8, 4, 4.0], atol=1e-9)

    def test_known_share_and_points(self):
        # one window from 0 to 80 of every 160 ps at 2 ps, coarse 2.4 ps: the ramp is 5 ps
        # long, the share (2 + 80 + 5) / 160 of the time
        share, pts = stepsched.fine_share([("a", 160 * PS, 2 * PS, 78 * PS, 2 * PS)], 2.4 * PS, 0.0, 1600 * PS)
        self.assertAlmostEqual(share, 85 / 160, places=3)
        ramp = sum(0.05 / (2 + 0.08 * (5 - x)) for x in np.arange(0, 5, 0.05))
        self.assertAlmostEqual(pts, 10 * (80 / 2 + ramp + 75 / 2.4), delta=1.0)


class StepWindows(unittest.TestCase):
    def test_known_windows_at_tt(self):
        wins, coarse = lane.step_windows("tt", 60 * PS, -30 * PS, 30 * PS, 0.5e-9, 0.4125e-9)
        self.assertAlmostEqual(coarse, lane.SCHED_COARSE_PS["tt"] * PS)
        w = {x[0]: x for x in wins}
        self.assertEqual(set(w), {"data_e", "data_o", "err_a", "err_b", "ck2", "ck_word"})
        lead, wd = lane.SCHED_LEAD_S["tt"], lane.SCHED_SLICER_S["tt"]
        we = wd
        self.assertAlmostEqual(w["data_e"][2], 60 * PS - lead)
        self.assertAlmostEqual(w["data_e"][3], lead + wd)
        self.assertAlmostEqual(w["data_o"][2], 140 * PS - lead)
        self.assertAlmostEqual(w["err_a"][2], 30 * PS - lead)
        self.assertAlmostEqual(w["err_b"][2], 90 * PS - lead)
        self.assertAlmostEqual(w["err_b"][3], lead + we)
        self.assertTrue(all(x[1] == lane.T_CK and x[4] == lane.TRAN_STEP_PS["tt"] * PS for x in wins[:5]))
        # the reset's 50 % point at 412.5 ps: the first ck_i pin edge past its band is at 540 ps
        # (380 + 160), which starts ck2; ck_word toggles every 320 ps from there
        (c2a, c2b), (c4a, c4b) = lane.SCHED_CK2_S["tt"], lane.SCHED_CK4_S["tt"]
        self.assertEqual(w["ck_word"][1], 2 * lane.T_CK)
        self.assertAlmostEqual(w["ck_word"][2], 540 * PS + c2a + c4a - lead)

    def test_an_edge_too_near_the_reset_gives_every_period(self):
        # a ck_i pin edge 10 ps after the reset's 50 % point: ck2's start can't be told
        wins, _ = lane.step_windows("ff", 422.5 * PS, 0.0, 0.0, 0.5e-9, 0.4125e-9)
        w = {x[0]: x for x in wins}
        self.assertEqual(w["ck_word"][1], lane.T_CK)

    def test_bad_inputs_fail(self):
        for args in (("xx", 60 * PS, -30 * PS, 30 * PS, 0.5e-9, 0.4e-9),
                     ("tt", 60 * PS, 30 * PS, 30 * PS, 0.5e-9, 0.4e-9),     # err_a late
                     ("tt", 60 * PS, -30 * PS, -3 * PS, 0.5e-9, 0.4e-9),    # err_b early
                     ("tt", float("nan"), -30 * PS, 30 * PS, 0.5e-9, 0.4e-9),
                     ("tt", 60 * PS, -30 * PS, 30 * PS, None, 0.4e-9)):
            with self.assertRaises(ValueError, msg=repr(args)):
                lane.step_windows(*args)

    def test_every_corner_builds_its_lines(self):
        for corner in ("tt", "ss", "ff"):
            wins, coarse = lane.step_windows(corner, 60 * PS, -30 * PS, 30 * PS, 0.5e-9, 0.4125e-9)
            lines = stepsched.window_lines("/o", wins, coarse)
            self.assertEqual(sum(ln.startswith("Nstep_") for ln in lines), len(wins))


class EdgesOutside(unittest.TestCase):
    def test_known_count(self):
        win = ("ck_word", 320 * PS, 100 * PS, 20 * PS, 2 * PS)
        t = np.array([105, 119, 425, 441, 745, 900]) * PS    # 441: 1 ps late; 900: far out
        self.assertEqual(lane.edges_outside(t, win), 2)

    def test_no_or_bad_times_fail(self):
        win = ("ck_word", 320 * PS, 100 * PS, 20 * PS, 2 * PS)
        for t in ([], [1e-9, float("nan")], [[1e-9]]):
            with self.assertRaises(ValueError):
                lane.edges_outside(t, win)


class DecisionTimes(unittest.TestCase):
    def waves(self, tau=2 * PS, v0=1e-3):
        vdd = 0.7
        t = np.arange(0.0, 400 * PS, 0.1 * PS)
        ck = np.where(((t - 20 * PS) % (160 * PS)) < 80 * PS, vdd, 0.0)
        ck[t < 20 * PS] = 0.0
        o_p = np.zeros_like(t)
        for k in range(3):
            e = 20 * PS + k * 160 * PS
            m = (t > e) & (t < e + 80 * PS)
            o_p[m] = np.minimum(vdd, v0 * np.exp((t[m] - e) / tau))
        return t, ck, o_p, np.zeros_like(t), vdd

    def test_known_answer(self):
        t, ck, o_p, o_n, vdd = self.waves()
        edges, times = lane.decision_times(t, ck, o_p, o_n, vdd)
        self.assertEqual(edges.size, 2)                     # the third edge's fall is past the end
        # 0.9 x 0.7 V from 1 mV at tau = 2 ps: 2 ln(630) = 12.89 ps after the edge
        for d in times:
            self.assertAlmostEqual(d / PS, 2 * math.log(630), delta=0.15)

    def test_no_decision_counts_to_the_fall(self):
        t, ck, o_p, o_n, vdd = self.waves(tau=40 * PS, v0=1e-6)
        _, times = lane.decision_times(t, ck, o_p, o_n, vdd)
        for d in times:
            self.assertAlmostEqual(d / PS, 80.0, delta=0.2)

    def test_garbled_waveforms_fail(self):
        t, ck, o_p, o_n, vdd = self.waves()
        with self.assertRaises(ValueError):
            lane.decision_times(t[:-1], ck, o_p, o_n, vdd)
        bad = o_p.copy()
        bad[10] = np.nan
        with self.assertRaises(ValueError):
            lane.decision_times(t, ck, bad, o_n, vdd)
        with self.assertRaises(ValueError):
            lane.decision_times(t, np.zeros_like(t), o_p, o_n, vdd)     # no rising edge


class DeckWithSchedule(unittest.TestCase):
    def test_the_deck_carries_the_schedule_and_its_coarse_limit(self):
        sent = [1, 0, 1, 1, 0, 0, 1, 0] * 4
        wins, coarse = lane.step_windows("tt", 60 * PS, -30 * PS, 30 * PS, lane.T_RESET, 0.4125e-9)
        lines = stepsched.window_lines("/o/stepramp.osdi", wins, coarse)
        deck = lane.build_deck("* no cells\n", sent, lane.T_RESET, 1e-9, 14, 0, 37e-12, 0.7, (0, 0, 0, 0), 0,
                               -30e-12, 30e-12, step_ps=2.4, sched=(lines, coarse))
        self.assertIn("tran 1p 1000.0p 0 3.4p", deck)
        self.assertIn("pre_osdi /o/stepramp.osdi\n", deck)
        self.assertEqual(deck.count("\nNstep_w"), len(wins))
        flat = lane.build_deck("* no cells\n", sent, lane.T_RESET, 1e-9, 14, 0, 37e-12, 0.7, (0, 0, 0, 0), 0,
                               -30e-12, 30e-12, step_ps=2.4)
        self.assertIn("tran 1p 1000.0p 0 2.4p", flat)
        self.assertNotIn("stepramp", flat)


if __name__ == "__main__":
    unittest.main()
