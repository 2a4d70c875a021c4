"""Tests of the real-number lane (model/*.sv with rtl/*.sv) through scripts/unmurk/rnm.py.

The model is built once, in a temporary folder (about 15 s).  Parameter sets
are in tests/cases/ (written by scripts/unmurk/caseparams.py --model).

Known answers:
- The ideal set: one channel tap 0.5, one CTLE tap 1.0 at every code, linear
  large-signal tables (with capacitors, so the stepping runs: its large-
  signal error must cancel to rounding, the model being its taps), no noise.  The transmitter's +-0.8 V open circuit
  gives +-0.4 V at the CTLE output with the 25 ps linear edges, so at a mask
  m the eye is 1 - (25 / 80) x m / 0.4 UI wide: 0.98047 UI at 25 mV and
  0.84375 UI at 200 mV (a swing off by 2 gives 0.96094 / 0.6875 or
  0.99023 / 0.92188; an edge off by 2 moves them as much; a dt slip of one
  step moves the eye, not its width, and find_t0 follows it).  The single
  bit's pulse is flat from 25 ps to 80 ps: its cursor is the middle, 52.5 ps.
- A pure delay of D taps puts the cursor D x dt later, and the bulk delay adds
  on top; two files carry the delays 3, 7, 11 and 11, 7, 3 taps on the three
  channels, so a channel mixed up or a sign of the shift shows.
- Error slicers on the ideal waveform, noise off: each decision is the sign
  of the analytic waveform at the bit's data-clock instant plus the phase,
  less the threshold (err_a +V early, err_b -V late); with V = 0 and H = 33
  (41.25 ps from the centre, past the 40 ps to each zero crossing) err_a
  repeats the bit before and err_b the bit after, so the violations are the
  number of even bits that differ from their neighbours.
- Calibration: +12 mV planted on data_o (3 mV trim steps) is found with trim
  -4 on data_o and about 0 on the others.
- The large signal: with static clipping stages (params_clip) the output is
  the ideal waveform clipped at +-0.3 V at every code (a table twice off or a
  stage skipped gives 0.15 or 0.4 V); with tanh tables and capacitors
  (params_nl) the output less the ideal waveform is the large-signal error
  that modelparams.nl_run computes from the same pad voltage, at three codes
  (a boost or peak-width code decoded wrongly, a stage order swapped or a
  step of delay all show).
- A missing file and files with one fault each (nan, abc, a count short by one,
  two keys swapped, no end, a large-signal record short by one, a table not
  0 at its middle) stop the model with a non-zero exit and a message naming
  the file and the key.
"""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from unmurk import modelparams, rnm
from unmurk.bits import prbs7
from unmurk.eye import eye_scan, find_t0
from tests.tempdir import TempDirCase

CASES = Path(__file__).resolve().parent / "cases"
UI = 80e-12
DT = 2.5e-12
TE = 25e-12
EXE = None
_BUILD = None


def setUpModule():
    global EXE, _BUILD
    _BUILD = tempfile.TemporaryDirectory()
    EXE = rnm.build(Path(_BUILD.name) / "model")


def tearDownModule():
    if _BUILD is not None:
        _BUILD.cleanup()


def ideal_wave(bits_all, t):
    """The ideal set's CTLE output: 0.4 V x sum_j (2 b_j - 1) p_tx(t - j ui), bits from bit 0."""
    def r(x):
        return np.clip(x / TE, 0.0, 1.0)
    j = np.floor(t / UI).astype(int)
    y = np.zeros_like(t)
    for back in range(0, 3):          # a pulse spans ui + te < 2 ui
        jj = j - back
        ok = jj >= 0
        s = np.where(ok, 2.0 * bits_all[np.clip(jj, 0, None)] - 1.0, 0.0)
        tau = t - jj * UI
        y += s * (r(tau) - r(tau - UI))
    return 0.4 * y


