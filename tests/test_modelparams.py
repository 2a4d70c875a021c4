"""Known-answer tests of the functions that turn block runs into the model's parameters.

scripts/unmurk/modelparams.py (taps, noise, compression, the file),
scripts/unmurk/slicerbank.py (the trip-point records) and the readers added to
scripts/unmurk/ctle.py, fed synthetic inputs; no ngspice run is involved.

- A pure delay and gain S21 gives one tap of S21/2 at the place the bulk-delay
  rule says (the grid reaches the Nyquist frequency but for its last bin,
  whose absence leaves a ripple of 1/N, hence the looser energy rule there).
- A first-order low-pass gives the sampled exponential, whose sum is
  S21(0)/2 (a lost or doubled factor of 2 is far outside 1e-4) and which
  matches the step-invariant taps to within dt / (2 tau).
- The channel rules: the taps' response at 6.25 GHz is the channel's loss.
- A staircase decision record gives the known trip point in both directions;
  a successive-approximation record too; a record that is not monotonic, of
  one decision only, or garbled or short raises.
- The writer refuses a NaN, a wrong count, a key out of order, and then
  leaves no file.
- Trip points from fewer codes: the monotone cubic (pchip) gives a hand-worked
  value and reproduces a line; the mirror fill gives 2 trip(0) - trip(m); a
  check planted 0.6 mV off its mirror, or an interpolation check 0.6 mV off
  the curve, raises naming the code (two bad codes in both orders: the worse
  is named); a planted asymmetry in a synthetic bank record raises through
  slicer_trips; per-slicer windows reach the deck, and a trip point outside
  its window is None only when asked for.
"""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from tests.tempdir import TempDirCase  # noqa: E402
from unmurk import channel, ctle, modelparams as mp, slicerbank as sb  # noqa: E402
from unmurk.ngspice import SpiceError  # noqa: E402

DT = mp.DT_S
DF_FULL = 50e6                                   # 1/(df dt) = 8000
F_FULL = np.arange(3999 + 1) * DF_FULL           # up to the last bin below Nyquist (200 GHz)


class Taps(unittest.TestCase):
    def test_pure_delay_is_one_tap_after_the_bulk_delay(self):
        m0, gain = 300, 0.8
        s21 = gain * np.exp(-2j * np.pi * F_FULL * m0 * DT)
        delay, h = mp.channel_taps(F_FULL, s21, DT, tail_energy=1e-3)
        self.assertAlmostEqual(delay, (m0 - mp.LEAD_GUARD) * DT, delta=1e-15)
        self.assertAlmostEqual(h[mp.LEAD_GUARD], gain / 2, delta=1e-3)
        others = np.delete(h, mp.LEAD_GUARD)
        self.assertLess(np.max(np.abs(others)), 1e-3)
        self.assertAlmostEqual(h.sum(), gain / 2, delta=1e-3)

    def test_first_order_low_pass(self):
        g, fc, m0 = 0.9, 4e9, 200
        tau = 1 / (2 * np.pi * fc)
        s21 = g / (1 + 1j * F_FULL / fc) * np.exp(-2j * np.pi * F_FULL * m0 * DT)
        y = mp.taps_of(F_FULL, s21 / 2, DT)
        self.assertAlmostEqual(y.sum(), g / 2, delta=1e-4)      # the DC gain, exactly (a factor 2 is 0.45)
        # the sampled impulse response, but for the band limit's ringing about the jump at
        # t = 0, which falls as about 0.1 / k of the jump
        k = np.arange(20, 200)
        jump = DT * (g / 2) / tau
        want = jump * np.exp(-k * DT / tau)
        got = y[m0 + k]
        self.assertLess(np.max(np.abs(got - want)) / jump, 0.01)
        # the step-invariant taps (integral over each step) differ by about dt / (2 tau)
        a = math.exp(-DT / tau)
        kk = np.arange(20, 40)
        ratio = y[m0 + kk] / ((g / 2) * (1 - a) * a ** kk)
        self.assertLess(np.max(np.abs(ratio - 1)), DT / tau)
        # and the channel rules keep that sum to TAIL_SUM
        delay, h = mp.channel_taps(F_FULL, s21, DT)
        self.assertLess(abs(h.sum() / (g / 2) - 1), 2 * mp.TAIL_SUM)
        self.assertLess(delay, m0 * DT)        # the jump's ringing reaches 1e-3 of the peak early
        self.assertGreater(delay, 0.0)

    def test_taps_response_is_the_channel_loss(self):
        # a causal channel: two real poles at 3.62 GHz (12.0 dB at 6.25 GHz), 0.7 ns of delay
        f = channel.frequency_grid(mp.FMAX, mp.DF)
        s21 = 0.97 / (1 + 1j * f / 3.62e9) ** 2 * np.exp(-2j * np.pi * f * 0.7e-9)
        delay, h = mp.channel_taps(f, s21)
        loss = -20 * np.log10(2 * abs(mp.response_at(h, 6.25e9)))
        self.assertAlmostEqual(loss, -20 * np.log10(abs(s21[250])), delta=0.1)
        self.assertAlmostEqual(h.sum(), 0.97 / 2, delta=0.01 * 0.97 / 2)
        self.assertAlmostEqual(delay, 0.7e-9, delta=0.2e-9)

    def test_lead_and_tail_rules(self):
        y = np.zeros(1000)
        y[100:] = 0.5 ** np.arange(900)
        self.assertEqual(mp.lead_index(y), 100 - mp.LEAD_GUARD)
        n = mp.tail_length(y, 96, tail_sum=1e-3, tail_energy=1e-12)
        # rest sum after index j: 2 * 0.5^(j-99) < 1e-3 * 2 -> j >= 109; rest energy 0.5^(2(j-99)) * 4/3
        self.assertEqual(96 + n, 100 + 20)
        with self.assertRaises(mp.ParamsError):
            mp.lead_index(np.zeros(10))
        with self.assertRaises(mp.ParamsError):
            mp.tail_length(np.ones(10), 0)       # never dies out

    def test_ctle_taps_common_delay_and_length(self):
        f = channel.frequency_grid(mp.FMAX, mp.DF)
        fc = np.logspace(6, np.log10(40e9), 185)
        curves = {}
        for b in (0, 1):
            fz, fp = 1e9 / (1 + 3 * b), 20e9
            hc = 0.7 * (1 + 1j * fc / fz) / (1 + 1j * fc / (fz * 5)) / (1 + 1j * fc / fp)
            curves[(b, 0)] = (fc, hc)
        delay, L, g = mp.ctle_taps(f, curves)
        self.assertTrue(all(t.size == L for t in g.values()))
        for c, (fcc, hc) in curves.items():
            got = abs(mp.response_at(g[c], 6.25e9))
            want = np.interp(6.25e9, fcc, np.abs(hc))
            self.assertAlmostEqual(20 * np.log10(got / want), 0.0, delta=0.05)
        with self.assertRaises(mp.ParamsError):
            mp.ctle_taps(f, {(0, 0): (fc[:100], curves[(0, 0)][1][:100])})     # sweep short of 40 GHz


