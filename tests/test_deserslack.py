"""Known-answer tests of the deserialisers' slack measurement (scripts/unmurk/deserslack.py).

Synthetic waveforms with edges placed by hand: separations of known size, a
walking data stream into an ideal flip-flop whose sampling instant is known
(rising data taken until +7 ps, falling until +3 ps after the clock's 50 %
point), slack from both, the worst of unequal values in both orders, a
clock on its plan and one drifting from it, and missing or garbled inputs,
which must raise.  One garbled table is read from
tests/cases/.
"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from unmurk import deserslack as ds  # noqa: E402
from unmurk.ngspice import SpiceError  # noqa: E402
from unmurk.wave import read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PS = 1e-12
DT = 0.1 * PS
RAMP = 10 * PS          # 0-100 % edge of the synthetic waveforms


def square(t, edges, v0):
    """A full-swing waveform starting at level v0 (0 or 1) that toggles at each edge
    (50 % points), with linear RAMP edges."""
    v = np.full_like(t, float(v0))
    level = v0
    for e in edges:
        new = 1 - level
        ramp = np.clip((t - (e - RAMP / 2)) / RAMP, 0, 1)
        v = np.where(t >= e - RAMP / 2, level + (new - level) * ramp, v)
        level = new
    return v * VDD


def ideal_ff(t, clk_fall, dat_edges, dat0, s_rise, s_fall, tcq=40 * PS):
    """The output of a falling-edge flip-flop that takes a data transition u after the
    clock edge when u < s (s_rise for rising data, s_fall for falling data)."""
    levels = [dat0]
    for _ in dat_edges:
        levels.append(1 - levels[-1])
    q_edges, q = [], 0
    q0 = None
    for x in clk_fall:
        # the data's value as the flip-flop takes it
        k = 0
        for n, e in enumerate(dat_edges):
            rising = levels[n + 1] == 1
            s = s_rise if rising else s_fall
            if e - x < s:
                k = n + 1
        val = levels[k]
        if q0 is None:
            q0 = val
            q = val
        elif val != q:
            q_edges.append(x + tcq)
            q = val
    return square(t, q_edges, q0)


class Separations(unittest.TestCase):
    def test_known_separations(self):
        data = np.array([100, 190, 260, 420]) * PS
        clk = np.array([200, 300, 400, 500]) * PS
        tc, su, ho = ds.separations(data, clk, 150 * PS, 450 * PS)
        np.testing.assert_allclose(tc, [200 * PS, 300 * PS, 400 * PS])
        np.testing.assert_allclose(su, [10 * PS, 40 * PS, 140 * PS], atol=1e-18)
        np.testing.assert_allclose(ho, [60 * PS, 120 * PS, 20 * PS], atol=1e-18)

    def test_pivot_after_the_edge(self):
        # a flip-flop sampling 45 ps after its clock pin's edge: a transition 18 ps after the
        # edge is on the setup side (separation -18 ps), the next one on the hold side
        data = np.array([58, 218, 378, 538]) * PS
        clk = np.array([200, 360]) * PS
        tc, su, ho = ds.separations(data, clk, 0, 1, pivot=45 * PS)
        np.testing.assert_allclose(su, [-18 * PS, -18 * PS], atol=1e-18)
        np.testing.assert_allclose(ho, [178 * PS, 178 * PS], atol=1e-18)
        s_su, s_ho = ds.slack(float(su[0]), float(ho[0]), 40 * PS, 50 * PS)
        self.assertAlmostEqual(s_su / PS, 22.0)     # 40 - 18
        self.assertAlmostEqual(s_ho / PS, 128.0)    # 178 - 50
        # without the pivot the same transition would count on the hold side
        _, su0, ho0 = ds.separations(data, clk, 0, 1)
        np.testing.assert_allclose(ho0[0], 18 * PS, atol=1e-18)

    def test_edge_without_data_both_sides_is_left_out(self):
        tc, _, _ = ds.separations(np.array([100, 190]) * PS, np.array([50, 150, 250]) * PS, 0, 1)
        np.testing.assert_allclose(tc, [150 * PS])

    def test_nothing_to_measure_raises(self):
        with self.assertRaises(ds.SlackError):
            ds.separations(np.array([100, 190]) * PS, np.array([500]) * PS, 0, 400 * PS)
        with self.assertRaises(ds.SlackError):
            ds.separations(np.array([100]) * PS, np.array([150]) * PS, 0, 1)
        with self.assertRaises(ds.SlackError):
            ds.separations(np.array([100, 190]) * PS, np.array([50, 300]) * PS, 0, 1)


def walk(s_rise, s_fall, swap=False, span=(-20, 30), n=60):
    """A walk: falling clock edges every 320 ps; the data toggles once near each edge,
    at u stepping over `span` (ps), alternating rising and falling."""
    t = np.arange(0, (n + 2) * 320 * PS, DT)
    clk_fall = 320 * PS * (np.arange(n) + 1)
    clk_edges = np.sort(np.concatenate([clk_fall - 160 * PS, clk_fall]))
    clk = square(t, clk_edges, 0)
    us = np.linspace(span[0], span[1], n) * PS
    dat_edges = clk_fall + us
    dat = square(t, dat_edges, 0)
    if swap:
        q = ideal_ff(t, clk_fall, dat_edges, 0, -1e9, -1e9)
        # the data taken where it comes late, not where it comes early
        levels = [0]
        for _ in dat_edges:
            levels.append(1 - levels[-1])
        q_edges, q0, qv = [], None, None
        for k, x in enumerate(clk_fall):
            u = dat_edges[k] - x
            val = levels[k + 1] if u > 5 * PS else levels[k]
            if q0 is None:
                q0 = qv = val
            elif val != qv:
                q_edges.append(x + 40 * PS)
                qv = val
        q = square(t, q_edges, q0)
    else:
        q = ideal_ff(t, clk_fall, dat_edges, 0, s_rise, s_fall)
    return t, clk, dat, q


class Instant(unittest.TestCase):
    def test_known_instants(self):
        t, clk, dat, q = walk(7 * PS, 3 * PS)
        caps = ds.captures(t, clk, dat, q, VDD, "f", 0, 1, 60 * PS)
        lo, hi, res = ds.sampling_instant(caps)
        # steps of 50/59 ps per capture, 1.7 ps per polarity: the bracket ends within 2 ps
        self.assertLessEqual(lo, 3 * PS)
        self.assertGreater(lo, 3 * PS - 2 * PS)
        self.assertGreaterEqual(hi, 7 * PS)
        self.assertLess(hi, 7 * PS + 2 * PS)
        self.assertLess(res, 1.0 * PS)

    def test_polarities_not_swapped(self):
        # with the instants the other way round the ends are the same, but each
        # polarity's bracket must follow its own instant
        t, clk, dat, q = walk(-6 * PS, 12 * PS)
        caps = ds.captures(t, clk, dat, q, VDD, "f", 0, 1, 60 * PS)
        rising = [(u, n) for u, r, n in caps if r]
        falling = [(u, n) for u, r, n in caps if not r]
        self.assertTrue(all(n == (u < -6 * PS) for u, n in rising))
        self.assertTrue(all(n == (u < 12 * PS) for u, n in falling))
        lo, hi, _ = ds.sampling_instant(caps)
        self.assertLess(lo, -6 * PS)
        self.assertGreater(hi, 12 * PS)

    def test_pivot_picks_the_transition_near_the_instant(self):
        # instants near +70 ps: about the edge alone, the transition 160 ps before
        # would be the nearest one for u > 80 ps
        t, clk, dat, q = walk(70 * PS, 66 * PS, span=(50, 95))
        caps = ds.captures(t, clk, dat, q, VDD, "f", 0, 1, 60 * PS, pivot=70 * PS)
        self.assertTrue(all(40 * PS < u < 100 * PS for u, _, _ in caps))
        lo, hi, _ = ds.sampling_instant(caps)
        self.assertLessEqual(lo, 66 * PS)
        self.assertGreaterEqual(hi, 70 * PS)
        self.assertLess(hi - lo, 8 * PS)

    def test_swapped_edge_raises(self):
        t, clk, dat, q = walk(0, 0, swap=True)
        caps = ds.captures(t, clk, dat, q, VDD, "f", 0, 1, 60 * PS)
        with self.assertRaises(ds.SlackError):
            ds.sampling_instant(caps)

    def test_walk_that_misses_the_instant_raises(self):
        t, clk, dat, q = walk(40 * PS, 40 * PS, span=(-20, 30))
        caps = ds.captures(t, clk, dat, q, VDD, "f", 0, 1, 60 * PS)
        with self.assertRaises(ds.SlackError):
            ds.sampling_instant(caps)

    def test_read_at_the_next_edge_not_a_fixed_delay(self):
        # a flip-flop 200 ps slow (clock to output): a read 70 ps after the edge would see
        # the previous value; the read at the next capture edge sees the new one
        t = np.arange(0, 20 * 320 * PS, DT)
        clk_fall = 320 * PS * (np.arange(18) + 1)
        clk = square(t, np.sort(np.concatenate([clk_fall - 160 * PS, clk_fall])), 0)
        us = np.linspace(-20, 30, 18) * PS
        dat = square(t, clk_fall + us, 0)
        q = ideal_ff(t, clk_fall, clk_fall + us, 0, 5 * PS, 5 * PS, tcq=200 * PS)
        lo, hi, _ = ds.sampling_instant(ds.captures(t, clk, dat, q, VDD, "f", 0, 1, 60 * PS))
        self.assertLessEqual(lo, 5 * PS)
        self.assertGreaterEqual(hi, 5 * PS)
        self.assertLess(hi - lo, 12 * PS)     # 2.9 ps a capture, 5.9 ps a polarity

    def test_garbled_inputs_raise(self):
        t, clk, dat, q = walk(7 * PS, 3 * PS)
        bad = dat.copy()
        bad[100] = np.nan
        with self.assertRaises(ds.SlackError):
            ds.captures(t, clk, bad, q, VDD, "f", 0, 1, 60 * PS)
        with self.assertRaises(ds.SlackError):          # a clock that never swings
            ds.captures(t, 0.5 * VDD + 0 * clk, dat, q, VDD, "f", 0, 1, 60 * PS)
        with self.assertRaises(ds.SlackError):          # a missing waveform
            ds.captures(t, clk, np.array([]), q, VDD, "f", 0, 1, 60 * PS)
        with self.assertRaises(ds.SlackError):          # an output between levels when read
            mid = q.copy()
            mid[(t > 600 * PS) & (t < 700 * PS)] = 0.5 * VDD
            ds.captures(t, clk, dat, mid, VDD, "f", 0, 1, 60 * PS)
        with self.assertRaises(ds.SlackError):          # no captures at all
            ds.sampling_instant([])

    def test_garbled_table_from_cases(self):
        with self.assertRaises(SpiceError):
            read_table(CASES / "deser_waves_garbled.txt", required=["v(ck2)"])


class Slack(unittest.TestCase):
    def test_known_slack(self):
        # separations 40 (setup) and 30 (hold), instant 5..9 ps after the clock edge
        su, ho = ds.slack(40 * PS, 30 * PS, 5 * PS, 9 * PS)
        self.assertAlmostEqual(su / PS, 45.0)
        self.assertAlmostEqual(ho / PS, 21.0)
        # an instant before the edge: setup slack below the separation, hold above
        su, ho = ds.slack(40 * PS, 30 * PS, -12 * PS, -10 * PS)
        self.assertAlmostEqual(su / PS, 28.0)
        self.assertAlmostEqual(ho / PS, 40.0)

    def test_bad_values_raise(self):
        with self.assertRaises(ds.SlackError):
            ds.slack(float("nan"), 30 * PS, 0, 0)
        with self.assertRaises(ds.SlackError):
            ds.slack(40 * PS, 30 * PS, 9 * PS, 5 * PS)


def clock(t, rise, per=160 * PS):
    """A full-swing clock of period `per` with rising 50 % points `rise` and falling ones
    half a period after each."""
    edges = np.sort(np.concatenate([rise, np.asarray(rise) + per / 2]))
    return square(t, edges, 0)


class ClockPlan(unittest.TestCase):
    """A bench clock's measured edges against its plan (clock_deviations, off_plan)."""

    def setUp(self):
        self.t = np.arange(0, 40 * 160 * PS, DT)
        self.plan = 200 * PS + 160 * PS * np.arange(38)      # rising 50 % points

    def check(self, v, edge="r", plan=None):
        p = self.plan if plan is None else plan
        if edge == "f":
            p = p + 80 * PS
        return ds.clock_deviations(self.t, v, VDD, p, edge, 500 * PS, 5790 * PS, "ck")

    def test_on_plan_passes(self):
        # 0.3 ps late throughout: measured, and within 1 ps
        v = clock(self.t, self.plan + 0.3 * PS)
        for edge in "rf":
            p, d = self.check(v, edge)
            self.assertEqual(len(p), 33)          # edges 2..34
            np.testing.assert_allclose(d, 0.3 * PS, atol=0.01 * PS)
            self.assertEqual(ds.off_plan({"ck": (p, d)}, 1 * PS), [])

    def test_drifting_clock_fails(self):
        # from edge 20 on the clock drifts early by 0.2 ps a period (as the ramp whose
        # exp() stopped growing): off plan by -2.8 ps at the window's last edge (34, 5.64 ns)
        k = np.arange(len(self.plan))
        drift = -0.2 * PS * np.clip(k - 20, 0, None)
        v = clock(self.t, self.plan + drift)
        p, d = self.check(v)
        np.testing.assert_allclose(d, drift[(self.plan >= 500 * PS) & (self.plan <= 5790 * PS)],
                                   atol=0.01 * PS)
        bad = ds.off_plan({"ok": (p, 0 * d), "ck": (p, d)}, 1 * PS)
        self.assertEqual(len(bad), 1)
        name, x, dev = bad[0]
        self.assertEqual(name, "ck")
        self.assertAlmostEqual(x, 200 * PS + 160 * PS * 34, delta=0.01 * PS)
        self.assertAlmostEqual(dev / PS, -2.8, delta=0.01)      # early: a negative deviation
        # within a 3 ps tolerance it passes; a tolerance that is no number fails
        self.assertEqual(ds.off_plan({"ck": (p, d)}, 3 * PS), [])
        with self.assertRaises(ds.SlackError):
            ds.off_plan({"ck": (p, d)}, float("nan"))

    def test_missing_extra_or_garbled_fails(self):
        # an edge missing: the clock stuck high over two planned edges
        short = np.delete(self.plan, [15, 16])
        with self.assertRaises(ds.SlackError):
            self.check(clock(self.t, short))
        # a glitch in a low half period (an extra rising edge 60 ps before a planned one)
        with self.assertRaises(ds.SlackError):
            self.check(clock(self.t, self.plan) + glitch(self.t, self.plan[12] + 100 * PS))
        bad = clock(self.t, self.plan)
        bad[5000] = np.nan
        with self.assertRaises(ds.SlackError):
            self.check(bad)
        with self.assertRaises(ds.SlackError):                  # a clock that never swings
            self.check(0.5 * VDD + 0 * self.t)
        with self.assertRaises(ds.SlackError):                  # a missing waveform
            ds.clock_deviations(self.t, np.array([]), VDD, self.plan, "r", 0, 1)
        with self.assertRaises(ds.SlackError):                  # no plan, or one out of order
            self.check(clock(self.t, self.plan), plan=np.array([]))
        with self.assertRaises(ds.SlackError):
            self.check(clock(self.t, self.plan), plan=self.plan[::-1])
        with self.assertRaises(ds.SlackError):                  # no planned edge in the window
            ds.clock_deviations(self.t, clock(self.t, self.plan), VDD, self.plan, "r", 7e-9, 8e-9)
        with self.assertRaises(ds.SlackError):                  # nothing to judge
            ds.off_plan({}, 1 * PS)
        with self.assertRaises(ds.SlackError):
            ds.off_plan({"ck": (np.array([1e-9]), np.array([np.nan]))}, 1 * PS)


def glitch(t, at):
    """A 20 ps full-swing pulse at `at`, to add to a low stretch of a waveform."""
    return square(t, [at, at + 20 * PS], 0)


class Worst(unittest.TestCase):
    def test_unequal_both_orders(self):
        self.assertEqual(ds.worst({"a_setup": 12e-12, "b_hold": 7e-12}), ("b_hold", 7e-12))
        self.assertEqual(ds.worst({"b_hold": 7e-12, "a_setup": 12e-12}), ("b_hold", 7e-12))
        self.assertEqual(ds.worst({"x": -3e-12, "y": 2e-12}), ("x", -3e-12))
        self.assertEqual(ds.worst({"y": 2e-12, "x": -3e-12}), ("x", -3e-12))

    def test_nothing_or_garbled_raises(self):
        with self.assertRaises(ds.SlackError):
            ds.worst({})
        with self.assertRaises(ds.SlackError):
            ds.worst({"a": float("nan"), "b": 1e-12})
        with self.assertRaises(ds.SlackError):
            ds.worst({"a": None})


if __name__ == "__main__":
    unittest.main()