class KnownEye(TempDirCase):
    def test_ideal_eye_width(self):
        r = rnm.sweep(EXE, CASES / "params_ideal.txt", 8, self.dir)
        for code in ((0, 0), (8, 3), (15, 7)):
            t, y, b, tfb, cur = r[code]
            k0 = int(round(tfb / UI))
            np.testing.assert_array_equal(b, prbs7(k0 + b.size)[k0:])
            self.assertAlmostEqual(float(np.max(y)), 0.4, places=6)
            self.assertAlmostEqual(float(np.min(y)), -0.4, places=6)
            self.assertAlmostEqual(cur, 52.5e-12, delta=1e-15)
            np.testing.assert_allclose(np.diff(t), DT, rtol=1e-9)
            al = find_t0(t, y, UI, b, tfb, 0.0, 0.9 * UI)
            for mask, want in ((0.025, 1 - (TE / UI) * 0.025 / 0.4), (0.2, 1 - (TE / UI) * 0.2 / 0.4)):
                w = eye_scan(t, y, UI, b, al.t0, mask).width
                self.assertAlmostEqual(w, want, delta=1e-3, msg=f"code {code}, mask {mask}")

    def test_ideal_waveform_matches_analytic(self):
        r = rnm.sweep(EXE, CASES / "params_ideal.txt", 12, self.dir, bits=64)
        t, y, b, tfb, cur = r[(4, 2)]
        allbits = prbs7(int(round(t[-1] / UI)) + 4)
        np.testing.assert_allclose(y, ideal_wave(allbits, t), atol=2e-6)


class LargeSignal(TempDirCase):
    def test_clipping_stages(self):
        r = rnm.sweep(EXE, CASES / "params_clip.txt", 8, self.dir, bits=64)
        for code in ((0, 0), (9, 0), (15, 7)):
            t, y, b, tfb, cur = r[code]
            allbits = prbs7(int(round(t[-1] / UI)) + 4)
            np.testing.assert_allclose(y, np.clip(ideal_wave(allbits, t), -0.3, 0.3), atol=2e-6)
            self.assertAlmostEqual(float(np.max(y)), 0.3, places=6)

    def test_dynamic_error_is_the_python_twins(self):
        p = modelparams.read_file(CASES / "params_nl.txt")
        st = modelparams.nl_stages_of(p)
        r = rnm.sweep(EXE, CASES / "params_nl.txt", 16, self.dir, bits=48)
        sizes = []
        for code in ((0, 0), (9, 3), (15, 7)):
            t, y, b, tfb, cur = r[code]
            allbits = prbs7(int(round(t[-1] / UI)) + 4)
            n = int(round(t[-1] / DT)) + 1
            pad = ideal_wave(allbits, DT * np.arange(n))
            err = modelparams.nl_run(pad, DT, st, *code) - modelparams.nl_run(pad, DT, st, *code, linear=True)
            k = np.round(t / DT).astype(int)
            got = y - ideal_wave(allbits, t)
            np.testing.assert_allclose(got, err[k], atol=2e-6, err_msg=f"code {code}")
            sizes.append(float(np.max(np.abs(got))))
        self.assertGreater(min(sizes), 0.005)                 # the error is there to be checked


class Cursor(TempDirCase):
    def test_delay_moves_cursor(self):
        base = 52.5e-12
        got = {}
        for name in ("a", "b"):
            for ch in (8, 12, 16):
                r = rnm.sweep(EXE, CASES / f"params_delay_{name}.txt", ch, self.dir, bits=32)
                curs = {r[(b, p)][4] for b in range(16) for p in range(8)}
                self.assertEqual(len(curs), 1, f"cursor differs between codes: {curs}")
                got[name, ch] = curs.pop()
        taps = {"a": {8: 3, 12: 7, 16: 11}, "b": {8: 11, 12: 7, 16: 3}}
        bulk = {8: 0.0, 12: 100e-12, 16: 0.0}
        for (name, ch), c in got.items():
            self.assertAlmostEqual(c, base + taps[name][ch] * DT + bulk[ch], delta=1e-15,
                                   msg=f"set {name}, channel {ch}")
        # both orders: a later by 8 taps on 16 dB, earlier by 8 on 8 dB
        self.assertAlmostEqual(got["a", 16] - got["b", 16], 8 * DT, delta=1e-15)
        self.assertAlmostEqual(got["a", 8] - got["b", 8], -8 * DT, delta=1e-15)