class NoiseAndCompression(TempDirCase):
    def test_ctle_operating_point_from_one_op_run(self):
        """One .op run gives the figures (to 7 digits, as the sweep deck printed them) and the
        .nodeset that the ac and noise runs take; a figure missing from its log fails."""
        calls = []

        def fake(folder, cells, name, **deck):
            calls.append((name, deck))
            figs = dict(ctle_ua=1512.3456789012, term_ua=40.1, iref_ua=20.0, out_cm=0.5272045954983,
                        out_dm=1.2e-9, mid_cm=0.5296641564143, pad_cm=0.4999986973458, vbn_v=0.31)
            (Path(folder) / f"{name}_op.log").write_text(
                "".join(f"{k} = {v:.12e}\n" for k, v in figs.items() if k not in drop))
            return ".nodeset v(out_p)=0.5"
        real, mp.ctle.op_nodeset = mp.ctle.op_nodeset, fake
        try:
            drop = ()
            op, ns = mp.ctle_operating_point(self.dir, "* cells")
            self.assertEqual(ns, ".nodeset v(out_p)=0.5")
            self.assertEqual(calls, [("ctle", {"f_stop": mp.CTLE_F_STOP})])
            self.assertEqual(op["out_cm"], 0.5272046)
            self.assertEqual(op["mid_cm"], 0.5296642)
            self.assertEqual(op["pad_cm"], 0.4999987)
            self.assertEqual(op["ctle_ua"], 1512.346)
            drop = ("pad_cm",)
            with self.assertRaises(SpiceError):
                mp.ctle_operating_point(self.dir, "* cells")
        finally:
            mp.ctle.op_nodeset = real

    def test_white_noise_rms(self):
        f = np.logspace(np.log10(2e5), np.log10(2e11), 121)
        v = np.full(f.shape, 5e-9)
        self.assertAlmostEqual(mp.noise_rms(f, v), 5e-9 * math.sqrt(f[-1] - f[0]), delta=1e-9)
        # a single pole: integral of S0 / (1 + (f/fp)^2) to infinity is S0 fp pi/2
        f = np.linspace(0, 2e13, 200001)
        v = 8e-9 / np.sqrt(1 + (f / 30e9) ** 2)
        self.assertAlmostEqual(mp.noise_rms(f, v) / (8e-9 * math.sqrt(30e9 * math.pi / 2)), 1.0, delta=0.01)
        for bad in ((f[:1], v[:1]), (f[::-1], v[::-1]), (f, -v)):
            with self.assertRaises(mp.ParamsError):
                mp.noise_rms(*bad)

    def test_compression_table(self):
        vpad = np.linspace(-0.6, 0.6, 121)
        g, vs = 0.73, 0.23
        vout = vs * np.tanh(g * vpad / vs)
        cin, cout, slope = mp.compression(vpad, vout)
        self.assertAlmostEqual(slope, g, delta=2e-3)
        self.assertTrue(np.allclose(cin, slope * vpad))
        self.assertTrue(np.array_equal(cout, vout))
        with self.assertRaises(mp.ParamsError):
            mp.compression(vpad, -vout)                        # inverted: no positive slope
        with self.assertRaises(mp.ParamsError):
            mp.compression(vpad[70:], vout[70:])               # does not span zero
        with self.assertRaises(mp.ParamsError):
            mp.compression(vpad, np.where(vpad > 0.3, np.nan, vout))

    def test_readers_of_the_ctle_runs(self):
        f = np.logspace(np.log10(2e5), np.log10(2e11), 121)
        ok = self.dir / "noise_ok.txt"
        np.savetxt(ok, np.column_stack([f, np.full(f.shape, 4e-9)]))
        ff, vv = ctle.read_noise(ok, (2e5, 2e11), 20)
        self.assertEqual(ff.size, 121)
        short = self.dir / "noise_short.txt"
        np.savetxt(short, np.column_stack([f[:60], np.full(60, 4e-9)]))
        garbled = self.dir / "noise_garbled.txt"
        garbled.write_text("1e6 2e-9\n2e6 x\n")
        for path in (short, garbled, self.dir / "missing.txt"):
            with self.assertRaises(SpiceError):
                ctle.read_noise(path, (2e5, 2e11), 20)
        vsd = np.linspace(-0.6, 0.6, 121)
        dc = self.dir / "dc_transfer.txt"
        np.savetxt(dc, np.column_stack([vsd, vsd, 0.7 * vsd, np.full(121, 0.5)]))
        vpad, vout, vcm = ctle.read_dc_transfer(dc, 121)
        self.assertAlmostEqual(vout[-1], 0.42)
        with self.assertRaises(SpiceError):
            ctle.read_dc_transfer(dc, 101)                     # short of the sweep asked for
        np.savetxt(dc, np.column_stack([vsd, vsd, 0.7 * vsd]))
        with self.assertRaises(SpiceError):
            ctle.read_dc_transfer(dc, 121)                     # a column lost
        # the stages' sweep: the sweep, then vin vsa vsb vob vout of stage 1, then of stage 2
        st = self.dir / "dc_stages.txt"
        cols = [vsd] + [k * vsd for k in (1.0, 0.3, 0.2, -0.5, 0.8)] + [k * vsd for k in (2.0, 0.6, 0.4, -1.0, 0.9)]
        np.savetxt(st, np.column_stack(cols))
        got = ctle.read_dc_stages(st, 121)
        self.assertAlmostEqual(got[1]["vob"][-1], -0.3)
        self.assertAlmostEqual(got[2]["vin"][0], -1.2)
        self.assertAlmostEqual(got[2]["vout"][-1], 0.54)
        np.savetxt(st, np.column_stack(cols[:-1]))
        for n, path in ((121, st), (101, st), (121, self.dir / "none.txt")):
            with self.assertRaises(SpiceError):
                ctle.read_dc_stages(path, n)                   # a column lost, short, missing
        np.savetxt(st, np.column_stack(cols))
        st.write_text(st.read_text().replace("e-01", "e-0x", 1))
        with self.assertRaises(SpiceError):
            ctle.read_dc_stages(st, 121)                       # garbled

    def test_decks_of_the_large_signal_runs(self):
        d = ctle.deck_text([(0, 0)], cells="* cells\n", dc=(0.5, 0.6, 0.01), stage_cm=0.47)
        self.assertIn("Xst s2in_p s2in_n s2out_p s2out_n", d)
        self.assertIn("Vs2cm s2cm 0 dc 0.47", d)
        self.assertIn("wrdata dc_stages.txt", d)
        self.assertIn("let s1_vsa = v(xctle.x1.sa_p)-v(xctle.x1.sa_n)", d)
        self.assertIn("let s2_vob = v(xst.ob_p)-v(xst.ob_n)", d)
        self.assertEqual(d.count("strongarm"), 8)              # both outputs loaded by four slicers
        self.assertNotIn("Xst", ctle.deck_text([(0, 0)], cells="* cells\n", dc=(0.5, 0.6, 0.01)))
        with self.assertRaises(SpiceError):
            ctle.deck_text([(0, 0)], cells="* cells\n", stage_cm=0.47)     # needs the dc deck
        a = ctle.deck_text([(3, 1), (9, 0)], cells="* cells\n", mid=True)
        self.assertIn("wrdata mid_1.txt hmr hmi", a)
        self.assertNotIn("mid_0", ctle.deck_text([(3, 1)], cells="* cells\n"))

    def test_peak_of_a_curve(self):
        f = np.logspace(6, np.log10(40e9), 185)
        f0 = 9.3e9
        db = 12.0 - 8.0 * (np.log10(f) - np.log10(f0)) ** 2
        fp, gp, at_end = ctle.peak(f, db)
        self.assertAlmostEqual(fp / f0, 1.0, delta=1e-6)
        self.assertAlmostEqual(gp, 12.0, delta=1e-6)
        self.assertFalse(at_end)
        fp, gp, at_end = ctle.peak(f, np.log10(f))           # still rising at the end
        self.assertTrue(at_end)
        self.assertEqual(fp, f[-1])
        with self.assertRaises(SpiceError):
            ctle.peak(f[:2], db[:2])


def staircase(levels, trip):
    return np.asarray(levels) > trip


