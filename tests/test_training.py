"""Tests of scripts/unmurk/training.py: the parameter reader, the sweep's pick, the gap and the
1e-12 estimates, each on inputs with a known answer."""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import unittest

import numpy as np

from unmurk import caseparams, training
from unmurk.bits import prbs7
from unmurk.eye import Eye
from tests.tempdir import TempDirCase
from tests.test_eye import nrz

UI = 80e-12


def eye(w):
    return Eye(w, 0.0, 0.0, 0.0)


class ReadParams(TempDirCase):
    def setUp(self):
        super().setUp()
        self.p = caseparams.synthetic(provenance="tests/test_training.py")
        self.path = caseparams.write(self.dir / "p.txt", self.p, short_tables=False)
        self.text = self.path.read_text()

    def test_round_trip(self):
        r = training.read_params(self.path)
        self.assertEqual(r["provenance"], "tests/test_training.py")
        self.assertEqual(r["dt_s"], self.p["dt_s"])
        self.assertEqual(len(r["ctle_h"]), 128)
        b, pw, g = self.p["ctle_h"][8 * 5 + 3]
        self.assertEqual((b, pw), (5, 3))
        np.testing.assert_allclose(r["ctle_h"][(5, 3)], g, rtol=1e-6)
        np.testing.assert_allclose(r["ch16_taps"], self.p["ch16_taps"], rtol=1e-6)
        self.assertEqual(r["sl_trim_trip_v"].size, 63)

    def bad(self, text, word):
        f = self.dir / "bad.txt"
        f.write_text(text)
        with self.assertRaises(ValueError) as c:
            training.read_params(f)
        self.assertIn("bad.txt", str(c.exception))
        if word:
            self.assertIn(word, str(c.exception))

    def test_garbled_files_raise_naming_file_and_key(self):
        t = self.text
        self.bad(t.replace("clk_rj_s 4e-13", "clk_rj_s nan"), "clk_rj_s")
        self.bad(t.replace("clk_rj_s 4e-13", "clk_rj_s abc"), "clk_rj_s")
        self.bad(t.replace("sl_offset_v 4 ", "sl_offset_v 3 "), None)   # the reader stops at the next key
        self.bad(t.replace("sl_sens_v", "sl_sensitivity_v"), "sl_sens_v")
        self.bad(t[:t.index("noise_seed")], "noise_seed")
        self.bad(t.replace("\n0 1 ", "\n0 2 ", 1), None)

    def test_missing_file_raises(self):
        with self.assertRaises(ValueError) as c:
            training.read_params(self.dir / "none.txt")
        self.assertIn("none.txt", str(c.exception))


class Pick(unittest.TestCase):
    def test_best_code_and_tie_to_lower_boost(self):
        w = {(3, 1): eye(0.5), (4, 0): eye(0.7), (2, 5): eye(0.7), (9, 0): eye(0.6)}
        self.assertEqual(training.best_code(w), ((2, 5), 0.7))

    def test_gap_in_both_orders(self):
        w = {(1, 0): eye(0.40), (2, 0): eye(0.62)}
        locked = dict(status=4, boost=1, pw=0)
        self.assertAlmostEqual(training.adapt_gap(w, locked)[0], 0.22)
        w = {(1, 0): eye(0.62), (2, 0): eye(0.40)}
        self.assertAlmostEqual(training.adapt_gap(w, locked)[0], 0.0)

    def test_no_lock_adapts_nothing(self):
        w = {(1, 0): eye(0.62), (2, 0): eye(0.40)}
        gap, adapted, code, best = training.adapt_gap(w, dict(status=9, boost=1, pw=0))
        self.assertEqual((gap, adapted, code), (0.62, 0.0, (1, 0)))