class Slicers(TempDirCase):
    def run_fixed(self, mask, trims=(0, 0, 0, 0), nbits=512, first=400, **kw):
        return rnm.fixed(EXE, CASES / "params_ideal.txt", 8, (3, 5), trims, mask, first, nbits,
                         False, self.dir, **kw)

    def test_data_decisions_are_the_bits(self):
        r = self.run_fixed((0, 0))
        np.testing.assert_array_equal(r["d"], r["bits"])
        np.testing.assert_array_equal(r["bits"], prbs7(400 + 512)[400:])
        self.assertEqual(r["violations"], 0)
        np.testing.assert_allclose(r["sample"] - r["launch"], 52.5e-12, atol=1e-16)

    def test_phase_past_the_crossing(self):
        for h, expect_zero in ((31, True), (33, False)):
            r = self.run_fixed((0, h))
            b = prbs7(400 + 512 + 1)
            k = np.arange(400, 912, 2)
            want = int(np.count_nonzero(b[k - 1] != b[k]) + np.count_nonzero(b[k + 1] != b[k]))
            self.assertEqual(r["violations"], 0 if expect_zero else want, f"H = {h}")
            ev = r["ea"] >= 0
            if not expect_zero:
                np.testing.assert_array_equal(r["ea"][ev], b[k - 1])   # early: the bit before
                np.testing.assert_array_equal(r["eb"][ev], b[k + 1])   # late: the bit after

    def test_error_slicers_against_analytic(self):
        # V = 20 (46 mV), H = 31 (38.75 ps): err_a at +46 mV early, err_b at -46 mV late; the
        # samples fall 1.25 ps past the zero crossing of an edge, at +-40 mV
        v, h = 20, 31
        r = self.run_fixed((v, h))
        thr = 2.3e-3 * v
        b = prbs7(400 + 512 + 4)
        ev = r["ea"] >= 0
        ts = r["sample"][ev]
        ya = ideal_wave(b, ts - h * UI / 64)
        yb = ideal_wave(b, ts + h * UI / 64)
        self.assertTrue(np.all(np.abs(ya - thr) > 1e-3) and np.all(np.abs(yb + thr) > 1e-3))
        np.testing.assert_array_equal(r["ea"][ev], (ya > thr).astype(np.int8))
        np.testing.assert_array_equal(r["eb"][ev], (yb > -thr).astype(np.int8))
        self.assertGreater(np.count_nonzero(r["ea"][ev] != r["d"][ev]), 0)
        self.assertGreater(np.count_nonzero(r["eb"][ev] != r["d"][ev]), 0)

    def test_trim_sign(self):
        # err_a at threshold 0, H = 31 (samples at +-40 mV on edges): trim +15 (+45 mV) turns the
        # rising edges' +40 mV into 0, trim -15 the falling edges' -40 mV into 1
        b = prbs7(400 + 512 + 4)
        got = {}
        for trim in (15, -15):
            r = self.run_fixed((0, 31), trims=(0, 0, trim, 0))
            ev = r["ea"] >= 0
            ya = ideal_wave(b, r["sample"][ev] - 31 * UI / 64)
            np.testing.assert_array_equal(r["ea"][ev], (ya > 3e-3 * trim).astype(np.int8),
                                          f"trim {trim}")
            np.testing.assert_array_equal(r["d"], r["bits"])
            got[trim] = r["violations"]
        k = np.arange(400, 912, 2)
        rising = int(np.count_nonzero((b[k - 1] == 0) & (b[k] == 1)))
        falling = int(np.count_nonzero((b[k - 1] == 1) & (b[k] == 0)))
        self.assertEqual(got[15], rising)
        self.assertEqual(got[-15], falling)
        self.assertNotEqual(rising, falling)

    def test_flip_and_pattern(self):
        r = self.run_fixed((0, 0), flip_bit=600)
        ref = prbs7(912)[400:]
        diff = np.flatnonzero(r["bits"] != ref)
        np.testing.assert_array_equal(diff, [200])
        np.testing.assert_array_equal(r["d"], r["bits"])
        r = self.run_fixed((0, 0), tx_mode=1)
        s = r["bits"].astype(int)
        # PRBS9 obeys s[n] = s[n-9] ^ s[n-5] and not PRBS7's s[n] = s[n-7] ^ s[n-6]
        self.assertTrue(np.all(s[9:] == (s[:-9] ^ s[4:-5])))
        self.assertGreater(np.count_nonzero(s[7:] != (s[:-7] ^ s[1:-6])), 100)


