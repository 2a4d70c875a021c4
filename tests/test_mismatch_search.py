"""Known-answer tests of the mismatch bench's bank searches (scripts/unmurk/offset.py:
predict_trip, window_about, window_from_decision, Bisection, trip_of_record, levels_at; and
benches/mismatch.py: run_tasks, first_pass_cycles, pin_edges, read_front, source_gain,
first_step_decisions and bank_deck's starting levels).

benches/mismatch.py's last-bracket functions (noisy_decisions, bracket_mid,
residual_figures) are checked on known values: a decision on the wrong side of its trip
point, a sign swapped, a count off by one, a worst taken in one order only, a garbled input
fails; noise_deck's text is checked for the analysis, its output and its source.

A synthetic bank stands in for the transistors: each instance says 1 when its level lies
above its own trip point (a known number, in volts at the slicer's inputs), one decision a
cycle, as Bank.cycle does.  A trip point found at twice its value, with its sign swapped,
or outside the final bracket fails; so does a search whose bracket is wider than asked, a
record with one kind of decision or out of order, and a table that is missing or garbled.
"""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
from unmurk import offset as off  # noqa: E402
import mismatch as mm  # noqa: E402
from tests.tempdir import TempDirCase  # noqa: E402

LIM = (-0.3, 0.3)


class FakeBank:
    """Bank.cycle's interface: instance c decides level > trip[c] (at its trim, trip_of(c, trim))."""

    def __init__(self, trip_of):
        self.trip_of = trip_of
        self.k = -1
        self.asked = []

    def cycle(self, levels, cms, trims):
        self.k += 1
        self.asked.append((np.array(levels), np.array(trims)))
        return np.array([lv > self.trip_of(c, int(t)) for c, (lv, t) in enumerate(zip(levels, trims))])


def search(trips, windows, res):
    """Run one Bisection per instance on a FakeBank until all are done; (searches, bank)."""
    bank = FakeBank(lambda c, t: trips[c])
    ss = [off.Bisection(w, res, LIM) for w in windows]
    n = len(trips)
    last = (np.zeros(n), np.full(n, 0.5), np.zeros(n, int))
    while not all(s.done for s in ss):
        _, last = mm.run_tasks(bank, [None if s.done else (s, 0.5, 0) for s in ss], last)
        if bank.k > 60:
            raise AssertionError("the searches did not end")
    return ss, bank


class PredictionTest(unittest.TestCase):
    def test_sum_and_sign(self):
        row = np.zeros(off.N_COLUMNS)
        # slicer 1 (data_o): columns 4..7 are dvt_in_p, dvt_in_n, dvt_ref_p, dvt_ref_n
        row[4:8] = [0.003, -0.005, 0.002, 0.007]
        # dvt_in_n - dvt_in_p + dvt_ref_p - dvt_ref_n = -5 - 3 + 2 - 7 = -13 mV
        self.assertAlmostEqual(off.predict_trip(row, 1), -0.013, places=12)
        self.assertEqual(off.predict_trip(row, 0), 0.0)
        self.assertEqual(off.predict_trip(row, 2), 0.0)


class WindowTest(unittest.TestCase):
    def test_about(self):
        self.assertEqual(off.window_about(0.004, 0.008), (0.004 - 0.008, 0.004 + 0.008))
        with self.assertRaises(off.SearchError):
            off.window_about(float("nan"), 0.008)
        with self.assertRaises(off.SearchError):
            off.window_about(0.0, 0.0)

    def test_from_decision(self):
        # a 0 at the level: the trip point lies above it
        lo, hi = off.window_from_decision(0.010, False, 0.0, 0.008)
        self.assertEqual(lo, 0.010)
        self.assertAlmostEqual(hi, 0.018)
        # a 1: below it
        lo, hi = off.window_from_decision(0.010, True, 0.001, 0.008)
        self.assertAlmostEqual(lo, 0.002)
        self.assertAlmostEqual(hi, 0.011)
        with self.assertRaises(off.SearchError):
            off.window_from_decision(0.0, True, -0.001, 0.008)
        with self.assertRaises(off.SearchError):
            off.window_from_decision(float("inf"), True, 0.0, 0.008)