class Margins(unittest.TestCase):
    # NRZ of +-A with linear edges of TR centred on the UI boundaries: at a mask m
    # each crossing closes TR m / A of the UI; at mid-UI the inner height is 2A.
    A, TR = 0.2, 20e-12

    def entry(self, bits, cursor=0.5 * UI):
        t_first = 1e-9
        t, v = nrz(bits, t_first - UI, amp=self.A, tr_rise=self.TR, tr_fall=self.TR)
        # bits[0] of nrz is one bit before the measured ones: launch of measured bit 0 at t_first
        return (t, v, bits[1:-1], t_first + cursor - 0.5 * UI, cursor)

    def test_known_margins(self):
        bits = prbs7(130)
        sv, st = 1e-3, 0.5e-12
        w, h = training.margins_1e12(self.entry(bits), sv, st)
        q = training.Q_1E12
        self.assertAlmostEqual(w, 1 - self.TR * q * sv / self.A / UI - 2 * q * st / UI, delta=2e-4)
        self.assertAlmostEqual(h, 2 * self.A - 2 * q * sv, delta=1e-6)

    def test_noise_and_jitter_scale(self):
        bits = prbs7(130)
        w1, h1 = training.margins_1e12(self.entry(bits), 1e-3, 0.5e-12)
        w2, h2 = training.margins_1e12(self.entry(bits), 2e-3, 1.0e-12)
        q = training.Q_1E12
        self.assertAlmostEqual(w1 - w2, self.TR * q * 1e-3 / self.A / UI + 2 * q * 0.5e-12 / UI,
                               delta=2e-4)
        self.assertAlmostEqual(h1 - h2, 2 * q * 1e-3, delta=1e-6)

    def test_jitter_into_the_edge_lowers_the_height(self):
        # A clock 0.25 UI late of mid-bit samples 10 ps before the next edge starts (an
        # edge of 20 ps centred on the boundary); jitter of q sigma_t = 12 ps then samples
        # 2 ps into it, where the level is A (1 - 2 x 2/20).
        bits = prbs7(130)
        q = training.Q_1E12
        e = self.entry(bits, cursor=0.75 * UI)
        e = (e[0], e[1], e[2], e[3] - 0.25 * UI, e[4])   # the eye stays where it is; only the clock moves
        _, h = training.margins_1e12(e, 0.0, 12e-12 / q)
        self.assertAlmostEqual(h, 2 * self.A * (1 - 0.2), delta=1e-4)
        _, h0 = training.margins_1e12(e, 0.0, 9e-12 / q)  # still on the flat top
        self.assertAlmostEqual(h0, 2 * self.A, delta=1e-6)

    def test_bad_noise_raises(self):
        bits = prbs7(130)
        for sv, st in ((float("nan"), 0.0), (-1e-3, 0.0), (1e-3, -1e-12)):
            with self.assertRaises(ValueError):
                training.margins_1e12(self.entry(bits), sv, st)


class Pulse(unittest.TestCase):
    def test_ideal_path_gives_the_bit_and_its_delay(self):
        p = caseparams.synthetic()
        r = {k: (np.asarray(v) if k.endswith("_taps") else v) for k, v in p.items()}
        dt = r["dt_s"]
        r["ch16_taps"] = np.array([0.0, 0.0, 1.0])                # two steps of delay, gain 1
        r["ch16_delay_s"] = 1e-9
        r["ctle_delay_s"] = 20e-12
        r["ctle_h"] = {(b, pw): np.array([0.5]) for b in range(16) for pw in range(8)}
        t, y = training.pulse(r, 16, (3, 2))
        self.assertAlmostEqual(y.max(), 0.5)
        t_on = t[np.flatnonzero(y >= 0.5 - 1e-12)]
        self.assertAlmostEqual(t_on[0], 1e-9 + 20e-12 + 2 * dt + r["tx_edge_s"], delta=dt)
        self.assertAlmostEqual(t_on[-1], 1e-9 + 20e-12 + 2 * dt + UI, delta=dt)



class InputsKey(TempDirCase):
    """The shared block runs' key: the same for netlists that differ only in comments,
    different for a changed device line or corner."""

    def key(self, text, corner="tt"):
        import os
        net = self.dir / "cells.spice"
        net.write_text(text)
        old = {k: os.environ.get(k) for k in ("SIGNOFF_NETLIST", "SIGNOFF_CORNER")}
        os.environ["SIGNOFF_NETLIST"] = str(net)
        os.environ["SIGNOFF_CORNER"] = corner
        try:
            return training.inputs_key(corner)
        finally:
            for k, v in old.items():
                if v is None:
                    os.environ.pop(k, None)
                else:
                    os.environ[k] = v

    def test_comments_do_not_count(self):
        a = self.key("* The cells of bench lane\n.subckt x a b\nR1 a b 1k\n.ends\n")
        b = self.key("* The cells of bench model\n.subckt x a b\nR1 a b 1k\n.ends\n")
        self.assertEqual(a, b)

    def test_a_device_or_corner_counts(self):
        a = self.key(".subckt x a b\nR1 a b 1k\n.ends\n")
        self.assertNotEqual(a, self.key(".subckt x a b\nR1 a b 2k\n.ends\n"))
        self.assertNotEqual(a, self.key(".subckt x a b\nR1 a b 1k\n.ends\n", corner="ss"))


