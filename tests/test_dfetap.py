"""scripts/unmurk/dfetap.py: the tap's measurements on signals with known answers."""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import dfetap as dt  # noqa: E402


class TripOf(unittest.TestCase):
    LEVELS = [1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3]
    DEC = [0, 0, 0, 1, 1, 1]

    def test_known_answer_any_order(self):
        self.assertEqual(dt.trip_of(self.LEVELS, self.DEC), (3.5e-3, 1e-3))
        order = [4, 0, 5, 2, 1, 3]
        t, r = dt.trip_of([self.LEVELS[i] for i in order], [bool(self.DEC[i]) for i in order])
        self.assertAlmostEqual(t, 3.5e-3, places=12)
        self.assertAlmostEqual(r, 1e-3, places=12)

    def test_swapped_sign_fails(self):
        with self.assertRaises(dt.TapError):
            dt.trip_of(self.LEVELS, [1 - d for d in self.DEC])

    def test_not_bracketed(self):
        with self.assertRaises(dt.NotBracketed):
            dt.trip_of(self.LEVELS, [1] * 6)
        with self.assertRaises(dt.NotBracketed):
            dt.trip_of(self.LEVELS, [0] * 6)

    def test_garbled(self):
        for lv, d in ((self.LEVELS[:5], self.DEC), ([1e-3], [1]), (self.LEVELS[:5] + [float("nan")], self.DEC),
                      (self.LEVELS, [0, 0, 2, 1, 1, 1])):
            with self.subTest(lv=lv, d=d), self.assertRaises(dt.TapError):
                dt.trip_of(lv, d)


def tables(step_e=2.5e-3, step_o=2.4e-3):
    return {"e": np.arange(32) * step_e, "o": np.arange(32) * step_o}


class TapTable(unittest.TestCase):
    def test_half_the_difference(self):
        t1 = {c: 2.5e-3 * c + 0.3e-3 for c in dt.CODES}
        t0 = {c: -2.5e-3 * c + 0.3e-3 for c in dt.CODES}
        h = dt.tap_of(t1, t0)
        np.testing.assert_allclose(h, 2.5e-3 * np.arange(32), atol=1e-15)
        # the previous decisions swapped: a tap of the wrong sign, which the range reads negative
        f = dt.tap_figures({"e": dt.tap_of(t0, t1)})
        self.assertLess(f["range_v"], 0)

    def test_missing_or_not_finite(self):
        t1 = {c: 1e-3 * c for c in dt.CODES}
        t0 = {c: -1e-3 * c for c in dt.CODES if c != 17}
        with self.assertRaises(dt.TapError):
            dt.tap_of(t1, t0)
        t0 = {c: -1e-3 * c for c in dt.CODES}
        t0[3] = float("nan")
        with self.assertRaises(dt.TapError):
            dt.tap_of(t1, t0)

    def test_range_is_the_weaker_half_in_both_orders(self):
        for a, b, weak in ((2.5e-3, 2.4e-3, "o"), (2.4e-3, 2.5e-3, "e")):
            f = dt.tap_figures(tables(a, b))
            self.assertAlmostEqual(f["range_v"], 31 * min(a, b), places=12)
            self.assertEqual(f["range_half"], weak)

    def test_step_is_the_largest_over_halves_in_both_orders(self):
        for big in ("e", "o"):
            t = tables(2.0e-3, 2.0e-3)
            t[big] = t[big].copy()
            t[big][16:] += 2.0e-3          # step 15 -> 16 of 4 mV
            f = dt.tap_figures(t)
            self.assertAlmostEqual(f["step_v"], 4.0e-3, places=12)
            self.assertEqual(f["step_half"], big)
            self.assertEqual(f["step_codes"], (15, 16))
            self.assertEqual(f["steps_not_rising"], 0)

    def test_a_step_back_counts_and_its_size_is_the_step(self):
        t = tables(2.0e-3, 2.0e-3)
        t["o"] = t["o"].copy()
        t["o"][16:] -= 7.0e-3              # 15 -> 16 falls by 5 mV
        f = dt.tap_figures(t)
        self.assertEqual(f["steps_not_rising"], 1)
        self.assertAlmostEqual(f["step_v"], 5.0e-3, places=12)

    def test_mean_of_halves(self):
        f = dt.tap_figures(tables(2.0e-3, 3.0e-3))
        np.testing.assert_allclose(f["mean"], 2.5e-3 * np.arange(32), atol=1e-15)

    def test_bad_tables(self):
        for bad in ({}, {"e": np.zeros(31)}, {"e": np.r_[np.zeros(31), np.nan]}):
            with self.subTest(bad=bad), self.assertRaises(dt.TapError):
                dt.tap_figures(bad)


