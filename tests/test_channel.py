"""Known-answer tests of the channel measurements: loss reading, S21 sweep, FFT pulse.

The input bit (scripts/unmurk/channel.py) is a trapezoid: linear edges of tr =
25 ps (15 ps 20-80 %), corners c0 = 20 ps, c1 = c0 + tr, c2 = c0 + 80 ps,
c3 = c2 + tr, height A.  Written with the unit ramp r(t) = t u(t) it is
    x(t) = (A / tr) [r(t - c0) - r(t - c1) - r(t - c2) + r(t - c3)],
so through a one-pole low-pass 1 / (1 + j w tau), whose response to r(t) is
    R(t) = [t - tau (1 - exp(-t / tau))] u(t),
the output is y(t) = (A / tr) [R(t - c0) - R(t - c1) - R(t - c2) + R(t - c3)],
and a pure delay td more shifts it to y(t - td).  Its peak is
    y_max = (A / tr) (tr - tau (1 - e^(-tr/tau)) e^(-(80 ps - tr)/tau) ...)
which the tests don't need: they compare whole waveforms, point by point, to
1e-3 of A.  That catches a factor of 2 (an error of A/2 or more), a sign flip
(2 y_max), and a time axis shifted by one 0.5 ps step (the steepest slope is
about A / 45 ps, so about 1.1e-2 A).

Two test channels (tests/cases) are run in ngspice: channel_attn6db (100 ohm
in series per line, S21dd = 0.5 at every frequency: 6.0206 dB) and
channel_delay_rc (100 ps of lossless line, a T line with rel=10 as the bench
channels hold theirs, then 800 fF per line, S21dd = exp(-j w 100 ps) / (1 + j w 20 ps):
2.0867 dB at 6.25 GHz, 0 dB at DC).

The bench channels' netlist writer (benches/channel.py) is held to its own ABCD
model of the line it writes (T line, compressed ladder, connector): a netlist
that dropped a cell, a branch or the T line's delay, or put a value in the wrong
unit, moves S21 by far more than the 1e-4 allowed.
"""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import importlib.util
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from unmurk import channel as chl
from unmurk.ngspice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
A = 1.0


def ramp_rc(t, tau):
    t = np.asarray(t, float)
    return np.where(t > 0, t - tau * (1 - np.exp(-np.clip(t, 0, None) / tau)), 0.0)


def pulse_rc(t, tau, td=0.0, amp=A):
    """Analytic response of 1/(1 + j w tau), delayed by td, to the trapezoid bit."""
    c = chl.pulse_corners()
    tr = c[1] - c[0]
    s = np.asarray(t, float) - td
    return amp / tr * (ramp_rc(s - c[0], tau) - ramp_rc(s - c[1], tau)
                       - ramp_rc(s - c[2], tau) + ramp_rc(s - c[3], tau))


def trapezoid(t, amp=A):
    c = chl.pulse_corners()
    return np.interp(t, [0, c[0], c[1], c[2], c[3], 1.0], [0, 0, amp, amp, 0, 0])


class PulseSpectrum(unittest.TestCase):
    def test_matches_a_direct_fourier_integral(self):
        t = np.arange(0, 200e-12, 0.005 * PS)
        x = trapezoid(t)
        for f in (0.0, 3.3e9, 17e9, 41e9):
            direct = np.trapezoid(x * np.exp(-2j * np.pi * f * t), t)
            self.assertAlmostEqual(abs(chl.pulse_spectrum(f) - direct) / (A * chl.BIT), 0, delta=1e-6)
        self.assertAlmostEqual(chl.pulse_spectrum(0.0).real, A * chl.BIT, delta=1e-18)

    def test_edge_is_15ps_20_to_80(self):
        c = chl.pulse_corners()
        self.assertAlmostEqual((c[1] - c[0]) * 0.6, 15 * PS, delta=1e-18)
        self.assertAlmostEqual((c[2] + c[3]) / 2 - (c[0] + c[1]) / 2, 80 * PS, delta=1e-18)