class TripRecords(unittest.TestCase):
    def test_rising_and_falling_staircase(self):
        lv = np.arange(-20, 21) * 0.25e-3
        for trip in (1.3e-3, -0.8e-3):
            for order in (lv, lv[::-1]):
                tp, res = sb.trip_from_record(order, staircase(order, trip))
                self.assertAlmostEqual(res, 0.25e-3, delta=1e-12)
                self.assertLess(abs(tp - trip), res / 2 + 1e-12)

    def test_successive_approximation_record(self):
        trip, lo, hi = 0.0371, -0.2, 0.2
        levels = []
        for _ in range(sb.N_SAR):
            x = (lo + hi) / 2
            levels.append(x)
            if x > trip:
                hi = x
            else:
                lo = x
        tp, res = sb.trip_from_record(levels, staircase(levels, trip))
        self.assertLess(res, 0.25e-3)
        self.assertLess(abs(tp - trip), res / 2)

    def test_bad_records_raise(self):
        lv = np.arange(10) * 1e-3
        with self.assertRaises(sb.BankError):
            sb.trip_from_record(lv, np.zeros(10, bool))              # trip above every level
        d = staircase(lv, 4.5e-3)
        d[2] = True                                                  # a 1 below a 0
        with self.assertRaises(sb.BankError):
            sb.trip_from_record(lv, d)
        with self.assertRaises(sb.BankError):
            sb.trip_from_record(lv[:5], d)

    def _log(self, n, kinds, trips, vdd=0.7, drop=None, garble=None, wins=None):
        """A bank log as slicerbank's control script would echo it, for ideal comparators."""
        lines = []
        wins = wins or [(-0.2, 0.2)] * n
        state = {i: wins[i] for i in range(n)}
        x = {i: sb.first_level(kinds[0], wins[i]) for i in range(n)}
        for k, kind in enumerate(kinds):
            for i in range(n):
                q = vdd if x[i] > trips[i] else 1e-6
                if (i, k) != drop:
                    hx = f"{x[i] / 2:.6g}" if (i, k) != garble else "0.00x1"
                    lines.append(f"REC {i} {k} {hx} {q:.6g}")
                if kind == "sar":
                    lo, hi = state[i]
                    state[i] = (lo, x[i]) if q > vdd / 2 else (x[i], hi)
            if k + 1 < len(kinds):
                for i in range(n):
                    lo, hi = state[i]
                    nxt = kinds[k + 1]
                    x[i] = {"warm": wins[i][0], "warmh": wins[i][1], "sar": (lo + hi) / 2,
                            "pre": (lo + hi) / 2 - sb.DELTA_V}[nxt]
        return "\n".join(lines + [sb.DONE]) + "\n"

    def test_bank_log_round_trip(self):
        trips = [0.0123, -0.1401, 0.0]
        for approach, n_warm in ((None, 1), ("up", 1), (None, 4)):
            kinds = sb.schedule(sb.N_SAR, approach, n_warm)
            recs = sb.read_records(self._log(3, kinds, trips), 3, len(kinds))
            for i, t in enumerate(trips):
                tp, res = sb.judge(kinds, *recs[i], 0.7)
                self.assertLess(abs(tp - t), res / 2 + 2e-6)        # 6 digits of x/2 in the log

    def test_search_without_warm_up(self):
        self.assertEqual(sb.schedule(6, n_warm=0), ["sar"] * 6)
        self.assertEqual(sb.schedule(2, n_warm=1), ["warm", "sar", "sar"])
        with self.assertRaises(ValueError):
            sb.schedule(6, n_warm=-1)
        self.assertAlmostEqual(sb.first_level("sar", (0.010, 0.0225)), 0.01625, delta=1e-15)
        self.assertAlmostEqual(sb.first_level("warm", (0.010, 0.0225)), 0.010, delta=1e-15)
        self.assertAlmostEqual(sb.first_level("warmh", (0.010, 0.0225)), 0.0225, delta=1e-15)
        with self.assertRaises(sb.BankError):
            sb.first_level("pre", (0.010, 0.0225))
        trips, wins = [0.0123, -0.1001], [(0.006, 0.0185), (-0.1062, -0.0937)]
        kinds = sb.schedule(6, n_warm=0)
        res = sb.judge_bank(self._log(2, kinds, trips, wins=wins), [(5, 0), (-31, 0)], kinds, 0.7)
        for (tp, r), t in zip(res, trips):
            self.assertAlmostEqual(r, 12.5e-3 / 64, delta=2e-6)
            self.assertLess(abs(tp - t), r / 2 + 2e-6)
        deck = sb.bank_deck([(5, 0), (-31, 0)], 0.527, {0: (0.5, 0.5)}, "* cells\n", window=wins, n_sar=6,
                            n_warm=0)
        g = sb.ctleout.source_gain()
        self.assertIn(f"Vip0 isp0 cm dc {0.006125 * g:.6g}", deck)   # the window's middle, halved, g above
        self.assertIn("let x1 = -0.09995", deck)

    def test_clock_start_and_read_times(self):
        self.assertAlmostEqual(sb.t_read(0), 60e-12 + 160e-12 - 15e-12, delta=1e-18)
        self.assertAlmostEqual(sb.t_read(6, t0=150e-12), 150e-12 + 7 * 160e-12 - 15e-12, delta=1e-18)
        deck = sb.bank_deck([(5, 0)], 0.527, {0: (0.5, 0.5)}, "* cells\n", n_sar=6)
        v = sb.ngspice.corner_value("vdd")
        self.assertIn(f"PULSE(0 {v} 4.75000e-11 2.50000e-11", deck)     # 50 % at 60 ps, 25 ps edge
        self.assertIn("\nsave qp0\nstop when time > 2.050000e-10\n", deck)   # only the decisions kept
        # 7 cycles, the last read 105 ps after its own source edge (60 + 6 x 160 + 105 ps)
        self.assertIn("tran 1.000e-12 1.125000e-09 0 1.000e-12 uic", deck)
        self.assertAlmostEqual(sb.t_last(6), 60e-12 + 6 * 160e-12 + 105e-12, delta=1e-18)
        self.assertIn("stop when time > 1.005000e-09\nresume", deck)          # cycle 5 read as before
        self.assertEqual(deck.count("stop when time"), 6)                     # none for the last
        deck = sb.bank_deck([(5, 0)], 0.527, {0: (0.5, 0.5)}, "* cells\n", n_sar=6, t0=150e-12)
        self.assertIn("stop when time > 2.950000e-10", deck)

    def test_an_unresolved_decision_stands_only_at_the_trip_point(self):
        kinds = sb.schedule(4, n_warm=0)
        lv = np.array([0.0, 0.1, 0.05, 0.025])
        q = np.array([1e-6, 0.7, 0.7, 0.69])
        self.assertAlmostEqual(sb.judge(kinds, lv, q, 0.7)[0], 0.0125, delta=1e-12)
        q[3] = 0.05                                                    # within 0.1 vdd of 0: a 0
        self.assertAlmostEqual(sb.judge(kinds, lv, q, 0.7)[0], 0.0375, delta=1e-12)
        q[3] = 0.45                 # not resolved: left out, inside the bracket [0, 50] mV of the others
        trip, res = sb.judge(kinds, lv, q, 0.7)
        self.assertAlmostEqual(trip, 0.025, delta=1e-12)
        self.assertAlmostEqual(res, 0.05, delta=1e-12)
        # a fine bracket [10.0, 10.2] mV from the resolved decisions, an unresolved test beside it
        kinds = sb.schedule(3, n_warm=0)
        q = np.array([1e-6, 0.7, 0.35])
        for level, ok in ((0.0101, True), (0.01025, True), (0.00995, True), (0.0104, False), (0.0098, False)):
            lv = np.array([0.0100, 0.0102, level])
            if ok:
                trip, res = sb.judge(kinds, lv, q, 0.7)
                self.assertAlmostEqual(trip, 0.0101, delta=1e-12)
                self.assertAlmostEqual(res, 0.0002, delta=1e-12)
            else:                   # 0.2 mV beyond the bracket: a latch unsettled away from its trip
                with self.assertRaisesRegex(sb.BankError, r"cycle\(s\) \[2\] not resolved.*outside the bracket"):
                    sb.judge(kinds, lv, q, 0.7)

    def test_short_or_garbled_bank_log_raises(self):
        kinds = sb.schedule()
        trips = [0.01, 0.02]
        with self.assertRaises(sb.BankError):
            sb.read_records(self._log(2, kinds, trips, drop=(1, 5)), 2, len(kinds))
        with self.assertRaises(sb.BankError):
            sb.read_records(self._log(2, kinds, trips), 3, len(kinds))          # a slicer missing
        log = self._log(2, kinds, trips)
        with self.assertRaises(sb.BankError):
            sb.read_records(log + "REC 0 3 0.001 0.7\n", 2, len(kinds))         # recorded twice
        with self.assertRaises(sb.BankError):
            sb.read_records(self._log(2, kinds, trips, garble=(0, 4)), 2, len(kinds))
        recs = sb.read_records(self._log(2, kinds, [0.3, 0.01]), 2, len(kinds))
        with self.assertRaises(sb.BankError):
            sb.judge(kinds, *recs[0], 0.7)                                      # outside the window

    def test_windows_a_slicer(self):
        trips = [0.0123, -0.1001, 0.0507]
        wins = [(0.006, 0.0185), (-0.1062, -0.0937), (0.0, 0.0125)]     # the third misses (0.0507)
        kinds = sb.schedule(6)
        log = self._log(3, kinds, trips, wins=wins)
        res = sb.judge_bank(log, [(5, 0), (-31, 0), (16, 0)], kinds, 0.7, outside="none")
        self.assertIsNone(res[2])
        for i in (0, 1):
            tp, r = res[i]
            self.assertAlmostEqual(r, 12.5e-3 / 64, delta=2e-6)
            self.assertLess(abs(tp - trips[i]), r / 2 + 2e-6)
        with self.assertRaises(sb.OutsideWindow) as cm:
            sb.judge_bank(log, [(5, 0), (-31, 0), (16, 0)], kinds, 0.7)
        self.assertIn("trim 16", str(cm.exception))
        bad = log.replace("REC 0 3 ", "REC 0 3 -0.05 0.7\nXREC 0 3 ")    # a 1 far below the 0s
        with self.assertRaises(sb.BankError) as cm:
            sb.judge_bank(bad, [(5, 0), (-31, 0), (16, 0)], kinds, 0.7, outside="none")
        self.assertNotIsInstance(cm.exception, sb.OutsideWindow)
        deck = sb.bank_deck([(5, 0), (-31, 0)], 0.527, {0: (0.5, 0.5)}, "* cells\n", window=wins[:2], n_sar=2)
        self.assertIn("let wlo1 = -0.1062", deck)
        self.assertIn("let whi0 = 0.0185", deck)
        self.assertIn(f"Vip1 isp1 cm dc {-0.0531 * sb.ctleout.source_gain():.6g}", deck)
        with self.assertRaises(sb.BankError):
            sb.bank_deck([(5, 0), (-31, 0)], 0.527, {0: (0.5, 0.5)}, "* cells\n", window=wins)   # 3 for 2
        with self.assertRaises(sb.BankError):
            sb.bank_deck([(5, 0)], 0.527, {0: (0.5, 0.5)}, "* cells\n", window=[(0.01, 0.01)])

    def test_deck_saves_the_decisions_alone(self):
        # every q_p that the loop reads, sixteen a line, before the transient; nothing else
        deck = sb.bank_deck([(m, 0) for m in range(17)], 0.527, {0: (0.5, 0.5)}, "* cells\n", n_sar=2)
        saves = [ln for ln in deck.splitlines() if ln.startswith("save ")]
        self.assertEqual(saves, ["save " + " ".join(f"qp{i}" for i in range(16)), "save qp16"])
        self.assertLess(deck.index("save qp16"), deck.index("\ntran "))
        self.assertIn("let q16 = qp16[nn]", deck)

    def test_dac_operating_points_start_at_gmin_stepping(self):
        deck = sb.dac_op_deck([0, -5, 63], "* cells\n", 0.527)
        self.assertIn("\n.option noopiter\n", deck)
        self.assertLess(deck.index(".option noopiter"), deck.index(".control"))
        self.assertEqual(deck.count("\nop\n"), 3)
        self.assertIn("Vcm cm 0 dc 0.527000", deck)

    def test_deck_ties_the_code_bits(self):
        deck = sb.bank_deck([(-5, 0), (0, 33)], 0.527, {0: (0.5, 0.5), 33: (0.56, 0.5)}, "* cells\n",
                            n_sar=2)
        self.assertIn("Xsa0 inp0 inn0 rp0 rn0 ck0 qp0 qn0 t0_tn0b t0_tp0b t0_tn1 ", deck)
        # trim -5 (bits 0 and 2 toward side p): tp0b and tp2b low, tp2 high, the rest at code 0
        self.assertIn("Rtl_t0_tp0b t0_tp0b 0 2000", deck)
        self.assertIn("Rtl_t0_tn0b t0_tn0b vdd 2000", deck)
        self.assertIn("Rtl_t0_tp2 t0_tp2 vdd 2000", deck)
        self.assertIn("Rtl_t0_tp1 t0_tp1 0 2000", deck)
        self.assertIn("Rtl_t0_tn2 t0_tn2 0 2000", deck)
        self.assertIn("Rtl_t1_tp0b t1_tp0b vdd 2000", deck)
        self.assertIn("Xdac1 vdd 0 0 0 0 vdd 0 inp1 inn1 rp1 rn1 vdda 0 thr_dac", deck)
        self.assertIn("v(rp1)=0.560000", deck)
        with self.assertRaises(sb.BankError):
            sb.bank_deck([(0, 7)], 0.527, {0: (0.5, 0.5)}, "* cells\n")         # no thr_dac level