class BisectionTest(unittest.TestCase):
    def test_known_trips_inside(self):
        trips = [0.0073, -0.0042, 0.0, 0.0119]
        preds = [0.006, -0.002, 0.001, 0.010]
        ss, bank = search(trips, [off.window_about(p, 0.008) for p in preds], 1e-3)
        self.assertEqual(bank.k + 1, mm.first_pass_cycles(0.016, 1e-3))    # 4 halvings, no more
        for s, t in zip(ss, trips):
            tr, br = off.trip_of_record([x for _, x, _ in s.record], [d for _, _, d in s.record])
            self.assertLessEqual(br, 1e-3 * (1 + 1e-9))
            self.assertLessEqual(abs(tr - t), br / 2 + 1e-12)
        # +7.3 mV comes back near +7.3, not 14.6 nor -7.3
        tr0 = off.trip_of_record([x for _, x, _ in ss[0].record], [d for _, _, d in ss[0].record])[0]
        self.assertAlmostEqual(tr0, 0.0073, delta=0.0006)

    def test_outside_grows_both_ways(self):
        trips = [0.040, -0.055]
        ss, bank = search(trips, [off.window_about(0.0, 0.008)] * 2, 1e-3)
        for s, t in zip(ss, trips):
            tr, br = off.trip_of_record([x for _, x, _ in s.record], [d for _, _, d in s.record])
            self.assertLessEqual(br, 1e-3 * (1 + 1e-9))
            self.assertLessEqual(abs(tr - t), br / 2 + 1e-12)
        self.assertGreater(bank.k + 1, 4)

    def test_beyond_limit_raises(self):
        with self.assertRaises(off.SearchError):
            search([0.29], [off.window_about(0.0, 0.008)], 1e-3)
        with self.assertRaises(off.SearchError):
            off.Bisection((-0.4, 0.0), 1e-3, LIM)
        with self.assertRaises(off.SearchError):
            off.Bisection((0.01, 0.01), 1e-3, LIM)

    def test_seeded_end(self):
        # offset_cal said 0 at the calibration level z: the trip point lies in (z, z + 8 mV]
        z, t = 0.0091, 0.0091 + 0.0021
        s = off.Bisection(off.window_from_decision(z, False, 0.0, 0.008), 0.5e-3, LIM)
        s.seed(7, z, False)
        bank = FakeBank(lambda c, tr: t)
        bank.k = 7
        last = (np.zeros(1), np.full(1, 0.5), np.zeros(1, int))
        while not s.done:
            _, last = mm.run_tasks(bank, [(s, 0.5, 3)], last)
        self.assertEqual(len(s.record), 1 + 4)                  # the seed and four halvings
        self.assertEqual(s.record[0], (7, z, False))
        tr, br = off.trip_of_record([x for _, x, _ in s.record], [d for _, _, d in s.record])
        self.assertLessEqual(br, 0.5e-3 * (1 + 1e-9))
        self.assertLessEqual(abs(tr - t), br / 2 + 1e-12)
        self.assertTrue(all(np.all(tr_ == 3) for _, tr_ in bank.asked))
        # a trip point just above z: every test says 1, and the seed brackets it
        s2 = off.Bisection(off.window_from_decision(z, False, 0.0, 0.008), 0.5e-3, LIM)
        s2.seed(7, z, False)
        bank2 = FakeBank(lambda c, tr: z + 0.0001)
        last = (np.zeros(1), np.full(1, 0.5), np.zeros(1, int))
        while not s2.done:
            _, last = mm.run_tasks(bank2, [(s2, 0.5, 3)], last)
        self.assertEqual(len(s2.record), 5)
        with self.assertRaises(off.SearchError):
            off.Bisection((0.0, 0.008), 0.5e-3, LIM).seed(0, 0.004, True)

    def test_unasked_decision_raises(self):
        s = off.Bisection((0.0, 0.008), 1e-3, LIM)
        x = s.next_level()
        with self.assertRaises(off.SearchError):
            s.take(0, x + 1e-3, True)


