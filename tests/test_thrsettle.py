"""Known-answer tests of the threshold DAC's settling measurement (scripts/unmurk/thrsettle.py).

Synthetic waveforms with a known answer: a first-order settling of known time
constant through the run's two code changes, with a square ripple of the
clock's period on top (a fundamental and a third harmonic: the strongarm's kickback, which the period average
must remove); the settling time to a quarter of a code is then
tau ln(|step| / quarter code) from the exact start.  A time constant off by a
factor of 2, the slower of two unequal steps in either order, a segment too
short to settle, a waveform that is not a first-order settling, and missing or
garbled inputs are all tested; and the two decks' clocks (held low for the block
runs, a 6.25 GHz pulse for runs by hand), steps and starts.
"""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from tests.tempdir import TempDirCase  # noqa: E402
from unmurk import ngspice, thrsettle as ts  # noqa: E402

STEP = 1.8e-3        # V a code
N = ts.CODES[1]      # the first step's code (the mask's height at reset)


def waveform(tau1, tau2, ripple=0.5 * STEP, dt=2e-12, codes=ts.CODES, step=STEP, start=None):
    """vd(t) over the run: code 0 until the first change, first-order steps to codes[1] (tau1)
    and codes[2] (tau2), a ripple of the clock's period (peak about 1.5 x ripple)."""
    t = np.arange(0.0, ts.t_stop() + dt / 2, dt)
    t1, t2 = ts.step_times()
    v = np.full(t.size, codes[0] * step if start is None else start)
    a = (t >= t1) & (t < t2)
    v[a] = codes[1] * step + (v[0] - codes[1] * step) * np.exp(-(t[a] - t1) / tau1)
    v_t2 = codes[1] * step + (v[0] - codes[1] * step) * math.exp(-(t2 - t1) / tau1)
    b = t >= t2
    v[b] = codes[2] * step + (v_t2 - codes[2] * step) * np.exp(-(t[b] - t2) / tau2)
    x = 2 * np.pi * (t - ts.T0) / ts.PER
    return t, v + ripple * (np.sin(x) + 0.6 * np.sin(3 * x + 0.4)), v_t2