class FewerCodes(unittest.TestCase):
    """The trip points of the file from the measured codes (see modelparams' notes)."""

    def test_pchip_known_values(self):
        x = [0.0, 1.0, 2.0, 3.0]
        y = [0.0, 1.0, 4.0, 9.0]
        # slopes: end 0 (the three-point formula gives 0), interior 2 d0 d1 / (d0 + d1) = 1.5 at x = 1;
        # at 0.5: h01 y1 + h11 h m1 = 0.5 - 0.125 * 1.5
        self.assertAlmostEqual(float(mp.pchip(x, y, 0.5)), 0.3125, places=12)
        self.assertTrue(np.allclose(mp.pchip(x, y, x), y))
        xi = np.linspace(0, 3, 301)
        self.assertTrue(np.allclose(mp.pchip([0, 1, 3, 7], [1, 3, 7, 15], xi * 7 / 3), 1 + 2 * xi * 7 / 3))
        step = mp.pchip([0, 1, 2, 3], [0, 0, 1, 1], xi)           # monotone, no overshoot
        self.assertTrue(np.all(np.diff(step) >= -1e-15))
        self.assertTrue(np.all((step >= 0) & (step <= 1)))
        for bad in (([0, 2, 1], [0, 1, 2], [1.0]), ([0, 1], [0, 1], [1.5]), ([0, 1], [0, np.nan], [0.5]),
                    ([0], [0], [0.0])):
            with self.assertRaises(mp.ParamsError):
                mp.pchip(*bad)

    def _pos(self):
        return {m: 0.1e-3 + 3.2e-3 * m for m in range(32)}

    def test_mirror_fill(self):
        pos = self._pos()
        checks = {-31: 0.2e-3 - pos[31], -16: 0.2e-3 - pos[16] + 0.4e-3, -1: 0.2e-3 - pos[1]}
        full, dev = mp.mirror_fill(pos, checks, "trims")
        self.assertEqual(full.size, 63)
        self.assertAlmostEqual(full[31], 0.1e-3, delta=1e-15)
        self.assertAlmostEqual(full[0], 0.2e-3 - pos[31], delta=1e-15)      # 2 trip(0) - trip(31)
        self.assertAlmostEqual(full[62], pos[31], delta=1e-15)
        self.assertAlmostEqual(dev[-16], 0.4e-3, delta=1e-12)
        self.assertAlmostEqual(dev[-31], 0.0, delta=1e-12)

    def test_mirror_check_beyond_the_limit_raises(self):
        pos = self._pos()
        for sign in (1, -1):
            checks = {-31: 0.2e-3 - pos[31], -16: 0.2e-3 - pos[16] + sign * 0.6e-3, -1: 0.2e-3 - pos[1]}
            with self.assertRaisesRegex(mp.ParamsError, r"code -16 "):
                mp.mirror_fill(pos, checks, "trims")
        # two codes off, unequal, in both orders: the worse one is named
        for a, b in ((0.7e-3, 1.1e-3), (1.1e-3, 0.7e-3)):
            checks = {-31: 0.2e-3 - pos[31] + a, -16: 0.2e-3 - pos[16], -1: 0.2e-3 - pos[1] - b}
            worst = "-31" if a > b else "-1"
            with self.assertRaisesRegex(mp.ParamsError, rf"code {worst} measures"):
                mp.mirror_fill(pos, checks, "trims")
        with self.assertRaises(mp.ParamsError):
            mp.mirror_fill({m: v for m, v in pos.items() if m != 9}, {-1: -pos[1]}, "trims")   # 9 missing
        with self.assertRaises(mp.ParamsError):
            mp.mirror_fill(pos, {}, "trims")                                       # no check
        with self.assertRaises(mp.ParamsError):
            mp.mirror_fill(pos, {-40: 0.0}, "trims")                               # not a code

    def _vd(self):
        # a DAC output with unequal steps (the carry into bit 3 short), rising
        steps = np.where(np.arange(1, 64) % 8 == 0, 1.8e-3, 2.05e-3)
        v = np.concatenate([[0.0], np.cumsum(steps)])
        return {c: float(v[c]) for c in range(64)}

    @staticmethod
    def _curve(v):
        return 0.95 * v + 1.2 * v ** 2                    # convex, as the slicer's trip against vd

    def test_threshold_interpolation(self):
        vd = self._vd()
        knots = {c: self._curve(vd[c]) for c in mp.THR_KNOTS}
        checks = {c: self._curve(vd[c]) for c in mp.THR_INTERP_CHECKS}
        full, dev = mp.thr_interpolate(vd, knots, checks)
        want = np.array([self._curve(vd[c]) for c in range(64)])
        self.assertLess(np.max(np.abs(full - want)), 2e-5)
        self.assertTrue(np.all(np.diff(full) > 0))
        self.assertLess(max(abs(v) for v in dev.values()), 2e-5)
        # linear in the code instead of the DAC's output would miss by the short steps
        lin = np.interp(np.arange(64), mp.THR_KNOTS, [knots[c] for c in mp.THR_KNOTS])
        self.assertGreater(np.max(np.abs(lin - want)), 20 * np.max(np.abs(full - want)))

    def test_interpolation_check_off_raises(self):
        vd = self._vd()
        knots = {c: self._curve(vd[c]) for c in mp.THR_KNOTS}
        for off in (0.6e-3, -0.6e-3):
            checks = {24: self._curve(vd[24]), 56: self._curve(vd[56]) + off}
            with self.assertRaisesRegex(mp.ParamsError, r"code 56 measures"):
                mp.thr_interpolate(vd, knots, checks)
        for a, b in ((0.8e-3, 0.6e-3), (0.6e-3, 0.8e-3)):
            checks = {24: self._curve(vd[24]) + a, 56: self._curve(vd[56]) - b}
            worst = 24 if a > b else 56
            with self.assertRaisesRegex(mp.ParamsError, rf"code {worst} measures"):
                mp.thr_interpolate(vd, knots, checks)
        checks = {24: self._curve(vd[24]) + 0.4e-3, 56: self._curve(vd[56])}
        full, dev = mp.thr_interpolate(vd, knots, checks)                   # within the limit
        self.assertAlmostEqual(dev[24], 0.4e-3, delta=3e-5)
        with self.assertRaises(mp.ParamsError):
            mp.thr_interpolate({c: v for c, v in vd.items() if c != 30}, knots, checks)
        with self.assertRaises(mp.ParamsError):
            mp.thr_interpolate(vd, {c: v for c, v in knots.items() if c != 63}, checks)
        with self.assertRaises(mp.ParamsError):
            mp.thr_interpolate(vd, knots, {16: knots[16]})                 # a knot is no check
        falling = {c: -v for c, v in vd.items()}
        with self.assertRaises(mp.ParamsError):
            mp.thr_interpolate(falling, knots, checks)

    @staticmethod
    def _trim_curve(m):
        # even codes on one convex curve, odd codes above it by a weight that falls with
        # the code (bit 0 added, not steered), as the strongarm's trim
        e = 4.4e-3 * m + 6e-6 * m ** 2
        return e + (m % 2) * (1.2e-3 - 0.02e-3 * m)

    def test_trim_interpolation(self):
        knots = {m: self._trim_curve(m) for m in mp.TRIM_KNOTS}
        checks = {m: self._trim_curve(m) for m in mp.TRIM_INTERP_CHECKS}
        full, dev = mp.trim_interpolate(knots, checks)
        want = np.array([self._trim_curve(m) for m in range(32)])
        self.assertEqual(full.size, 32)
        self.assertLess(np.max(np.abs(full - want)), 1e-5)
        self.assertLess(max(abs(v) for v in dev.values()), 1e-5)
        for m in mp.TRIM_KNOTS:
            self.assertAlmostEqual(full[m], knots[m], delta=1e-15)
        # one curve through all the knots, odd and even together, would miss by bit 0's weight
        kc = sorted(knots)
        one = np.interp(np.arange(32), kc, [knots[m] for m in kc])
        self.assertGreater(np.max(np.abs(one - want)), 50 * np.max(np.abs(full - want)))

    def test_trim_interpolation_check_off_raises(self):
        knots = {m: self._trim_curve(m) for m in mp.TRIM_KNOTS}
        good = {m: self._trim_curve(m) for m in mp.TRIM_INTERP_CHECKS}
        for off in (0.6e-3, -0.6e-3):
            with self.assertRaisesRegex(mp.ParamsError, r"trims: code 20 measures"):
                mp.trim_interpolate(knots, {**good, 20: good[20] + off})
        for a, b in ((0.8e-3, 0.6e-3), (0.6e-3, 0.8e-3)):
            checks = {**good, 4: good[4] + a, 27: good[27] - b}
            worst = 4 if a > b else 27
            with self.assertRaisesRegex(mp.ParamsError, rf"trims: code {worst} measures"):
                mp.trim_interpolate(knots, checks)
        full, dev = mp.trim_interpolate(knots, {**good, 13: good[13] - 0.4e-3})  # within
        self.assertAlmostEqual(dev[13], -0.4e-3, delta=1e-5)
        for m in (0, 1, 30, 31):
            with self.assertRaisesRegex(mp.ParamsError, r"knots must include"):
                mp.trim_interpolate({c: v for c, v in knots.items() if c != m}, good)
        with self.assertRaises(mp.ParamsError):
            mp.trim_interpolate(knots, {})                                     # no check
        with self.assertRaises(mp.ParamsError):
            mp.trim_interpolate(knots, {16: knots[16]})                        # a knot is no check
        with self.assertRaises(mp.ParamsError):
            mp.trim_interpolate({**knots, 40: 0.2}, good)                # not a code
        with self.assertRaises(mp.ParamsError):
            mp.trim_interpolate({**knots, 17: float("nan")}, good)       # not finite

    def _banks(self, trim_off=None, thr_off=None):
        vd = {c: (1 if c >= 0 else -1) * self._vd()[abs(c)] for c in range(-63, 64)}

        def trip(code):
            m, c = code
            t = 0.1e-3 + 3.2e-3 * m if m else 0.1e-3 + np.sign(c) * self._curve(abs(vd[c]))
            if trim_off and code == (trim_off[0], 0):
                t += trim_off[1]
            if thr_off and code == (0, thr_off[0]):
                t += thr_off[1]
            return (float(t), 0.195e-3)
        return {bn: {code: trip(code) for code in codes} for bn, codes in mp.main_banks().items()}, vd

    def test_slicer_trips_from_banks(self):
        main, vd = self._banks()
        trim, thr, figs = mp.slicer_trips(main, vd)
        self.assertEqual((trim.size, thr.size), (63, 127))
        self.assertTrue(np.allclose(trim, 0.1e-3 + 3.2e-3 * np.arange(-31, 32), atol=1e-12))
        want = np.array([0.1e-3 + np.sign(c) * self._curve(abs(vd[c])) for c in range(-63, 64)])
        self.assertLess(np.max(np.abs(thr - want)), 2e-5)
        self.assertLess(figs["trim_mirror_max_v"], 1e-12)
        self.assertLess(figs["trim_interp_max_v"], 1e-12)                 # a line: exact
        self.assertAlmostEqual(figs["zero_code_v"], 0.1e-3, delta=1e-12)
        # code 0 is main_trim's, for both tables: moved there, both tables follow it
        main, vd = self._banks()
        main["main_trim"][(0, 0)] = (0.3e-3, 0.195e-3)
        trim, thr, figs = mp.slicer_trips(main, vd)
        self.assertAlmostEqual(trim[31], 0.3e-3, delta=1e-12)
        self.assertAlmostEqual(thr[63], 0.3e-3, delta=1e-12)
        self.assertAlmostEqual(figs["zero_code_v"], 0.3e-3, delta=1e-12)
        main["main_thr"][(0, 0)] = (5e-3, 0.195e-3)                       # not read from main_thr
        _, thr2, _ = mp.slicer_trips(main, vd)
        self.assertTrue(np.array_equal(thr, thr2))
        del main["main_trim"][(0, 0)]
        with self.assertRaisesRegex(mp.ParamsError, r"main_trim"):
            mp.slicer_trips(main, vd)

    def test_planted_asymmetry_in_a_bank_raises(self):
        for off in (0.6e-3, -0.6e-3):
            main, vd = self._banks(trim_off=(-31, off))
            with self.assertRaisesRegex(mp.ParamsError, r"trims: code -31 "):
                mp.slicer_trips(main, vd)
            main, vd = self._banks(thr_off=(-32, off))
            with self.assertRaisesRegex(mp.ParamsError, r"thresholds: code -32 "):
                mp.slicer_trips(main, vd)
            main, vd = self._banks(thr_off=(24, off))
            with self.assertRaisesRegex(mp.ParamsError, r"thresholds: code 24 measures"):
                mp.slicer_trips(main, vd)
            main, vd = self._banks(trim_off=(13, off))
            with self.assertRaisesRegex(mp.ParamsError, r"trims: code 13 measures"):
                mp.slicer_trips(main, vd)
        main, vd = self._banks(trim_off=(-1, 0.4e-3))                     # within the limit
        trim, _, figs = mp.slicer_trips(main, vd)
        self.assertAlmostEqual(figs["trim_mirror_checks_v"]["-1"], 0.4e-3, delta=1e-12)
        main, vd = self._banks()
        del main["main_trim"][(17, 0)]
        with self.assertRaisesRegex(mp.ParamsError, r"main_trim"):
            mp.slicer_trips(main, vd)

    def test_negative_half_measured_after_a_mirror_miss(self):
        """A table whose negative half is not its mirror: the mirror check misses (MirrorMiss,
        naming the table), and with the negative half's own bank measured the file holds the
        measured trip points, the mirror checks' codes held to them."""
        def truth(c):                                    # the negative side's gain 1.2 % higher
            return 0.1e-3 + np.sign(c) * self._curve(abs(vd[c])) * (1.012 if c < 0 else 1.0)
        main, vd = self._banks()
        for code in main["main_thr"]:
            if code[1] < 0:
                main["main_thr"][code] = (float(truth(code[1])), 0.195e-3)
        with self.assertRaises(mp.MirrorMiss) as cm:
            mp.slicer_trips(main, vd)
        self.assertEqual(cm.exception.what, "thresholds")
        (bn, codes), = mp.neg_banks("thresholds").items()
        neg = {bn: {code: (float(truth(code[1])), 0.195e-3) for code in codes}}
        _, thr, figs = mp.slicer_trips(main, vd, neg)
        want = np.array([truth(c) for c in range(-63, 64)])
        self.assertLess(np.max(np.abs(thr - want)), 2e-5)
        self.assertEqual(figs["negative_half_measured"], ["thresholds"])
        # a mirror check's code that the measured half misses still fails
        main["main_thr"][(0, -1)] = (float(truth(-1)) + 0.7e-3, 0.195e-3)
        with self.assertRaisesRegex(mp.ParamsError, r"thresholds \(negative half measured\): code -1"):
            mp.slicer_trips(main, vd, neg)
        # the trims likewise, each half its own
        main, vd = self._banks(trim_off=(-31, 0.8e-3))
        with self.assertRaises(mp.MirrorMiss) as cm:
            mp.slicer_trips(main, vd)
        self.assertEqual(cm.exception.what, "trims")
        (bn, codes), = mp.neg_banks("trims").items()
        neg = {bn: {code: (0.1e-3 + 3.2e-3 * code[0] + (0.8e-3 if code[0] <= -30 else 0.0), 0.195e-3)
                    for code in codes}}
        trim, _, figs = mp.slicer_trips(main, vd, neg)
        self.assertAlmostEqual(trim[0], 0.1e-3 - 3.2e-3 * 31 + 0.8e-3, delta=1e-9)
        self.assertAlmostEqual(trim[31 + 31], 0.1e-3 + 3.2e-3 * 31, delta=1e-12)
        self.assertEqual(figs["negative_half_measured"], ["trims"])
        del neg[bn][(-17, 0)]
        with self.assertRaisesRegex(mp.ParamsError, r"neg_trim"):
            mp.slicer_trips(main, vd, neg)

    def test_banks_and_windows(self):
        banks = mp.main_banks()
        every = [c for codes in banks.values() for c in codes]
        self.assertEqual(sorted(every),
                         sorted([(m, 0) for m in mp.TRIM_MEASURED + mp.TRIM_INTERP_CHECKS +
                                 mp.TRIM_CHECKS] +
                                [(0, c) for c in mp.THR_KNOTS[1:] + mp.THR_MIRROR_CHECKS +
                                 mp.THR_INTERP_CHECKS]))
        self.assertEqual(len(every), len(set(every)))                     # no code in both banks
        self.assertEqual((len(banks["main_trim"]), len(banks["main_thr"])), (17, 10))
        for m in mp.TRIM_CHECKS:
            self.assertIn((m, 0), banks["main_trim"])
            self.assertIn((-m, 0), banks["main_trim"])
        self.assertIn((0, 0), banks["main_trim"])
        self.assertNotIn((0, 0), banks["main_thr"])
        for m in mp.TRIM_KNOTS + mp.TRIM_INTERP_CHECKS:
            self.assertIn((m, 0), banks["main_trim"])
        for c in mp.THR_KNOTS[1:] + mp.THR_MIRROR_CHECKS + mp.THR_INTERP_CHECKS:
            self.assertIn((0, c), banks["main_thr"])
        self.assertEqual(mp.pilot_codes(), [(16, 0), (31, 0), (0, 32), (0, 63)])
        self.assertEqual(sorted(mp.TRIM_MEASURED), sorted(mp.TRIM_KNOTS))
        pilot = {7: 21e-3, 8: 24e-3, 15: 45e-3, 16: 50e-3, 23: 70e-3, 24: 75e-3, 31: 100e-3}
        tp = mp.predict_trims(pilot)
        self.assertAlmostEqual(tp[4], 12e-3, delta=1e-12)               # 4/7 of 21 mV
        self.assertAlmostEqual(tp[-20], -(50e-3 + 4 / 7 * 20e-3), delta=1e-12)
        self.assertEqual(tp[0], 0.0)
        vd = {c: 2e-3 * c for c in range(-63, 64)}
        hp = mp.predict_thr({32: 64e-3, 63: 126e-3}, vd)                # a line: exact
        self.assertAlmostEqual(hp[-17], -34e-3, delta=1e-12)
        w = mp.windows_for([(0, 0), (4, 0), (0, -17)], tp, hp, 6.25e-3)
        self.assertEqual(w[0], (-6.25e-3, 6.25e-3))
        self.assertAlmostEqual(w[1][1] - w[1][0], 12.5e-3, delta=1e-15)
        self.assertAlmostEqual(w[2][0], -34e-3 - 6.25e-3, delta=1e-12)
        self.assertAlmostEqual((mp.PILOT_WINDOW_V[1] - mp.PILOT_WINDOW_V[0]) / 2 ** mp.PILOT_N_SAR, 0.78125e-3)
        self.assertEqual(sorted(mp.MAIN_HALF_V), sorted(banks))
        for bn in banks:                                                # every bank: the 0.195 mV bracket
            self.assertAlmostEqual(2 * mp.MAIN_HALF_V[bn] / 2 ** mp.MAIN_N_SAR[bn], 0.4 / 2 ** sb.N_SAR,
                                   delta=1e-12)
        with self.assertRaises(mp.ParamsError):
            mp.windows_for([(3, 5)], tp, hp, 6.25e-3)
        with self.assertRaises(mp.ParamsError):
            mp.predict_trims({7: 21e-3, 8: 24e-3})                      # not up to 31