class RecordTest(unittest.TestCase):
    def test_known(self):
        tr, br = off.trip_of_record([0.002, 0.006, 0.004, 0.005], [0, 1, 0, 1])
        self.assertAlmostEqual(tr, 0.0045)
        self.assertAlmostEqual(br, 0.001)
        # the same in another order
        self.assertEqual(off.trip_of_record([0.005, 0.004, 0.006, 0.002], [1, 0, 1, 0]), (tr, br))
        tr, _ = off.trip_of_record([-0.002, -0.006], [1, 0])
        self.assertAlmostEqual(tr, -0.004)

    def test_bad(self):
        for lv, d in (([0.001, 0.002], [1, 1]), ([0.001, 0.002], [0, 0]), ([0.003, 0.002], [0, 1]),
                      ([0.001], [0]), ([0.001, 0.002], [0, 1, 1]), ([0.001, float("nan")], [0, 1]),
                      ([0.001, 0.002], [0, 2])):
            with self.assertRaises(off.SearchError, msg=f"{lv} {d}"):
                off.trip_of_record(lv, d)


class LevelsTest(unittest.TestCase):
    def test_known(self):
        t = np.linspace(0, 1e-9, 101)
        vp = 0.5 + 0.01 * t / 1e-9
        vn = 0.5 - 0.01 * t / 1e-9
        got = off.levels_at(t, vp, vn, [0.25e-9, 0.5e-9])
        np.testing.assert_allclose(got, [0.005, 0.010], atol=1e-12)

    def test_bad(self):
        t = np.linspace(0, 1e-9, 11)
        v = np.zeros(11)
        with self.assertRaises(off.SearchError):
            off.levels_at(t, v, v, [1.1e-9])
        with self.assertRaises(off.SearchError):
            off.levels_at(t, v, v[:5], [0.5e-9])
        bad = v.copy()
        bad[3] = np.nan
        with self.assertRaises(off.SearchError):
            off.levels_at(t, bad, v, [0.5e-9])
        with self.assertRaises(off.SearchError):
            off.levels_at(t[::-1], v, v, [0.5e-9])


class BenchHelpersTest(TempDirCase):
    def test_first_pass(self):
        self.assertEqual(mm.first_pass_cycles(0.016, 1e-3), 4)
        self.assertEqual(mm.first_pass_cycles(0.008, 0.5e-3), 4)
        self.assertEqual(mm.first_pass_cycles(0.010, 0.5e-3), 5)

    def test_pin_edges(self):
        vdd = 0.7
        t = np.arange(0, 3 * mm.T_CK + mm.T_EDGE1, 0.5e-12)
        delay = 21e-12
        ph = np.mod(t - mm.T_EDGE1 - delay, mm.T_CK)
        ck = np.where(ph < mm.T_CK / 2, vdd, 0.0)
        ck[t < mm.T_EDGE1 + delay] = 0.0
        e = mm.pin_edges(t, ck, vdd, 3)
        np.testing.assert_allclose(e - (mm.T_EDGE1 + delay + mm.T_CK * np.arange(3)), 0, atol=1e-12)
        with self.assertRaises(mm.BenchError):
            mm.pin_edges(t, np.zeros_like(t), vdd, 3)

    def test_read_front(self):
        nets = ["di_cm", "di_hi"]
        names = mm.front_names(3, nets)
        p = self.dir / "front_3.txt"
        head = " v-sweep " + " ".join(names)
        rows = [[0.0, 0.53, 0.52, 0.525, 0.525, 0.5254, 0.5259], [0.7, 0.5301, 0.5199, 0.525, 0.525, 0.5254, 0.5259]]
        p.write_text(head + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in r) for r in rows) + "\n")
        fr = mm.read_front(p, 3, nets, 0.7)
        self.assertAlmostEqual(fr[0]["cp"] - fr[0]["cn"], 0.010)
        self.assertAlmostEqual(fr[1]["cp"] - fr[1]["cn"], 0.0102)
        self.assertAlmostEqual(fr[1]["di_hi"], 0.5259)
        with self.assertRaises(mm.BenchError):
            mm.read_front(self.dir / "none.txt", 3, nets, 0.7)
        p.write_text(head + "\n" + " ".join(f"{x:.10e}" for x in rows[0]) + "\n")
        with self.assertRaises(mm.BenchError):
            mm.read_front(p, 3, nets, 0.7)
        p.write_text(head + "\n" + " ".join(f"{x:.10e}" for x in rows[0]) + "\n0.7 abc\n")
        with self.assertRaises(mm.BenchError):
            mm.read_front(p, 3, nets, 0.7)
        rows[1][0] = 0.35
        p.write_text(head + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in r) for r in rows) + "\n")
        with self.assertRaises(mm.BenchError):
            mm.read_front(p, 3, nets, 0.7)