class FftPulse(unittest.TestCase):
    DF, FMAX, DT = 1e9, 400e9, 0.5 * PS

    def run_h(self, h_of_f):
        f = chl.frequency_grid(self.FMAX, self.DF)
        return chl.fft_pulse(f, h_of_f(f), chl.pulse_spectrum(f), self.DT)

    def test_one_pole_low_pass(self):
        tau = 20 * PS
        t, y = self.run_h(lambda f: 1 / (1 + 2j * np.pi * f * tau))
        self.assertEqual(len(t), 2000)
        self.assertAlmostEqual(t[1] - t[0], self.DT, delta=1e-20)
        err = np.max(np.abs(y - pulse_rc(t, tau)))
        self.assertLess(err, 1e-3 * A)
        self.assertGreater(np.max(y), 0.5 * A)       # not flipped, not halved

    def test_low_pass_with_delay(self):
        tau, td = 20 * PS, 123.5 * PS
        t, y = self.run_h(lambda f: np.exp(-2j * np.pi * f * td) / (1 + 2j * np.pi * f * tau))
        self.assertLess(np.max(np.abs(y - pulse_rc(t, tau, td))), 1e-3 * A)
        # the same waveform 0.5 ps early or late is caught
        self.assertGreater(np.max(np.abs(y - pulse_rc(t, tau, td + self.DT))), 5e-3 * A)
        self.assertGreater(np.max(np.abs(y - pulse_rc(t, tau, td - self.DT))), 5e-3 * A)

    def test_gain_and_sign(self):
        tau = 20 * PS
        t, y2 = self.run_h(lambda f: -2 / (1 + 2j * np.pi * f * tau))
        self.assertLess(np.max(np.abs(y2 + 2 * pulse_rc(t, tau))), 2e-3 * A)

    def test_bad_input_raises(self):
        f = chl.frequency_grid(self.FMAX, self.DF)
        h = np.ones_like(f, dtype=complex)
        x = chl.pulse_spectrum(f)
        cases = {
            "no DC point": (f[1:], h[1:], x[1:], self.DT),
            "lengths differ": (f, h[:-1], x, self.DT),
            "not uniform": (np.concatenate([f[:10], f[11:]]), h[1:], x[1:], self.DT),
            "nan in h": (f, np.where(f == 5e9, np.nan, h), x, self.DT),
            "complex DC": (f, np.where(f == 0, 1 + 0.1j, h), x, self.DT),
            "fmax at Nyquist": (f, h, x, 1 / (2 * self.FMAX)),
            "1/(df dt) not whole": (f, h, x, 0.3 * PS),
            "dt zero": (f, h, x, 0.0),
            "empty": (f[:0], h[:0], x[:0], self.DT),
        }
        for what, args in cases.items():
            with self.subTest(what), self.assertRaises(ValueError):
                chl.fft_pulse(*args)
        with self.assertRaises(ValueError):
            chl.frequency_grid(100e9, 30e6)         # not a whole number of steps


class PulseComparison(unittest.TestCase):
    def test_error_of_known_offsets_in_both_orders(self):
        t = np.arange(0, 1e-9, 1 * PS)
        y = pulse_rc(t, 20 * PS)
        peak = np.max(y)
        bump = np.zeros_like(t)
        bump[300], bump[600] = 0.01 * peak, -0.03 * peak
        self.assertAlmostEqual(chl.pulse_error_pct(t, y, t, y + bump), 3.0, delta=1e-9)
        bump[300], bump[600] = -0.03 * peak, 0.01 * peak
        self.assertAlmostEqual(chl.pulse_error_pct(t, y, t, y + bump), 3.0, delta=1e-9)
        self.assertAlmostEqual(chl.pulse_error_pct(t, y, t, y), 0.0, delta=1e-12)

    def test_worst_in_both_orders(self):
        self.assertEqual(chl.worst_pct({"a": 0.2, "b": 1.5}), 1.5)
        self.assertEqual(chl.worst_pct({"a": 1.5, "b": 0.2}), 1.5)
        for bad in ({}, {"a": float("nan")}):
            with self.subTest(bad), self.assertRaises(ValueError):
                chl.worst_pct(bad)

    def test_bad_input_raises(self):
        t = np.arange(0, 1e-9, 1 * PS)
        y = pulse_rc(t, 20 * PS)
        with self.assertRaises(ValueError):
            chl.pulse_error_pct(t, y, t[:500], y[:500])          # transient outside the FFT span
        with self.assertRaises(ValueError):
            chl.pulse_error_pct(t, np.where(t > 5e-10, np.nan, y), t, y)
        with self.assertRaises(ValueError):
            chl.pulse_error_pct(t, np.zeros_like(t), t, y)       # no pulse
        with self.assertRaises(ValueError):
            chl.pulse_error_pct(t, y[:-1], t, y)

    def test_delay_of_a_known_peak(self):
        t = np.arange(0, 3e-9, 1 * PS)
        tp = 1234.3 * PS
        y = np.exp(-((t - tp) / (30 * PS)) ** 2)
        c = chl.pulse_corners()
        self.assertAlmostEqual(chl.pulse_delay(t, y), tp - (c[0] + c[3]) / 2, delta=0.01 * PS)


class LossReading(unittest.TestCase):
    def test_reads_the_echoed_figure(self):
        self.assertEqual(chl.read_loss("x\nloss_db = 16.0012\ndone\n"), 16.0012)
        self.assertEqual(chl.read_loss("loss_db = -0\n"), 0.0)

    def test_missing_garbled_or_gain_raises(self):
        for log in ("", "loss = 16\n", "loss_db = nan\n", "loss_db = 1.2.3\n", "loss_db = -3\n",
                    "loss_db = inf\n"):
            with self.subTest(log), self.assertRaises(SpiceError):
                chl.read_loss(log)

    def test_loss_at_needs_a_grid_point(self):
        f = np.array([0.0, 6.25e9, 12.5e9])
        self.assertAlmostEqual(chl.loss_at(f, np.array([1, 0.5, 0.1]), 6.25e9), 20 * math.log10(2), delta=1e-12)
        with self.assertRaises(ValueError):
            chl.loss_at(f, np.array([1, 0.5, 0.1]), 6.0e9)