def synthetic_stage_sweeps(rscale=1.0, n=121):
    """Two stages' DC sweeps with known tables: pair A's current 60 uA tanh(e / 0.1 V), its
    degeneration 2.5 kohm; pair B's 90 uA tanh(e / 0.08 V), 1.6 kohm.  Solved for e at each
    input, they give the sweep's columns as ctle.dc_stages does (vout = 2 RLA iA, vob = 2 RLB iB)."""
    vin = np.linspace(-0.6, 0.6, n)
    out = {}
    for s in (1, 2):
        cols = {"vin": vin}
        for pair, (imax, ve, rs) in (("a", (60e-6, 0.1, 2.5e3)), ("b", (90e-6, 0.08, 1.6e3))):
            lo, hi = np.full(n, -1.0), np.full(n, 1.0)       # bisection on vs: imax tanh((vin - vs)/ve) = vs/rs
            for _ in range(80):
                v = 0.5 * (lo + hi)
                r = v / rs - imax * np.tanh((vin - v) / ve)
                lo, hi = np.where(r > 0, lo, v), np.where(r > 0, v, hi)
            vs = 0.5 * (lo + hi)
            cols[f"vs{pair}"] = vs
            i = vs / rs
            if pair == "a":
                cols["vout"] = 2 * mp.CTLE_RLA_OHM * rscale * i
            else:
                cols["vob"] = 2 * mp.CTLE_RLB_OHM * rscale * i
        out[s] = cols
    return out, rscale