class FirstCycleTest(unittest.TestCase):
    def test_first_step_from_cycle_zero(self):
        d = np.array([True, False, False, True])
        out = mm.first_step_decisions(np.zeros((1, 4), int), d)
        np.testing.assert_array_equal(out, d)
        out[0] = False                      # a copy: cycle 0's record is not changed
        self.assertTrue(d[0])
        with self.assertRaises(mm.BenchError):
            mm.first_step_decisions(np.array([0, 0, 1, 0]), d)      # a code other than 0
        with self.assertRaises(mm.BenchError):
            mm.first_step_decisions(np.array([0, 0, -16, 0]), d)
        with self.assertRaises(mm.BenchError):
            mm.first_step_decisions(np.zeros(3, int), d)            # counts that differ
        with self.assertRaises(mm.BenchError):
            mm.first_step_decisions(np.zeros(4, int), np.array([1, 0, 0, 1]))   # not decisions

    def test_bank_deck_starts_at_dc(self):
        # the input network's nodes at the first cycle's levels: in_p / in_n at cm -+ x/2,
        # pair B's node at its source (cm -+ x g / 2), for a level of each sign
        from unmurk import ngspice
        cells = ngspice.cells_text(mm.CELLS)
        x0 = np.array([2e-3, -1e-3, 0.0, 0.0])
        cm = np.array([0.52, 0.53, 0.5, 0.5])
        ics = [{"ref_p": 0.5, "ref_n": 0.49, "di_cm": 0.51}] * 4
        deck = mm.bank_deck(cells, off.draws(1, 0.01), range(4), x0, cm, ics, 0.7, ".options klu")
        ic = {}
        for ln in deck.splitlines():
            if ln.startswith(".ic "):
                for w in ln.split()[1:]:
                    k, v = w.split("=")
                    ic[k] = float(v)
        src = {ln.split()[0]: float(ln.split()[-1]) for ln in deck.splitlines() if ln.startswith(("Vip_", "Vin_"))}
        g = mm.source_gain()
        self.assertAlmostEqual(ic["v(inp_0)"], 0.521, places=9)
        self.assertAlmostEqual(ic["v(inn_0)"], 0.519, places=9)
        self.assertAlmostEqual(ic["v(inp_1)"], 0.5295, places=9)
        self.assertAlmostEqual(ic["v(inn_1)"], 0.5305, places=9)
        self.assertAlmostEqual(ic["v(obp_0)"], 0.52 + 1e-3 * g, places=8)
        self.assertAlmostEqual(ic["v(obp_0)"], src["Vip_0"], places=8)
        self.assertAlmostEqual(ic["v(obn_1)"], src["Vin_1"], places=8)
        self.assertAlmostEqual(ic["v(rn_0)"], 0.49, places=6)


class OffsetArithmeticTest(unittest.TestCase):
    def test_before_and_after(self):
        # trip points at the slicer's inputs less the CTLE's output at zero pad difference
        trip0 = np.array([0.0315, -0.0019])
        tripc = np.array([0.0094, 0.0111])
        zero = np.array([0.0092, 0.0092])
        np.testing.assert_allclose(off.offset_of(trip0, zero), [0.0223, -0.0111])
        np.testing.assert_allclose(off.offset_of(tripc, zero), [0.0002, 0.0019])
        i, w = off.worst_abs(off.offset_of(trip0, zero))
        self.assertEqual(i, 0)
        self.assertAlmostEqual(w, 0.0223)