class Settle(unittest.TestCase):
    TAU = 5e-12

    def wave(self, rising=True):
        t = np.arange(0, 200e-12, 0.05e-12)
        x = np.where(t < 20e-12, 0.0, 1 - np.exp(-(t - 20e-12) / self.TAU))
        return t, (x if rising else 2 - x)       # 0 -> 1, or 2 -> 1 (the other edge)

    def test_exponential_known_answer_both_edges(self):
        for rising in (True, False):
            t, x = self.wave(rising)
            ti = dt.settle_instant(t, x, 1.0, 0.01, 10e-12)
            self.assertAlmostEqual(ti, 20e-12 + self.TAU * np.log(100), delta=0.01e-12)

    def test_last_excursion_counts(self):
        t = np.arange(0, 100e-12, 0.1e-12)
        x = np.ones_like(t)
        x[(t > 30e-12) & (t < 31e-12)] = 1.5      # inside, out, inside again
        x[(t > 60e-12) & (t < 61e-12)] = 1.5
        ti = dt.settle_instant(t, x, 1.0, 0.1, 0.0)
        self.assertGreater(ti, 60e-12)
        self.assertLess(ti, 61.2e-12)

    def test_inside_from_the_start(self):
        t = np.linspace(0, 1e-10, 11)
        self.assertEqual(dt.settle_instant(t, np.ones(11), 1.0, 0.1, 3e-11), 3e-11)

    def test_not_settled_or_garbled(self):
        t, x = self.wave()
        with self.assertRaises(dt.TapError):
            dt.settle_instant(t, x, 1.2, 0.01, 0.0)           # never reaches 1.2
        bad = x.copy()
        bad[100] = np.nan
        cases = ((t, bad, 1.0, 0.01, 0.0), (t[:-1], x, 1.0, 0.01, 0.0), (t, x, 1.0, 0.0, 0.0),
                 (t[::-1], x, 1.0, 0.01, 0.0), (t, x, 1.0, 0.01, 1.0))
        for c in cases:
            with self.subTest(case=len(c[0])), self.assertRaises(dt.TapError):
                dt.settle_instant(*c)


class Slack(unittest.TestCase):
    def test_known_answer(self):
        s, m = dt.slack_of(100e-12, 150e-12, 180e-12)
        self.assertAlmostEqual(s, 50e-12, places=20)
        self.assertAlmostEqual(m, 30e-12, places=20)
        s, m = dt.slack_of(100e-12, 190e-12, 180e-12)        # settled after the next edge
        self.assertAlmostEqual(m, -10e-12, places=20)

    def test_garbled(self):
        for c in ((100e-12, 150e-12, 90e-12), (100e-12, 90e-12, 180e-12), (100e-12, np.nan, 180e-12)):
            with self.subTest(c=c), self.assertRaises(dt.TapError):
                dt.slack_of(*c)

    def test_worst_in_both_orders(self):
        a = {"x": (50e-12, 30e-12), "y": (55e-12, 25e-12)}
        b = {"y": (55e-12, 25e-12), "x": (50e-12, 30e-12)}
        for c in (a, b):
            self.assertEqual(dt.worst_slack(c), ("y", 55e-12, 25e-12, 55e-12))
        # the largest settle need not be the smallest slack's (a later next edge)
        c = {"x": (60e-12, 40e-12), "y": (55e-12, 25e-12)}
        self.assertEqual(dt.worst_slack(c), ("y", 55e-12, 25e-12, 60e-12))
        with self.assertRaises(dt.TapError):
            dt.worst_slack({})

    def test_next_edge(self):
        self.assertEqual(dt.next_edge([1e-12, 5e-12, 9e-12], 5e-12), 9e-12)
        with self.assertRaises(dt.TapError):
            dt.next_edge([1e-12], 2e-12)

    def test_error_phase(self):
        self.assertEqual(dt.err_phase_settled(20e-12), -16)    # 20 ps = 16 phase steps of 1.25 ps
        self.assertEqual(dt.err_phase_settled(21e-12), -16)
        self.assertEqual(dt.err_phase_settled(-5e-12), 4)
        with self.assertRaises(dt.TapError):
            dt.err_phase_settled(np.nan)