class Analyse(unittest.TestCase):
    def test_known_time_constants_and_settling(self):
        tau = 15.7e-9
        t, v, v_t2 = waveform(tau, tau)
        r = ts.analyse(t, v, STEP)
        s1, s2 = r["steps"]
        q = ts.QUARTER * STEP
        want1 = tau * math.log(N * STEP / q)
        want2 = tau * math.log(abs(-N * STEP - v_t2) / q)
        self.assertAlmostEqual(s1["tau_s"], tau, delta=0.005 * tau)
        self.assertAlmostEqual(s2["tau_s"], tau, delta=0.005 * tau)
        # read on the waveform (period-averaged, a 5 ps grid): within 0.2 ns of the exact answer
        self.assertAlmostEqual(s1["settle_s"], want1, delta=0.2e-9)
        self.assertAlmostEqual(s2["settle_s"], want2, delta=0.2e-9)
        self.assertAlmostEqual(s1["settle_fit_s"], want1, delta=0.2e-9)
        self.assertAlmostEqual(s1["final_v"], N * STEP, delta=0.01 * STEP)
        self.assertAlmostEqual(s2["final_v"], -N * STEP, delta=0.01 * STEP)
        self.assertAlmostEqual(s1["moved_codes"], float(N), delta=0.05)
        self.assertLess(s2["moved_codes"], -2 * N + 0.1)
        self.assertEqual(s1["codes"], [0, N])
        self.assertEqual(s2["codes"], [N, -N])
        self.assertEqual(r["settle_s"], s2["settle_s"])       # the larger step is the slower
        self.assertEqual(r["tau_s"], max(s1["tau_s"], s2["tau_s"]))
        self.assertLess(s1["fit_rms_codes"], 0.01)

    def test_a_factor_of_two_shows(self):
        t, v, _ = waveform(7.85e-9, 7.85e-9)
        half = ts.analyse(t, v, STEP)
        t, v, _ = waveform(15.7e-9, 15.7e-9)
        full = ts.analyse(t, v, STEP)
        self.assertAlmostEqual(full["tau_s"] / half["tau_s"], 2.0, delta=0.02)
        self.assertAlmostEqual(full["settle_s"] / half["settle_s"], 2.0, delta=0.05)

    def test_the_slower_step_in_either_order(self):
        t, v, _ = waveform(18e-9, 9e-9)
        r = ts.analyse(t, v, STEP)
        self.assertAlmostEqual(r["tau_s"], 18e-9, delta=0.1e-9)
        self.assertEqual(r["settle_s"], r["steps"][0]["settle_s"])
        t, v, _ = waveform(9e-9, 18e-9)
        r = ts.analyse(t, v, STEP)
        self.assertAlmostEqual(r["tau_s"], 18e-9, delta=0.1e-9)
        self.assertEqual(r["settle_s"], r["steps"][1]["settle_s"])

    def test_the_ripple_is_averaged_out(self):
        # a ripple of 2 codes (8 quarter codes) would hold every instant out of the band
        t, v, _ = waveform(15.7e-9, 15.7e-9, ripple=2 * STEP)
        r = ts.analyse(t, v, STEP)
        self.assertAlmostEqual(r["steps"][0]["tau_s"], 15.7e-9, delta=0.1e-9)

    def test_the_final_value_against_the_operating_point(self):
        t, v, _ = waveform(15.7e-9, 15.7e-9)
        r = ts.analyse(t, v, STEP, vd_op={N: N * STEP - 0.1 * STEP, -N: -N * STEP + 0.3 * STEP})
        self.assertAlmostEqual(r["steps"][0]["final_vs_op_codes"], 0.1, delta=0.01)
        self.assertAlmostEqual(r["steps"][1]["final_vs_op_codes"], -0.3, delta=0.01)

    def test_a_segment_too_short_fails(self):
        t, v, _ = waveform(40e-9, 40e-9)
        with self.assertRaises(ts.SettleError):
            ts.analyse(t, v, STEP)

    def test_not_a_first_order_settling_fails(self):
        t, v, _ = waveform(15.7e-9, 15.7e-9, ripple=0.0)
        t1, t2 = ts.step_times()
        a = (t >= t1) & (t < t2)
        v[a] = N * STEP * np.clip((t[a] - t1) / 60e-9, 0, 1)       # a ramp, then flat
        with self.assertRaises(ts.SettleError):
            ts.analyse(t, v, STEP)

    def test_garbled_inputs_fail(self):
        t, v, _ = waveform(15.7e-9, 15.7e-9)
        bad = v.copy()
        bad[1000] = np.nan
        for args in ((t, bad, STEP), (t[::-1], v, STEP), (t[:10], v[:10], STEP), (t, v[:-1], STEP),
                     (t, v, 0.0), (t, v, -STEP)):
            with self.assertRaises(ts.SettleError):
                ts.analyse(*args)


class PeriodAverage(unittest.TestCase):
    def test_a_square_ripple_averages_to_its_mean(self):
        t = np.arange(0.0, 40 * ts.PER, 1e-12)
        sq = np.where((t % ts.PER) < ts.PER / 2, 1.0, -1.0)
        g, a = ts.period_average(t, 0.3 + sq)
        self.assertTrue(np.allclose(a, 0.3, atol=0.07))       # the square's edges on the 5 ps grid
        self.assertGreaterEqual(g[0], ts.PER / 2 - 1e-15)
        self.assertLessEqual(g[-1], t[-1] - ts.PER / 2 + 1e-15)

    def test_a_line_keeps_its_values(self):
        t = np.linspace(0.0, 10e-9, 5001)
        g, a = ts.period_average(t, 2.0 * t / 1e-9)
        np.testing.assert_allclose(a, 2.0 * g / 1e-9, atol=1e-9)