class LastBracketFunctions(unittest.TestCase):
    def test_noisy_decisions_known(self):
        z = np.array([[0.5e-3, 1.5e-3, -2e-3, 1.0e-3], [0.5e-3, 1.5e-3, -2e-3, 1.0e-3]])
        d = mm.noisy_decisions(np.array([0.0, 0.0]), np.array([1e-3, -1e-3]), z)
        # above the trip point only: equal is 0
        np.testing.assert_array_equal(d, [[0, 1, 0, 0], [1, 1, 0, 1]])
        # the level counts as much as the noise: +1 mV on the input moves each sample by 1 mV
        d = mm.noisy_decisions(np.array([1e-3, 0.0]), np.array([1e-3, 1e-3]), z)
        np.testing.assert_array_equal(d, [[1, 1, 0, 1], [0, 1, 0, 0]])

    def test_noisy_decisions_share(self):
        # a trip point one sigma above the level: ones about 15.9 %, not 84 % nor 2.3 %
        rng = np.random.default_rng(3)
        z = rng.standard_normal((1, 20000)) * 3e-3
        share = mm.noisy_decisions(np.array([0.010]), np.array([0.013]), z).mean()
        self.assertAlmostEqual(share, 0.1587, delta=0.01)

    def test_noisy_decisions_bad(self):
        z = np.zeros((2, 3))
        for lv, tr, zz in ((np.zeros(3), np.zeros(2), z), (np.zeros(2), np.zeros(2), np.zeros(3)),
                           (np.zeros(2), np.array([0.0, np.nan]), z), (np.zeros(2), np.zeros(2), z + np.inf)):
            with self.assertRaises(mm.BenchError):
                mm.noisy_decisions(lv, tr, zz)

    def test_bracket_mid(self):
        s = off.Bisection((0.0, 0.008), 0.5e-3, LIM)
        with self.assertRaises(mm.BenchError):
            mm.bracket_mid(s)
        bank = FakeBank(lambda c, t: 0.0051)
        last = (np.zeros(1), np.full(1, 0.5), np.zeros(1, int))
        while not s.done:
            _, last = mm.run_tasks(bank, [(s, 0.5, 0)], last)
        self.assertLessEqual(abs(mm.bracket_mid(s) - 0.0051), 0.25e-3 + 1e-12)
        self.assertAlmostEqual(mm.bracket_mid(s), 0.5 * (s.top0 + s.bot1))

    def test_residual_figures(self):
        r = np.array([0.003, -0.004, 0.0, 0.001])
        f = mm.residual_figures(r)
        self.assertEqual((f["pos"], f["neg"], f["zero"]), (2, 1, 1))
        self.assertAlmostEqual(f["worst"], -0.004)
        self.assertAlmostEqual(f["rms"], np.sqrt((9 + 16 + 0 + 1) / 4) * 1e-3)
        self.assertAlmostEqual(f["max"], 0.003)
        self.assertAlmostEqual(f["min"], -0.004)
        g = mm.residual_figures(r[::-1])
        self.assertAlmostEqual(g["worst"], -0.004)
        self.assertEqual((g["pos"], g["neg"]), (2, 1))
        self.assertAlmostEqual(mm.residual_figures([0.005, -0.004])["worst"], 0.005)
        self.assertAlmostEqual(mm.residual_figures([-0.004, 0.005])["worst"], 0.005)
        with self.assertRaises(ValueError):
            mm.residual_figures([0.001, np.nan])
        with self.assertRaises(ValueError):
            mm.residual_figures([])

    def test_noise_deck(self):
        cells = ".subckt thr_dac th0 th1 th2 th3 th4 th5 sg sen_p sen_n ref_p ref_n vdd vss\n.ends thr_dac\n"
        d = mm.noise_deck(cells, 0.7)
        lines = d.splitlines()
        self.assertIn("noise v(cp_0,cn_0) vpp_0 dec 20 200000 2e+11", lines)
        self.assertIn("Vcal cal 0 0.7", lines)                     # the calibration state
        self.assertTrue(any(ln.startswith("Vpp_0 ") and ln.endswith(" ac 1") for ln in lines))
        self.assertFalse(any("klu" in ln.lower() for ln in lines))   # .noise does not run under KLU
        self.assertTrue(any(ln.startswith("Xctle_0 ") for ln in lines))
        self.assertIn("wrdata noise_cal.txt onoise_spectrum", lines)


if __name__ == "__main__":
    unittest.main()