class Plans(unittest.TestCase):
    def test_previous_decision_of_each_half(self):
        plan, n = dt.bank_plan("e", 2)
        self.assertEqual(n, 5)
        self.assertEqual(plan["o"], [("force", 1), ("force", 0), ("force", 1), ("force", 0), ("force", 1)])
        # data_e's previous decision is data_o's of the cycle before
        self.assertEqual(plan["e"], [("warm",), ("test", 1), ("test", 0), ("test", 1), ("test", 0)])
        plan, _ = dt.bank_plan("o", 2)
        # data_o's previous decision is data_e's of the same cycle
        self.assertEqual(plan["o"], [("warm",), ("test", 0), ("test", 1), ("test", 0), ("test", 1)])
        with self.assertRaises(dt.TapError):
            dt.bank_plan("x", 2)

    def test_loop_levels(self):
        trips = {"e": ({5: 10e-3}, {5: -10e-3}), "o": ({5: 12e-3}, {5: -12e-3})}
        lv = dt.loop_levels(5, trips, n=4, od=25e-3)
        np.testing.assert_allclose(lv["e"], [dt.FORCE_V, -15e-3, 15e-3, -15e-3], atol=1e-15)
        np.testing.assert_allclose(lv["o"], [dt.FORCE_V, -37e-3, 37e-3, -37e-3], atol=1e-15)

    def test_code_bits(self):
        self.assertEqual(dt.code_bits(19), [1, 1, 0, 0, 1])
        for bad in (-1, 32):
            with self.assertRaises(dt.TapError):
                dt.code_bits(bad)


def bank_log(recs):
    return "\n".join(f"REC {j} {h} {k} {x:.6g} {q:.6g}" for j, h, k, x, q in recs) + "\n"


class ReadBank(unittest.TestCase):
    WIN = {1: (0.0, 0.02), 0: (-0.02, 0.0)}

    def recs(self, flip_forced=False):
        # instance 0, data_e measured, 2 tests a previous decision: trip +5 mV after a 1, -5 mV after a 0
        plan, n = dt.bank_plan("e", 2)
        out = []
        levels = {1: [0.01, 0.004], 0: [-0.01, -0.004]}
        seen = {0: 0, 1: 0}
        for k in range(n):
            f = plan["o"][k][1]
            if flip_forced and k == 2:
                f = 1 - f
            out.append((0, "o", k, dt.FORCE_V if f else -dt.FORCE_V, 0.7 * f))
            role = plan["e"][k]
            if role[0] == "warm":
                out.append((0, "e", k, 0.0, 0.0))
                continue
            b = role[1]
            x = levels[b][seen[b]]
            seen[b] += 1
            trip = 5e-3 if b else -5e-3
            out.append((0, "e", k, x, 0.7 if x > trip else 0.0))
        return out, n

    def test_known_answer(self):
        recs, n = self.recs()
        got = dt.read_bank(bank_log(recs), [(0, 7, "e", self.WIN)], n, 0.7)
        self.assertAlmostEqual(got[(0, 1)][0], 7e-3, places=9)      # between 4 (0) and 10 (1) mV
        self.assertAlmostEqual(got[(0, 0)][0], -7e-3, places=9)

    def test_forced_decision_gone_wrong_fails(self):
        recs, n = self.recs(flip_forced=True)
        with self.assertRaises(dt.TapError):
            dt.read_bank(bank_log(recs), [(0, 7, "e", self.WIN)], n, 0.7)

    def test_missing_or_repeated_record_fails(self):
        recs, n = self.recs()
        for bad in (recs[:-1], recs + recs[-1:]):
            with self.subTest(n=len(bad)), self.assertRaises(dt.TapError):
                dt.read_bank(bank_log(bad), [(0, 7, "e", self.WIN)], n, 0.7)