def large_signal(sweeps, rscale):
    """The large-signal records of two stages from synthetic sweeps and a plain network."""
    stages = []
    for s in (1, 2):
        spans, tabs = mp.nl_stage_tables(sweeps[s], rscale)
        ca, cb = mp.nl_caps(rscale, 1.0)
        stages.append(dict(net=np.array([1780.0, 850.0, 100e-15, 2e-15, 3e-15, 1e-15, 1e-15, 5e-6, 5e-6]),
                           ca=ca, cb=cb, gpw=np.linspace(0, 3e-3, 8), spans=spans, tabs=tabs))
    return mp.nl_records(stages)


def valid_params():
    p = {"unmurk_model_params": 1, "provenance": "tests/test_modelparams.py:synthetic",
         "ui_s": 80e-12, "dt_s": 2.5e-12, "tx_swing_v": 1.6, "tx_edge_s": 25e-12}
    for k in ("ch8", "ch12", "ch16"):
        p[f"{k}_delay_s"] = 1e-9
        p[f"{k}_taps"] = np.array([0.1, 0.3, 0.1])
    p["ctle_delay_s"] = -2.5e-11
    p["ctle_taps"] = 4
    p["ctle_h"] = [(b, pw, np.array([0.1, 0.5, -0.1, 0.01 * b])) for b in range(16) for pw in range(8)]
    x = np.linspace(-0.4, 0.4, 9)
    p["ctle_comp_in_v"] = x
    p["ctle_comp_out_v"] = 0.2 * np.tanh(x / 0.2)
    p.update(large_signal(*synthetic_stage_sweeps()))
    p["ctle_noise_v"] = np.full(128, 3e-3)
    p["sl_trim_trip_v"] = (np.arange(63) - 31) * 3.2e-3
    p["sl_thr_trip_v"] = (np.arange(127) - 63) * 2.2e-3
    p["sl_sens_v"] = 0.5e-3
    p["sl_clk_q_s"] = 40e-12
    p["thr_step_v"] = 2.03e-3
    p["thr_tau_s"] = 15.7e-9
    p["sl_offset_v"] = np.zeros(4)
    p["clk_rj_s"] = 0.3e-12
    p["noise_seed"] = 1
    p["end"] = None
    return p