class ThresholdSettling(TempDirCase):
    def test_the_dac_settles_with_its_time_constant(self):
        # params_settle: 12.5 mV a code, thr_tau_s 5 ns; err_a at +48 codes (+0.6 V), err_b at -0.6 V,
        # on the ideal +-0.4 V data.  Rising from code 0 at the start, the DAC passes 0.4 V at
        # tau ln(0.6 / 0.2) = 5.49 ns: err_a reads every one as 1 before, 0 after (err_b every
        # zero as 0, then 1).  The DAC's start is the first word-clock slot of the codes, within
        # +-0.32 ns of time 0, and the even bits are 0.16 ns apart.
        r = rnm.fixed(EXE, CASES / "params_settle.txt", 8, (3, 5), (0, 0, 0, 0), (48, 0), 0, 200,
                      False, self.dir)
        np.testing.assert_array_equal(r["d"], r["bits"])
        t_star = 5e-9 * np.log(3.0)
        ev = r["ea"] >= 0
        t, b = r["sample"][ev], r["bits"][ev]
        for dec, ones, before, after in ((r["ea"][ev], True, 1, 0), (r["eb"][ev], False, 0, 1)):
            sel = (b == 1) if ones else (b == 0)
            tt, dd = t[sel], dec[sel]
            self.assertTrue(np.all(dd[tt < t_star - 0.5e-9] == before))
            self.assertTrue(np.all(dd[tt > t_star + 0.5e-9] == after))
            last_before = tt[dd == before].max()
            first_after = tt[dd == after].min()
            # the switch lies between the two decisions, itself within 0.32 ns of t_star
            self.assertLess(last_before, first_after)
            self.assertLess(first_after - last_before, 1.5e-9)
            self.assertLessEqual(last_before, t_star + 0.33e-9)
            self.assertGreaterEqual(first_after, t_star - 0.33e-9)
        self.assertGreater(r["violations"], 50)


def phi(x):
    """The standard normal distribution function."""
    from math import erf, sqrt
    return 0.5 * (1.0 + erf(x / sqrt(2.0)))


class NoiseJitter(TempDirCase):
    def test_noise_error_rates(self):
        # data trips at +93 mV (trim +31), y = +-0.4 V at the data clock, 0.2 V rms:
        # P(0 | 1) = phi((0.093 - 0.4) / 0.2) = 0.062, P(1 | 0) = phi((-0.4 - 0.093) / 0.2) = 0.0068
        r = rnm.fixed(EXE, CASES / "params_noise.txt", 8, (0, 0), (31, 31, 0, 0), (0, 0), 1000,
                      8192, True, self.dir, seed=5)
        b, d = r["bits"], r["d"]
        ones, zeros = int(np.sum(b == 1)), int(np.sum(b == 0))
        e1 = np.count_nonzero((b == 1) & (d == 0))
        e0 = np.count_nonzero((b == 0) & (d == 1))
        self.assertAlmostEqual(e1 / ones, phi((0.093 - 0.4) / 0.2), delta=0.25 * phi(-1.535))
        self.assertAlmostEqual(e0 / zeros, phi((-0.4 - 0.093) / 0.2), delta=0.5 * phi(-2.465))
        # noise off: none
        r = rnm.fixed(EXE, CASES / "params_noise.txt", 8, (0, 0), (31, 31, 0, 0), (0, 0), 1000,
                      1024, False, self.dir)
        np.testing.assert_array_equal(r["d"], r["bits"])

    def test_seed_repeats(self):
        def run(seed):
            return rnm.fixed(EXE, CASES / "params_noise.txt", 8, (0, 0), (31, 31, 0, 0), (0, 0),
                             1000, 2048, True, self.dir, seed=seed)["d"]
        a, b, c = run(11), run(11), run(12)
        np.testing.assert_array_equal(a, b)
        self.assertGreater(np.count_nonzero(a != c), 10)

    def test_jitter_error_rate(self):
        # err_a at H = 40: 50 ps early, 10 ps before the edge's zero crossing; 10 ps rms of
        # jitter: on an edge err_a takes the bit before with P = phi(10 / 10) = 0.84
        r = rnm.fixed(EXE, CASES / "params_jitter.txt", 8, (0, 0), (0, 0, 0, 0), (0, 40), 1000,
                      8192, True, self.dir, seed=7)
        b = prbs7(1000 + 8192 + 2)
        k = np.arange(1000, 1000 + 8192, 2)
        edge = b[k - 1] != b[k]
        ev = r["ea"] >= 0
        wrong = r["ea"][ev][edge] != b[k][edge]
        self.assertAlmostEqual(float(np.mean(wrong)), phi(1.0), delta=0.04)
        self.assertEqual(np.count_nonzero(r["ea"][ev][~edge] != b[k][~edge]), 0)
        self.assertLessEqual(np.count_nonzero(r["d"] != r["bits"]), 2)   # 40 ps of margin: phi(-4)