class Probe(unittest.TestCase):
    def test_probe_cell_of_the_tap(self):
        cells = (ROOT / "circuits" / "dfe_tap.sp").read_text()
        p = dt.probe_cell(cells)
        self.assertIn(".subckt dfe_tap_probe di_n di_p gp gn ck c0 c1 c2 c3 c4 vdd vss", p)
        for ln in p.splitlines():
            w = ln.split()
            if w and w[0][0] in "Nn":
                self.assertNotIn(w[1].lower(), ("gp", "gn"), ln)
        with self.assertRaises(dt.TapError):
            dt.probe_cell("* nothing\n")
        # a cell whose inverters drive other nets: the pair's gates would not be driven
        with self.assertRaises(dt.TapError):
            dt.probe_cell(cells.replace("Ngp_n gp ", "Ngp_n gq ").replace("Ngp_p gp ", "Ngp_p gq "))

    def test_read_probe(self):
        log = "P 0 1e-6\nP 1 -1e-6\nP 2 5e-7\n"
        np.testing.assert_allclose(dt.read_probe(log, 3), [1e-6, -1e-6, 5e-7])
        for bad in ("P 0 1e-6\nP 2 5e-7\n", log + "P 2 5e-7\n", "P 0 1e-6\nP 1 x\nP 2 5e-7\n"):
            with self.subTest(bad=bad), self.assertRaises(dt.TapError):
                dt.read_probe(bad, 3)


if __name__ == "__main__":
    unittest.main()


class Decks(unittest.TestCase):
    DAC = (0.35, 0.35, {"di_cm": 0.35})

    def cells(self):
        import os
        from unittest import mock
        from unmurk import ngspice
        env = {k: v for k, v in os.environ.items() if not k.startswith(("SIGNOFF_", "UNMURK_"))}
        env["UNMURK_CORNER"] = "tt"
        old = ngspice._told_by_hand
        ngspice._told_by_hand = True          # no by-hand notice on stderr from the decks' header
        self.addCleanup(setattr, ngspice, "_told_by_hand", old)
        with mock.patch.dict(os.environ, env, clear=True):
            return ngspice.cells_text(dt.CELLS), env

    def test_each_tap_takes_the_other_halfs_decision(self):
        import os
        from unittest import mock
        cells, env = self.cells()
        with mock.patch.dict(os.environ, env, clear=True):
            deck, n = dt.bank_deck(cells, [(0, 5, "e", {1: (0.0, 0.02), 0: (-0.02, 0.0)})], 0.53, self.DAC, "t", 2)
            loop = dt.loop_deck(cells, [31], {"e": ({31: 0.07}, {31: -0.07}), "o": ({31: 0.07}, {31: -0.07})},
                                0.53, self.DAC)
        self.assertEqual(n, 5)
        self.assertIn("Xte0 dne0 dpe0 qpo0 qno0 cke0 c0_0 c0_1 c0_2 c0_3 c0_4 vdds 0 dfe_tap", deck)
        self.assertIn("Xto0 dno0 dpo0 qpe0 qne0 cko0 c0_0 c0_1 c0_2 c0_3 c0_4 vdds 0 dfe_tap", deck)
        self.assertIn("dne0 dpe0 vdds 0 strongarm", deck)
        # code 5: bits 0 and 2 high, through the logic output's R_LINE
        self.assertIn("Rcl0_0 c0_0 vdd 2000", deck)
        self.assertIn("Rcl0_1 c0_1 0 2000", deck)
        self.assertIn("Rcl0_2 c0_2 vdd 2000", deck)
        # the feedback nets carry their own wire beside the slice's q wire
        self.assertIn("Cf_qpo0 qpo0 0 {cw_dfe_fb}", deck)
        self.assertIn("Cw_qpo0 qpo0 0 {cw_slicer_q}", deck)
        # the loop run: the error slicers' taps on data_o's decision
        self.assertIn("Xtra0 vdds vdds qpo0 qno0 cka0", loop)
        self.assertIn("Xtrb0 vdds vdds qpo0 qno0 cka0", loop)
        self.assertNotIn("Xtra0", deck)