class Deck(unittest.TestCase):
    def test_the_codes_and_the_slice_around_the_dac(self):
        dac = {0: (0.52, 0.52, {"di_cm": 0.52, "di_hi": 0.52, "di_lo": 0.52})}
        d = ts.deck(0.5272, dac, "* cells\n")
        t1, t2 = ts.step_times()
        lines = d.splitlines()
        pwl = {ln.split()[0]: ln for ln in lines if ln.startswith("Vth") or ln.startswith("Vsg")}
        # 14 = 0b001110: th1, th2, th3 rise at the first change and stay; sg rises at the second
        self.assertEqual(ts.CODES, (0, 14, -14))
        for name, rises in (("Vth1", t1), ("Vth2", t1), ("Vth3", t1), ("Vsg", t2)):
            self.assertIn(f"{rises + ts.BIT_EDGE / 2:.6e}", pwl[name], name)
        for name in ("Vth0", "Vth4", "Vth5"):
            self.assertNotIn(f"{t1 + ts.BIT_EDGE / 2:.6e}", pwl[name], name)
        self.assertNotIn(f"{t2 + ts.BIT_EDGE / 2:.6e}", pwl["Vth1"])
        self.assertTrue(any(ln.startswith("Xdac th0 th1 th2 th3 th4 th5 sg inp inn rp rn") for ln in lines))
        self.assertTrue(any(ln.startswith("Xsa inp inn rp rn ck qp qn") for ln in lines))
        self.assertTrue(any(ln.startswith("Xckb ckin ck vdd 0 clk_buf") for ln in lines))
        self.assertTrue(any(ln.startswith("Nl1n l1 qp") for ln in lines))   # q_p's load
        self.assertTrue(any(ln.startswith("Rck cks ckin 50") for ln in lines))
        self.assertIn("v(xdac.di_cm)=0.520000", d)
        self.assertIn(ts.DONE, d)
        # the block runs' deck: the clock held low (the strongarm in its reset phase), started
        # from its operating point, Gear at the larger step
        self.assertIn("Vck cks 0 dc 0", lines)
        self.assertFalse(any("PULSE" in ln for ln in lines))
        tran = [ln for ln in lines if ln.startswith("tran ")]
        self.assertEqual(len(tran), 1)
        self.assertEqual(tran[0].split()[4], f"{ts.TMAX:.3e}")
        self.assertNotIn("uic", tran[0])
        self.assertIn(".options method=gear", lines)
        self.assertIn("held in reset", lines[0])

    def test_the_clocked_deck(self):
        dac = {0: (0.52, 0.52, {"di_cm": 0.52, "di_hi": 0.52, "di_lo": 0.52})}
        lines = ts.deck(0.5272, dac, "* cells\n", clocked=True).splitlines()
        ck = [ln for ln in lines if ln.startswith("Vck ")]
        self.assertEqual(len(ck), 1)
        f = ck[0].replace("PULSE(", " ").replace(")", " ").split()
        # PULSE(0 vdd delay rise fall width period): rising first, at T0 mid-edge, 6.25 GHz
        self.assertEqual(float(f[3]), 0.0)
        self.assertAlmostEqual(float(f[4]), 0.70, places=6)
        self.assertAlmostEqual(float(f[5]) + float(f[6]) / 2, ts.T0, delta=1e-16)
        self.assertAlmostEqual(float(f[9]), ts.PER, delta=1e-16)
        self.assertAlmostEqual(float(f[6]) + float(f[8]), ts.PER / 2, delta=1e-16)
        tran = [ln for ln in lines if ln.startswith("tran ")][0]
        self.assertEqual(tran.split()[4], f"{ts.TMAX_CLOCKED:.3e}")
        self.assertTrue(tran.endswith(" uic"))
        self.assertNotIn(".options method=gear", lines)
        self.assertIn("(clocked)", lines[0])

    def test_no_operating_point_fails(self):
        with self.assertRaises(ts.SettleError):
            ts.deck(0.5, {N: (0.5, 0.5, {})}, "")


class Run(TempDirCase):
    def test_missing_or_garbled_waveform_fails(self):
        with self.assertRaises(ngspice.SpiceError):
            ts.wave.read_table(self.dir / "settle.dat", required=("v(rp)", "v(rn)"))
        (self.dir / "settle.dat").write_text("time v(rp) v(rn)\n0 0.5 x\n")
        with self.assertRaises(ngspice.SpiceError):
            ts.wave.read_table(self.dir / "settle.dat", required=("v(rp)", "v(rn)"))


class ResetValue(TempDirCase):
    def test_read_from_the_logic(self):
        self.assertEqual(ts.thr_cfg_reset(), 128)
        f = Path(self.dir) / "regs.sv"
        f.write_text("  localparam logic [15:0] ThrSettleReset = 16'd77;\n")
        self.assertEqual(ts.thr_cfg_reset(f), 77)
        for text in ("", "localparam logic [15:0] ThrSettleReset = 16'd1;\n" * 2):
            f.write_text(text)
            with self.assertRaises(ts.SettleError):
                ts.thr_cfg_reset(f)


if __name__ == "__main__":
    unittest.main()