class Calibration(TempDirCase):
    def test_planted_offset_found(self):
        r = rnm.train(EXE, CASES / "params_offset.txt", 8, self.dir, seed=3, max_bits=2_000_000,
                      mission_bits=20_000)
        de, do, ea, eb = r["trims"]
        self.assertIn(do, (-5, -4, -3), f"trims {r['trims']}")
        for name, t in (("de", de), ("ea", ea), ("eb", eb)):
            self.assertLessEqual(abs(t), 1, f"{name}: trims {r['trims']}")
        self.assertEqual(r["trim_flags"], 0)
        self.assertTrue(any(row["kind"] == "meas" for row in r["rows"]))


class Train(TempDirCase):
    def test_train_locks(self):
        r = rnm.train(EXE, CASES / "params_logic.txt", 12, self.dir, seed=1)
        self.assertEqual((r["status"], r["state"], r["lock"], r["done"]), (4, 4, 1, 1))
        self.assertEqual(r["prbs_err"], 0)
        self.assertGreaterEqual(r["mission_bits"], 100_000)
        self.assertGreater(r["train_cycles"], 0)
        self.assertEqual(r["train_bits"], 16 * r["train_cycles"])
        self.assertLess(r["cpu_s"], 30.0)
        kinds = {row["kind"] for row in r["rows"]}
        self.assertEqual(kinds, {"state", "meas"})


    def test_apb_writes_after_reset(self):
        # FORCE_CTLE = boost 5, peak width 3; CTRL = start | auto_start | force_ctle
        r = rnm.train(EXE, CASES / "params_logic.txt", 12, self.dir, writes=[(0x10, 0x35), (0x00, 0x07)],
                      max_bits=1_000_000, mission_bits=1000)
        self.assertEqual((r["boost"], r["pw"]), (5, 3))


class BadParams(TempDirCase):
    def run_exe(self, params):
        out = self.dir / "o.txt"
        return subprocess.run([str(EXE), f"+params={params}", "+mode=sweep", "+channel=8",
                               f"+out={out}"], capture_output=True, text=True, cwd=self.dir)

    def test_each_fault_stops_the_model(self):
        cases = {"params_bad_nan": "tx_swing_v", "params_bad_abc": "ch12_taps",
                 "params_bad_count": "ctle_noise_v", "params_bad_order": "ui_s",
                 "params_bad_noend": "end", "params_bad_nlcount": "ctle_s1_net",
                 "params_bad_nlmid": "ctle_s2_fb_a", "params_bad_tau": "thr_tau_s"}
        for name, key in cases.items():
            path = (CASES / f"{name}.txt").resolve()
            r = self.run_exe(path)
            msg = r.stdout + r.stderr
            self.assertNotEqual(r.returncode, 0, name)
            self.assertIn(str(path), msg, name)
            self.assertIn(f"key '{key}'", msg, name)
            self.assertFalse((self.dir / "o.txt").exists(), name)

    def test_missing_file(self):
        path = self.dir / "no_such_params.txt"
        r = self.run_exe(path)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn(str(path), r.stdout + r.stderr)
        with self.assertRaises(RuntimeError):
            rnm.sweep(EXE, path, 8, self.dir)

    def test_the_good_file_runs(self):
        r = self.run_exe((CASES / "params_ideal.txt").resolve())
        self.assertEqual(r.returncode, 0, r.stdout + r.stderr)

    def test_nonzero_exit_raises(self):
        with self.assertRaises(RuntimeError) as cm:
            rnm.sweep(EXE, CASES / "params_bad_nan.txt", 8, self.dir)
        self.assertIn("tx_swing_v", str(cm.exception))