class LargeSignal(TempDirCase):
    def test_tables_from_a_known_sweep(self):
        sw, rs = synthetic_stage_sweeps()
        spans, tabs = mp.nl_stage_tables(sw[1], rs, points=121)
        fa, ga, fb, gb = tabs
        xa = np.linspace(-spans[0], spans[0], 121)
        self.assertTrue(np.allclose(fa, 60e-6 * np.tanh(xa / 0.1), atol=0.2e-6))
        xg = np.linspace(-spans[1], spans[1], 121)
        self.assertTrue(np.allclose(ga, xg / 2.5e3, atol=1e-9))
        xb = np.linspace(-spans[2], spans[2], 121)
        self.assertTrue(np.allclose(fb, 90e-6 * np.tanh(xb / 0.08), atol=0.3e-6))
        self.assertEqual(fa[60], 0.0)
        # the small-signal slopes: gm 0.6 mS (A), 1.125 mS (B), degeneration 0.4 mS (A)
        self.assertAlmostEqual(mp._slope0(spans[0], fa), 0.6e-3, delta=0.01e-3)
        self.assertAlmostEqual(mp._slope0(spans[2], fb), 1.125e-3, delta=0.02e-3)
        self.assertAlmostEqual(mp._slope0(spans[1], ga), 0.4e-3, delta=1e-9)
        bad = dict(sw[1])
        bad["vsa"] = bad["vsa"][::-1].copy()                    # the input no longer rises
        with self.assertRaises(mp.ParamsError):
            mp.nl_stage_tables(bad, rs)
        with self.assertRaises(mp.ParamsError):
            mp.nl_stage_tables(sw[1], rs, points=120)          # even

    def test_stage_gain_known_answer(self):
        # no capacitance: a stage's gain is 2 RLA gm gs / (gm + gs) at every frequency
        st = large_signal(*synthetic_stage_sweeps())
        stg = mp.nl_stages_of(st)[0]
        stg["net"] = np.array([1780.0, 850.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
        stg["ca"], stg["cb"] = np.zeros(16), np.zeros(16)
        gm, gs = mp._slope0(stg["spans"][0], stg["tabs"][0]), mp._slope0(stg["spans"][1], stg["tabs"][1])
        h = mp.nl_stage_h(np.array([1e6, 1e9, 1e10]), stg, 9, 0)
        self.assertTrue(np.allclose(h, 2 * 1780.0 * gm * gs / (gm + gs), rtol=1e-12))
        # and the time-domain twin gives the same gain on a small step, and its static
        # transfer at a large one
        x = np.full(50, 1e-4)
        y = mp.nl_run(x, 2.5e-12, [stg, stg], 9, 0)
        self.assertAlmostEqual(y[-1] / 1e-4, abs(h[0]) ** 2, delta=1e-6)
        big = np.full(20, 0.5)
        yb = mp.nl_run(big, 2.5e-12, [stg], 9, 0)
        self.assertAlmostEqual(yb[-1], float(mp.nl_static(0.5, stg)[0]), delta=1e-9)
        self.assertLess(yb[-1], 0.5 * 2 * 1780.0 * gm * gs / (gm + gs))      # it compresses

    def test_stage_gain_over_many_boost_codes_is_each_code_s(self):
        sw, rs = synthetic_stage_sweeps()
        spans, tabs = mp.nl_stage_tables(sw[1], rs)
        ca, cb = mp.nl_caps(rs, 1.0)
        st = dict(net=np.array([1780.0, 850.0, 100e-15, 2e-15, 6e-15, 1.5e-15, 3e-15, 8e-6, 20e-6]),
                  ca=ca, cb=cb, gpw=np.linspace(0, 3.5e-3, 8), spans=spans, tabs=tabs)
        f = np.logspace(6, 10.5, 30)
        bs = np.array([0, 5, 15, 9])
        rows = mp.nl_stage_h(f, st, bs, 3)
        self.assertEqual(rows.shape, (4, 30))
        for i, b in enumerate(bs):
            self.assertTrue(np.array_equal(rows[i], mp.nl_stage_h(f, st, int(b), 3)))   # bit for bit
        self.assertFalse(np.allclose(rows[0], rows[2]))          # the boost code does move the gain
        with self.assertRaises(mp.ParamsError):
            mp.nl_stage_h(f, st, np.zeros((2, 2), int), 0)

    def test_small_signal_twin_equals_the_linear_step(self):
        st = mp.nl_stages_of(large_signal(*synthetic_stage_sweeps()))
        rng = np.random.default_rng(3)
        x = 1e-5 * np.repeat(rng.choice([-1.0, 1.0], 40), 32)
        lin = mp.nl_run(x, 2.5e-12, st, 12, 3, linear=True)
        nl = mp.nl_run(x, 2.5e-12, st, 12, 3)
        self.assertLess(np.max(np.abs(nl - lin)), 1e-4 * np.max(np.abs(lin)))
        nl_big = mp.nl_run(1e4 * x, 2.5e-12, st, 12, 3)
        self.assertGreater(np.max(np.abs(nl_big - 1e4 * lin)), 0.05 * np.max(np.abs(1e4 * lin)))

    def test_network_fit_recovers_its_values(self):
        sw, rs = synthetic_stage_sweeps()
        spans, tabs = mp.nl_stage_tables(sw[1], rs)
        ca, cb = mp.nl_caps(rs, 1.0)
        true = dict(net=np.array([1780.0, 850.0, 100e-15, 2e-15, 6e-15, 1.5e-15, 3e-15, 8e-6, 20e-6]),
                    ca=ca, cb=cb, gpw=np.array([0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5]) * 1e-3, spans=spans, tabs=tabs)
        f = np.logspace(6, np.log10(40e9), 185)
        gains = {(b, pw): mp.nl_stage_h(f, true, b, pw) for b in range(16) for pw in (0, 2, 7)}
        got, err = mp.nl_fit_stage(f, gains, spans, tabs, rs, 1.0)
        self.assertLess(err["pw0"], 1e-3)
        self.assertTrue(np.allclose(got["net"][3:7], true["net"][3:7], rtol=1e-3, atol=1e-18))
        self.assertAlmostEqual(got["gpw"][7], 3.5e-3, delta=1e-6)
        self.assertAlmostEqual(got["gpw"][2], 1e-3, delta=1e-6)

    def test_records_round_trip_and_garbled_refused(self):
        path = mp.write_file(self.dir / "model_params.txt", valid_params())
        back = mp.read_file(path)
        st = mp.nl_stages_of(back)
        self.assertEqual(back["ctle_nl_points"], mp.NL_POINTS)
        self.assertTrue(np.allclose(st[1]["gpw"], np.linspace(0, 3e-3, 8)))
        for key, bad in (("ctle_s1_fa_a", lambda a: np.r_[a[:-1], a[-2] - 1e-6]),     # falls
                         ("ctle_s2_ga_a", lambda a: np.where(np.arange(a.size) == a.size // 2, 1e-9, a)),
                         ("ctle_s2_net", lambda a: np.r_[0.0, a[1:]]),               # no load
                         ("ctle_s1_span_v", lambda a: -a),
                         ("ctle_s1_gb_a", lambda a: a[:-1]),                          # count
                         ("ctle_s2_cb_f", lambda a: np.r_[a[:3], np.nan, a[4:]])):
            p = valid_params()
            p[key] = bad(np.asarray(p[key], float))
            with self.assertRaises(mp.ParamsError, msg=key):
                mp.write_file(self.dir / "bad.txt", p)
        text = path.read_text()
        path.write_text(text.replace("ctle_s1_net 9", "ctle_s1_net 8"))
        with self.assertRaises(mp.ParamsError):
            mp.read_file(path)


class Writer(TempDirCase):
    def test_round_trip(self):
        path = mp.write_file(self.dir / "model_params.txt", valid_params())
        back = mp.read_file(path)
        self.assertEqual(list(back), mp.KEYS)
        self.assertTrue(np.allclose(back["sl_thr_trip_v"], valid_params()["sl_thr_trip_v"]))
        self.assertEqual(back["ctle_h"][9][:2], (1, 1))
        self.assertEqual(back["provenance"], "tests/test_modelparams.py:synthetic")
        self.assertEqual(back["thr_tau_s"], 15.7e-9)
        self.assertEqual(mp.KEYS.index("thr_tau_s"), mp.KEYS.index("thr_step_v") + 1)

    def test_negative_or_missing_time_constant_refused(self):
        p = valid_params()
        p["thr_tau_s"] = -1e-9
        self._refused(p)
        p = valid_params()
        p["thr_tau_s"] = float("nan")
        self._refused(p)
        p = valid_params()
        self._refused({k: v for k, v in p.items() if k != "thr_tau_s"})

    def _refused(self, p):
        path = self.dir / "bad.txt"
        with self.assertRaises(mp.ParamsError):
            mp.write_file(path, p)
        self.assertFalse(path.exists())
        self.assertFalse(path.with_name("bad.txt.tmp").exists())

    def test_nan_refused(self):
        p = valid_params()
        p["ch12_taps"] = np.array([0.1, np.nan, 0.1])
        self._refused(p)
        p = valid_params()
        p["ctle_h"][77] = (9, 5, np.array([0.1, 0.5, np.inf, 0.0]))
        self._refused(p)
        p = valid_params()
        p["sl_sens_v"] = float("nan")
        self._refused(p)

    def test_wrong_count_refused(self):
        for key, n in (("sl_trim_trip_v", 62), ("sl_thr_trip_v", 128), ("ctle_noise_v", 127),
                       ("sl_offset_v", 3)):
            p = valid_params()
            p[key] = np.zeros(n)
            self._refused(p)
        p = valid_params()
        p["ctle_h"] = p["ctle_h"][:127]
        self._refused(p)
        p = valid_params()
        p["ctle_h"][5] = (0, 5, np.zeros(3))                  # L taps is 4
        self._refused(p)
        p = valid_params()
        p["ctle_h"][1], p["ctle_h"][2] = p["ctle_h"][2], p["ctle_h"][1]    # not boost-major
        self._refused(p)

    def test_key_order_refused(self):
        p = valid_params()
        q = {k: p[k] for k in mp.KEYS if k != "ch12_delay_s"}
        self._refused(q)
        q = dict(p)
        q.pop("ch8_taps")
        q["ch8_taps"] = p["ch8_taps"]                          # last: out of order
        self._refused(q)

    def test_garbled_file_refused(self):
        path = mp.write_file(self.dir / "model_params.txt", valid_params())
        text = path.read_text()
        for bad in (text.replace("thr_step_v", "thr_stepv"), text.replace("\nend", ""),
                    text.replace("thr_tau_s 1.57e-08\n", ""),
                    text.replace("sl_sens_v 0.0005", "sl_sens_v nan"), text + "extra\n"):
            path.write_text(bad)
            with self.assertRaises(mp.ParamsError):
                mp.read_file(path)


class FurtherChannel(TempDirCase):
    """One further channel record (chN) after ch16's: with_channel, the writer and the reader."""

    def test_round_trip_in_its_place(self):
        p = mp.with_channel(valid_params(), 24, 2.5e-9, [0.05, 0.2, 0.05, 0.01])
        keys = list(p)
        self.assertEqual(keys[keys.index("ch16_taps") + 1:keys.index("ch16_taps") + 4],
                         ["ch24_delay_s", "ch24_taps", "ctle_delay_s"])
        path = mp.write_file(self.dir / "model_params.txt", p)
        text = path.read_text()
        self.assertLess(text.index("ch16_taps"), text.index("ch24_delay_s 2.5e-09"))
        self.assertLess(text.index("ch24_taps 4 0.05 0.2 0.05 0.01"), text.index("ctle_delay_s"))
        back = mp.read_file(path)
        self.assertEqual(mp.further_channels(back), [24])
        self.assertEqual(back["ch24_delay_s"], 2.5e-9)
        self.assertTrue(np.array_equal(back["ch24_taps"], [0.05, 0.2, 0.05, 0.01]))
        self.assertTrue(np.array_equal(back["ch16_taps"], valid_params()["ch16_taps"]))
        # replaced, not added
        q = mp.with_channel(back, 20, 1.0e-9, [0.3])
        self.assertEqual(mp.further_channels(q), [20])
        self.assertNotIn("ch24_taps", q)

    def test_base_file_unchanged(self):
        path = mp.write_file(self.dir / "a.txt", valid_params())
        self.assertEqual(mp.further_channels(mp.read_file(path)), [])
        self.assertEqual(list(mp.read_file(path)), mp.KEYS)

    def test_bad_further_channels_refused(self):
        for db in (8, 16, 0, 100):
            with self.assertRaises(mp.ParamsError):
                mp.with_channel(valid_params(), db, 1e-9, [0.1])
        with self.assertRaises(mp.ParamsError):
            mp.with_channel(valid_params(), 24, -1e-9, [0.1])
        with self.assertRaises(mp.ParamsError):
            mp.with_channel(valid_params(), 24, 1e-9, [0.1, float("nan")])
        p = mp.with_channel(valid_params(), 24, 1e-9, [0.1])
        text = mp.format_params(p)
        # two further channels, and one after the CTLE's records, are refused by the reader
        two = text.replace("ctle_delay_s", "ch28_delay_s 1e-09\nch28_taps 1 0.1\nctle_delay_s", 1)
        late = text.replace("ch24_delay_s 1e-09\nch24_taps 1 0.1\n", "").replace(
            "ctle_comp_in_v", "ch24_delay_s 1e-09\nch24_taps 1 0.1\nctle_comp_in_v", 1)
        for bad in (two, late, text.replace("ch24_taps", "ch25_taps")):
            path = self.dir / "bad.txt"
            path.write_text(bad)
            with self.assertRaises(mp.ParamsError):
                mp.read_file(path)


if __name__ == "__main__":
    unittest.main()


class SlicerTiming(unittest.TestCase):
    """The clock-to-q and sensitivity runs' reading (alternating_cycles, steady_tcq)."""

    @staticmethod
    def waves(n, tcq, vdd=0.7, t0=160e-12, per=160e-12, buf=18e-12, wrong=()):
        """Synthetic waveforms: ck rising (vdd / 2) at t0 + buf + k per, q_p crossing vdd / 2
        tcq(k) after edge k, rising on even cycles and falling on odd (but for the cycles in
        `wrong`), a 1 ps grid."""
        t = np.arange(0, t0 + (n + 1) * per, 1e-12)
        ck = np.zeros_like(t)
        q = np.zeros_like(t)
        level = 0.0
        for k in range(n + 1):
            e = t0 + buf + k * per
            ck += vdd * np.clip((t - (e - 10e-12)) / 20e-12, 0, 1) * (t < e + per / 2 - 10e-12)
            ck += vdd * np.clip(((e + per / 2 + 10e-12) - t) / 20e-12, 0, 1) * (t >= e + per / 2 - 10e-12) \
                * (t < e + per / 2 + 10e-12)
        for k in range(n):
            e = t0 + buf + k * per
            new = vdd if ((k % 2 == 0) != (k in wrong)) else 0.0
            tc = e + tcq(k)
            ramp = np.clip((t - (tc - 2e-12)) / 4e-12, 0, 1)
            seg = (t >= e) & (t < e + per)
            q[seg] = level + (new - level) * ramp[seg]
            level = new
        q[t >= t0 + buf + n * per] = level
        return t, ck, q

    def test_known_clock_to_q(self):
        t, ck, q = self.waves(5, lambda k: 36e-12 if k % 2 else 30e-12)
        ok, figs, er = mp.alternating_cycles(t, ck, q, 5, 0.7, 160e-12)
        self.assertTrue(ok)
        self.assertEqual([k for k, _ in figs["rise"]], [2, 4])
        self.assertEqual([k for k, _ in figs["fall"]], [1, 3])
        _, figs2, _ = mp.alternating_cycles(t, ck, q, 5, 0.7, 160e-12, skip=2)     # slicer_char's
        self.assertEqual([k for k, _ in figs2["fall"]], [3])
        for _, x in figs["rise"]:
            self.assertAlmostEqual(x, 30e-12, delta=0.05e-12)
        for _, x in figs["fall"]:
            self.assertAlmostEqual(x, 36e-12, delta=0.05e-12)
        tr, tf = mp.steady_tcq(figs, "t")
        self.assertAlmostEqual(tr, 30e-12, delta=0.05e-12)
        self.assertAlmostEqual(tf, 36e-12, delta=0.05e-12)
        self.assertAlmostEqual(er[0], 178e-12, delta=0.1e-12)

    def test_a_wrong_decision_and_a_moving_figure_show(self):
        t, ck, q = self.waves(5, lambda k: 30e-12, wrong=(1,))
        ok, _, _ = mp.alternating_cycles(t, ck, q, 5, 0.7, 160e-12)
        self.assertFalse(ok)
        t, ck, q = self.waves(5, lambda k: 30e-12, wrong=(0,))         # cycle 0 is not judged
        ok, _, _ = mp.alternating_cycles(t, ck, q, 5, 0.7, 160e-12)
        self.assertTrue(ok)
        t, ck, q = self.waves(5, lambda k: 30e-12 + (2e-12 if k == 4 else 0.0))
        _, figs, _ = mp.alternating_cycles(t, ck, q, 5, 0.7, 160e-12)
        with self.assertRaisesRegex(mp.ParamsError, "rise clock-to-q moves"):
            mp.steady_tcq(figs, "t")

    def test_too_few_edges_or_figures_fail(self):
        t, ck, q = self.waves(4, lambda k: 30e-12)
        with self.assertRaisesRegex(mp.ParamsError, "clock edges"):
            mp.alternating_cycles(t, ck, q, 8, 0.7, 160e-12)
        _, figs, _ = mp.alternating_cycles(t, ck, q, 4, 0.7, 160e-12, skip=2)
        with self.assertRaisesRegex(mp.ParamsError, "2 needed"):
            mp.steady_tcq(figs, "t")                                   # one of each kind only
