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

    def _log(self, n, kinds, trips, vdd=0.7, drop=None, garble=None):
        """A bank log as slicerbank's control script would echo it, for ideal comparators."""
        lines = []
        state = {i: (-0.2, 0.2) for i in range(n)}
        x = {i: -0.2 for i in range(n)}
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
                    x[i] = {"warm": -0.2, "warmh": 0.2, "sar": (lo + hi) / 2,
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

    def test_deck_ties_the_code_bits(self):
        deck = sb.bank_deck([(-5, 0), (0, 33)], 0.527, {0: (0.5, 0.5), 33: (0.56, 0.5)}, "* cells\n",
                            n_sar=2)
        self.assertIn("Xsa0 inp0 inn0 rp0 rn0 ck0 qp0 qn0 vdd 0 vdd 0 0 vdd vdds 0 strongarm", deck)
        self.assertIn("Xdac1 vdd 0 0 0 0 vdd 0 rp1 rn1 vdda 0 thr_dac", deck)
        self.assertIn("v(rp1)=0.560000", deck)
        with self.assertRaises(sb.BankError):
            sb.bank_deck([(0, 7)], 0.527, {0: (0.5, 0.5)}, "* cells\n")         # no thr_dac level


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
    p["ctle_noise_v"] = np.full(128, 3e-3)
    p["sl_trim_trip_v"] = (np.arange(63) - 31) * 3.2e-3
    p["sl_thr_trip_v"] = (np.arange(127) - 63) * 2.2e-3
    p["sl_sens_v"] = 0.5e-3
    p["sl_clk_q_s"] = 40e-12
    p["thr_step_v"] = 2.03e-3
    p["sl_offset_v"] = np.zeros(4)
    p["clk_rj_s"] = 0.3e-12
    p["noise_seed"] = 1
    p["end"] = None
    return p


class Writer(TempDirCase):
    def test_round_trip(self):
        path = mp.write_file(self.dir / "model_params.txt", valid_params())
        back = mp.read_file(path)
        self.assertEqual(list(back), mp.KEYS)
        self.assertTrue(np.allclose(back["sl_thr_trip_v"], valid_params()["sl_thr_trip_v"]))
        self.assertEqual(back["ctle_h"][9][:2], (1, 1))
        self.assertEqual(back["provenance"], "tests/test_modelparams.py:synthetic")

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
                    text.replace("sl_sens_v 0.0005", "sl_sens_v nan"), text + "extra\n"):
            path.write_text(bad)
            with self.assertRaises(mp.ParamsError):
                mp.read_file(path)


if __name__ == "__main__":
    unittest.main()