class Readers(TempDirCase):
    def write(self, text):
        p = self.dir / "f.txt"
        p.write_text(text)
        return p

    def test_trace(self):
        good = ("unmurk_trace 1\nparams x\nchannel 8\nmeas_rows 1\n# kind ...\n"
                "state 10 1 1 8 4 0 0 0 -1\nmeas 20 2 2 8 4 11 32 0 258\nend\n")
        rows = rnm.read_trace(self.write(good))
        self.assertEqual([r["kind"] for r in rows], ["state", "meas"])
        self.assertEqual(rows[1]["count"], 258)
        self.assertEqual(rows[1]["h"], 32)
        for bad in (good.replace("meas 20 2 2 8 4 11 32 0 258", "meas 20 2 2 8 4 11 32 0"),
                    good.replace("258", "2x8"),
                    good.replace("\nend\n", "\n"),
                    good.replace("unmurk_trace 1", "unmurk_trace 2")):
            with self.assertRaises(ValueError):
                rnm.read_trace(self.write(bad))
        with self.assertRaises(ValueError):
            rnm.read_trace(self.dir / "missing.txt")

    def test_sweep_file(self):
        r = rnm.sweep(EXE, CASES / "params_ideal.txt", 8, self.dir, bits=32)
        self.assertEqual(sorted(r), [(b, p) for b in range(16) for p in range(8)])
        self.assertGreater(r.cpu_s, 0.0)
        lines = (self.dir / "sweep.txt").read_text().splitlines()
        self.assertEqual(len(rnm.read_sweep(self.write("\n".join(lines) + "\n"))), 128)
        last = lines[-2].split()
        bad = {
            "cut": lines[:-3] + [],                                        # codes and end lost
            "short": lines[:-2] + [" ".join(last[:-1]), "end"],            # one sample fewer
            "garbled": lines[:-2] + [" ".join(last[:-1] + ["0.1x"]), "end"],
            "nan": lines[:-2] + [" ".join(last[:-1] + ["nan"]), "end"],
            "order": lines[:-3] + [lines[-2], lines[-3], "end"],           # codes swapped
            "no_bits": [ln for ln in lines if not ln.startswith("bits ")],
        }
        for name, ls in bad.items():
            with self.assertRaises(ValueError, msg=name):
                rnm.read_sweep(self.write("\n".join(ls) + "\n"))

    def test_fixed_file(self):
        rnm.fixed(EXE, CASES / "params_ideal.txt", 8, (0, 0), (0, 0, 0, 0), (0, 0), 100, 16,
                  False, self.dir)
        lines = (self.dir / "fixed.txt").read_text().splitlines()
        r = rnm.read_fixed(self.write("\n".join(lines) + "\n"))
        self.assertEqual(r["bits"].size, 16)
        rows = [i for i, ln in enumerate(lines) if ln.startswith("bit ")]
        for name, ls in {"row_lost": lines[:rows[3]] + lines[rows[3] + 1:],
                         "row_garbled": lines[:rows[3]] + [lines[rows[3]] + " 9"] + lines[rows[3] + 1:],
                         "no_end": lines[:-1],
                         "no_violations": [ln for ln in lines if not ln.startswith("violations")]}.items():
            with self.assertRaises(ValueError, msg=name):
                rnm.read_fixed(self.write("\n".join(ls) + "\n"))

    def test_summary_file(self):
        good = ("unmurk_train 1\nstatus 4\nstate 4\nlock 1\ndone 1\nboost 8\npw 4\nh 20\nv 11\n"
                "train_cycles 100\ntrain_bits 1600\nprbs_err 0\nmission_bits 5\nbits 9\n"
                "bits_at_done 4\neom_count 0\nid 1431109633\nmeas_rows 1\ntrim_flags 0\nseed 1\n"
                "latency_words 5\ntap 0\ndfe_mode 0\ndfe_cfg -1\ntrims 1 -2 3 -4\nend\n")
        r = rnm.read_summary(self.write(good))
        self.assertEqual(r["trims"], [1, -2, 3, -4])
        self.assertAlmostEqual(r["train_us"], 0.128)
        for bad in (good.replace("trims 1 -2 3 -4", "trims 1 -2 3"), good.replace("pw 4\n", ""),
                    good.replace("status 4", "status four"), good.replace("\nend\n", "\n")):
            with self.assertRaises(ValueError):
                rnm.read_summary(self.write(bad))


if __name__ == "__main__":
    unittest.main()