class RunFolder(unittest.TestCase):
    """A temporary run folder for the ngspice runs of a test class."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.dir = Path(cls.tmp.name)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()


class NgspiceRuns(RunFolder):
    """The ac, sweep and transient decks on the two test channels of tests/cases."""

    def test_loss_of_a_6db_pad(self):
        loss = chl.loss_db("channel_attn6db", path=CASES / "channel_attn6db.sp", folder=self.dir)
        self.assertAlmostEqual(loss, 20 * math.log10(2), delta=1e-4)

    def test_loss_of_a_one_pole(self):
        loss = chl.loss_db("channel_delay_rc", path=CASES / "channel_delay_rc.sp", folder=self.dir)
        w = 2 * math.pi * chl.F_LOSS
        self.assertAlmostEqual(loss, 10 * math.log10(1 + (w * 20 * PS) ** 2), delta=1e-4)

    def test_loss_run_as_its_own_circuit_in_another_deck(self):
        net, ctl = chl.ac_lines("channel_attn6db", tag="lx", figure="pad_loss_db",
                                own_circuit=CASES / "channel_attn6db.sp")
        self.assertEqual(net, [])
        deck = "\n".join(["* a deck of its own: an RC that the transient needs",
                          "V1 a 0 pulse(0 1 10p 10p 10p 100p 200p)", "R1 a b 50", "C1 b 0 1p",
                          ".control"] + ctl + ["tran 1p 300p", "meas tran vb max v(b)", "echo deck done",
                                               ".endc", ".end"]) + "\n"
        from unmurk import ngspice
        log = ngspice.run(deck, self.dir, name="own_circuit", done_marker="deck done")
        self.assertAlmostEqual(chl.read_loss(log, "pad_loss_db"), 20 * math.log10(2), delta=1e-4)
        self.assertIn("vb", ngspice.measures(log, ["vb"]))

    def test_missing_netlist_raises(self):
        with self.assertRaises(SpiceError):
            chl.loss_db("channel_none", path=self.dir / "none.sp", folder=self.dir)

    def test_sweep_fft_and_transient_of_delay_rc(self):
        path = CASES / "channel_delay_rc.sp"
        f, s21 = chl.sweep("channel_delay_rc", fmax=200e9, df=1e9, path=path, folder=self.dir)
        want = np.exp(-2j * np.pi * f * 100 * PS) / (1 + 2j * np.pi * f * 20 * PS)
        self.assertEqual(f[0], 0.0)
        self.assertLess(np.max(np.abs(s21 - want)), 1e-4)
        t_f, y_f = chl.fft_pulse(f, s21 / 2, chl.pulse_spectrum(f), 0.5 * PS)
        exact = pulse_rc(t_f, 20 * PS, 100 * PS, amp=A / 2)
        self.assertLess(np.max(np.abs(y_f - exact)), 1e-3 * A)
        t_t, y_t = chl.tran_pulse("channel_delay_rc", 400 * PS, path=path, folder=self.dir, tmax=0.25 * PS)
        self.assertLess(np.max(np.abs(y_t - pulse_rc(t_t, 20 * PS, 100 * PS, amp=A / 2))), 1e-3 * A)
        self.assertLess(chl.pulse_error_pct(t_t, y_t, t_f, y_f), 0.5)


class BenchChannelNetlist(RunFolder):
    """A channel written by benches/channel.py, run in ngspice, against the script's ABCD."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        spec = importlib.util.spec_from_file_location(
            "bench_channel", Path(__file__).resolve().parents[1] / "benches" / "channel.py")
        cls.bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(cls.bench)

    def test_netlist_matches_its_abcd_model(self):
        b = self.bench
        v = b.ladder_values()
        length = 0.1                                  # m: short, so that the run is quick
        path = self.dir / "channel_8db.sp"
        b.write_netlist("channel_8db", length, path, v)
        text = path.read_text()
        lay = b.layout(v, length)
        self.assertIn(f"td={lay['td']:.6g} rel=10", text)
        self.assertEqual(text.count(".subckt ch8db_cell "), 1)
        f, s21 = chl.sweep("channel_8db", fmax=40e9, df=1e9, path=path, folder=self.dir)
        want = b.s_params(b.abcd_line(v, length, f[1:], "netlist"))[0]
        self.assertLess(np.max(np.abs(s21[1:] - want)), 1e-4)
        r_dc = v["rdc"] * length + b.CONNECTOR["r"] * b.CONNECTOR["sections"]
        self.assertAlmostEqual(s21[0].real, 50 / (50 + r_dc / 2), delta=1e-6)
        # the phase at 1 GHz is the trace's and the connector's time of flight (T line and
        # ladder together) to 3 %: a netlist without the T line's delay is two thirds short
        tof = lay["td"] + lay["t_lad"] + b.CONNECTOR["sections"] * b.CONNECTOR["td"]
        w = 2 * np.pi * f[1]
        self.assertLess(abs(np.angle(s21[1] * np.exp(1j * w * tof))), 0.03 * w * tof)


if __name__ == "__main__":
    unittest.main()
