"""Known-answer tests of the slicer banks' step schedule (scripts/unmurk/slicerbank.py:
bank_windows, timing_deck, bank_deck's schedule lines; scripts/unmurk/stepsched.py's timing_of
with the bank's clock).

The bank's windows are checked on known timing relative to its own source edge (its read at
145 ps, not the mismatch bench's 115: a window that ends past the read fails); timing_of is
run on synthetic waveforms of the bank's clock (60 ps first edge, 160 ps period), where an
edge read in the wrong cycle or a time constant read at twice its value would fail; the
timing deck must save the five waveforms at the fine step; a bank deck with a schedule must
carry its device and run at the coarse limit, one without it at its own step.
"""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import ngspice, slicerbank as sb, stepsched  # noqa: E402

PS = 1e-12


def bank_waves(vdd=0.7, t10=16 * PS, t_int=29 * PS, t_fall=99 * PS, tau=2.3 * PS, k=1):
    """One bank instance's waveforms over cycles 0..k (0.25 ps apart), relative to the bank's
    source edges at T0 + j PER: an 8 ps clock edge (10 % at t10), di_n and di_p falling to 10 %
    at t_int - 1 ps and t_int, o_p - o_n growing as exp(t / tau) from 1 mV at t_int."""
    t = np.arange(0, sb.T0 + (k + 1) * sb.PER, 0.25 * PS)
    ph = np.mod(t - sb.T0, sb.PER)
    ph[t < sb.T0] = sb.PER - sb.T0 + t[t < sb.T0]
    ck = np.clip((ph - (t10 - 0.8 * PS)) / (8 * PS), 0, 1) * vdd
    ck = np.where(ph > t_fall - 4 * PS, np.clip(1 - (ph - t_fall + 4 * PS) / (8 * PS), 0, 1) * vdd, ck)

    def fall(end):
        x = np.clip((ph - t10) / (end - t10), 0, 1)
        return 0.66 * (1 - 0.9 * x) * np.where(ph > end, np.exp(-(ph - end) / (5 * PS)), 1)

    split = np.where((ph > t_int) & (ph < t_fall), np.minimum(1e-3 * np.exp((ph - t_int) / tau), 0.6), 0.0)
    o_n = np.full_like(t, 0.35)
    return t, ck, fall(t_int - PS), fall(t_int), o_n, o_n + split


class BankTimingTest(unittest.TestCase):
    def test_known(self):
        tm = stepsched.timing_of(*bank_waves(), 0.7, 1, sb.T0, sb.PER, sb.PER - sb.T_READ)
        self.assertAlmostEqual(tm["t10"] / PS, 16.0, delta=0.05)
        self.assertAlmostEqual(tm["t90"] / PS, 16.0 + 0.8 * 8, delta=0.05)
        self.assertAlmostEqual(tm["t_int"] / PS, 29.0, delta=0.05)
        self.assertAlmostEqual(tm["t_fall"] / PS, 99.0, delta=0.05)
        self.assertAlmostEqual(tm["tau"] / PS, 2.3, delta=0.05)
        tm3 = stepsched.timing_of(*bank_waves(tau=4.6 * PS), 0.7, 1, sb.T0, sb.PER, sb.PER - sb.T_READ)
        self.assertAlmostEqual(tm3["tau"] / tm["tau"], 2.0, delta=0.05)

    def test_wrong_clock_fails(self):
        # read with the mismatch bench's first edge (40 ps): the cycle's edge is not where it looks
        t, ck, dn, dp, on, op = bank_waves()
        with self.assertRaises(stepsched.StepError):
            stepsched.timing_of(t, ck, dn, dp, on, op, 0.7, 1, sb.T0 + 60 * PS, sb.PER, sb.PER - sb.T_READ)
        with self.assertRaises(stepsched.StepError):
            stepsched.timing_of(t, np.zeros_like(ck), dn, dp, on, op, 0.7, 1, sb.T0, sb.PER, sb.PER - sb.T_READ)