class SharedTraining(TempDirCase):
    """Under signoff two benches of one run that train on the same executable, parameters,
    channel and seed share one training run; another seed or parameter file trains again;
    by hand every call trains."""

    def setUp(self):
        super().setUp()
        import os
        from unmurk import rnm
        self.rnm, self.calls = rnm, []
        self.saved = (rnm.train, rnm.read_summary, rnm.read_trace, os.environ.get("SIGNOFF_DIR"))
        self.exe = self.dir / "exe"
        self.exe.write_bytes(b"model")
        self.params = self.dir / "params.txt"
        self.params.write_text("params a\n")

        def fake_train(exe, params, channel, folder, seed=1):
            folder = pathlib.Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "train_summary.txt").write_text(f"boost {channel + seed}\n")
            (folder / "train_trace.txt").write_text("trace\n")
            self.calls.append((channel, seed, str(folder)))
            return {"boost": channel + seed, "cpu_s": 12.5, "wall_s": 13.0}

        rnm.train = fake_train
        rnm.read_summary = lambda f: {"boost": int(pathlib.Path(f).read_text().split()[1])}
        rnm.read_trace = lambda f: pathlib.Path(f).read_text().split()

    def tearDown(self):
        import os
        rnm = self.rnm
        rnm.train, rnm.read_summary, rnm.read_trace, old = self.saved
        if old is None:
            os.environ.pop("SIGNOFF_DIR", None)
        else:
            os.environ["SIGNOFF_DIR"] = old
        super().tearDown()

    def under_signoff(self, bench):
        import os
        d = self.dir / "run" / "spec" / bench / "tt"
        d.mkdir(parents=True, exist_ok=True)
        os.environ["SIGNOFF_DIR"] = str(d)
        return d

    def test_second_bench_takes_the_first_run(self):
        self.under_signoff("model")
        a = training.train_shared(self.exe, self.params, 16, self.dir / "a", "model:tt", seed=1)
        self.under_signoff("lane")
        b = training.train_shared(self.exe, self.params, 16, self.dir / "b", "lane:tt", seed=1)
        self.assertEqual(len(self.calls), 1)
        self.assertEqual((a["boost"], b["boost"]), (17, 17))
        self.assertEqual((a["cpu_s"], b["cpu_s"]), (12.5, 0.0))
        self.assertEqual(b["shared_from"], "model:tt")
        self.assertEqual(b["rows"], ["trace"])
        self.assertTrue((self.dir / "b" / "train_trace.txt").is_file())

    def test_other_seed_channel_or_parameters_train_again(self):
        self.under_signoff("model")
        training.train_shared(self.exe, self.params, 16, self.dir / "a", "model:tt", seed=1)
        training.train_shared(self.exe, self.params, 16, self.dir / "b", "model:tt", seed=2)
        training.train_shared(self.exe, self.params, 12, self.dir / "c", "model:tt", seed=1)
        self.params.write_text("params b\n")
        training.train_shared(self.exe, self.params, 16, self.dir / "d", "model:tt", seed=1)
        self.assertEqual(len(self.calls), 4)

    def test_by_hand_every_call_trains(self):
        import os
        os.environ.pop("SIGNOFF_DIR", None)
        training.train_shared(self.exe, self.params, 16, self.dir / "a", "model:tt", seed=1)
        r = training.train_shared(self.exe, self.params, 16, self.dir / "b", "lane:tt", seed=1)
        self.assertEqual(len(self.calls), 2)
        self.assertIsNone(r["shared_from"])


if __name__ == "__main__":
    unittest.main()