class BankWindowsTest(unittest.TestCase):
    GOOD = dict(t10=16 * PS, t90=21.5 * PS, t_int=29.2 * PS, t_fall=99.1 * PS, tau=2.28 * PS)

    def test_known(self):
        w = sb.bank_windows(self.GOOD)
        for key, val in (("a1", 14), ("b1", 23.5), ("f1", 1), ("b3", 31.2), ("f3", 2), ("a2", 31.2),
                         ("b2", 101.1), ("f2", 3.42), ("coarse", 4), ("t_m", 145), ("coarse_m", 4)):
            self.assertAlmostEqual(w[key] / PS, val, places=9, msg=key)
        self.assertAlmostEqual(sb.bank_windows(dict(self.GOOD, tau=3.14 * PS))["f2"] / PS, 4.0, places=9)

    def test_bad(self):
        with self.assertRaises(sb.BankError):
            sb.bank_windows(dict(self.GOOD, t_fall=150 * PS))               # past the read at 145 ps
        with self.assertRaises(sb.BankError):
            sb.bank_windows(dict(self.GOOD, t_int=10 * PS))                 # integration before the edge
        with self.assertRaises(sb.BankError):
            sb.bank_windows({k: v for k, v in self.GOOD.items() if k != "tau"})
        with self.assertRaises(sb.BankError):
            sb.bank_windows(dict(self.GOOD, tau=float("nan")))


class BankDeckTest(unittest.TestCase):
    DAC = {0: (0.35, 0.35, {})}

    def cells(self):
        return ngspice.cells_text(sb.CELLS)

    def test_timing_deck(self):
        d = sb.timing_deck(0.527, self.DAC, self.cells())
        self.assertEqual(d.count(".control"), 1)
        self.assertIn("Xsa0 ", d)
        self.assertNotIn("Xsa1 ", d)
        self.assertIn(f"tran {sb.TIMING_STEP:.3e} {sb.t_read(1):.6e} 0 {sb.TIMING_STEP:.3e} uic", d)
        self.assertIn("wrdata timing.txt v(ck0) v(dn0) v(dp0) v(xsa0.o_n) v(xsa0.o_p)", d)
        self.assertIn(f"Vip0 isp0 cm dc {sb.TIMING_LEVEL / 2 * sb.ctleout.source_gain():.6g}", d)
        self.assertNotIn("REC", d)

    def test_schedule_lines(self):
        win = sb.bank_windows(BankWindowsTest.GOOD)
        sched = stepsched.deck_lines(Path("/x/stepsched.osdi"), win, sb.PER, sb.T0)
        d = sb.bank_deck([(0, 0), (5, 0)], 0.527, self.DAC, self.cells(), tmax=sb.STEP_COARSE, sched=sched)
        self.assertIn("pre_osdi /x/stepsched.osdi", d)
        self.assertIn("Nstep_s step_s mode_s stepsched_m", d)
        self.assertIn("offset=6.000000e-11", d)
        self.assertIn("period=1.600000e-10", d)
        self.assertLess(d.index("Nstep_s"), d.index(".options klu"))
        self.assertIn(f"tran {sb.STEP_COARSE:.3e} ", d)
        plain = sb.bank_deck([(0, 0), (5, 0)], 0.527, self.DAC, self.cells(), tmax=sb.TMAX)
        self.assertNotIn("stepsched", plain)
        self.assertIn(f"tran {sb.TMAX:.3e} ", plain)


if __name__ == "__main__":
    unittest.main()


class TableTest(unittest.TestCase):
    """ngspice.read_table, which the bank's timing run and the mismatch bench read through."""

    def test_known_missing_garbled(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "t.txt"
            p.write_text("time v(a)\n0 1.5\n1e-12 2.5\n")
            head, a = ngspice.read_table(p)
            self.assertEqual(head, ["time", "v(a)"])
            self.assertEqual(a.shape, (2, 2))
            self.assertAlmostEqual(a[1, 1], 2.5)
            with self.assertRaises(sb.BankError):
                ngspice.read_table(Path(d) / "none.txt", "no waveforms written", sb.BankError)
            p.write_text("time v(a)\n0 x\n")
            with self.assertRaises(ngspice.SpiceError):
                ngspice.read_table(p)
