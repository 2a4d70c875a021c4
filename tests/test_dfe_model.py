"""Tests of the model's DFE tap (model/lane_model.sv with the parameter file's DFE record).

The model is built once, in a temporary folder.  The parameter files are the ideal set of
tests/cases/ (params_ideal: the CTLE output is the transmitter's +-0.4 V with 25 ps linear
edges, the cursor 52.5 ps after each launch, no noise) with a DFE record added here
(modelparams.with_dfe): dfe_tap_v = 20 mV a code (code 15 = 0.3 V, code 25 = 0.5 V), so
that the tap's effect on decisions of +-0.4 V is plain.

Known answers (noise off):
- err_a at +V = 63 codes (0.1449 V), H = 0, tap code 15 (0.3 V): its trip point is
  0.1449 + 0.3 (2 prev - 1), +0.4449 V after a 1 and -0.1551 V after a 0, so err_a reads 1
  only on a 1 after a 0 (a rising edge); with the sign of the tap swapped it would read 1
  only on a 1 after a 1.  The data slicers (trip +-0.3 V) still read every bit.
- Tap code 25 (0.5 V, more than the 0.4 V swing): each data decision is the inverse of the
  one before, whatever is sent.
- Settling: err_a at H = 24 phase codes early (30 ps before the data clock, 50 ps after the
  previous bit's data instant), V = 0, tap code 18 (0.36 V): with dfe_settle_s = 60 ps it
  sees the tap that the other half still holds, of bit k - 3, with 40 ps that of the previous
  bit (k - 1); the
  sample of the ideal waveform there is 0.4 (0.1 s[k-1] + 0.9 s[k]) (s = 2 b - 1), +-0.32 V
  after a change, which the tap's sign decides.
- Tap code 0 (0 V) with the record: the decisions of a run with noise on are those of the
  file without the record, bit for bit (no draw added).
- A nonzero tap code with a file that has no record, a tap needing the decision before bit
  0, and garbled records (a count short by one, NaN, a negative settling, dfe_settle_s
  missing) stop the model with a non-zero exit naming the cause.
"""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import json
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from unmurk import modelparams, rnm
from unmurk.bits import prbs7
from tests.tempdir import TempDirCase
from tests.test_rnm import ideal_wave

CASES = Path(__file__).resolve().parent / "cases"
UI = 80e-12
EXE = None
_BUILD = None


def setUpModule():
    global EXE, _BUILD
    _BUILD = tempfile.TemporaryDirectory()
    EXE = rnm.build(Path(_BUILD.name) / "model")


def tearDownModule():
    if _BUILD is not None:
        _BUILD.cleanup()


def record(step_v=20e-3, settle_s=60e-12):
    return {"dfe_tap_v": [step_v * c for c in range(32)], "dfe_settle_s": settle_s}


class DfeCase(TempDirCase):
    def params(self, base="params_ideal.txt", **kw):
        p = modelparams.with_dfe(modelparams.read_file(CASES / base), record(**kw))
        path = self.dir / f"dfe_{len(list(self.dir.glob('dfe_*.txt')))}.txt"
        return modelparams.write_file(path, p)

    def fixed(self, params, mask, tap, first=400, nbits=512, noise=False, **kw):
        return rnm.fixed(EXE, params, 8, (3, 5), (0, 0, 0, 0), mask, first, nbits, noise,
                         self.dir / "run", tap=tap, **kw)


class TapSign(DfeCase):
    def test_error_slicer_sees_the_tap_with_its_sign(self):
        r = self.fixed(self.params(), (63, 0), 15)
        self.assertEqual(r["tap"], 15)
        np.testing.assert_array_equal(r["d"], r["bits"])
        b = prbs7(400 + 512)
        k = np.arange(400, 912, 2)
        ev = r["ea"] >= 0
        rising = ((b[k] == 1) & (b[k - 1] == 0)).astype(np.int8)
        steady = ((b[k] == 1) & (b[k - 1] == 1)).astype(np.int8)
        np.testing.assert_array_equal(r["ea"][ev], rising)
        self.assertGreater(np.count_nonzero(rising != steady), 50)
        # without the tap err_a at +0.1449 V reads every 1
        r0 = self.fixed(self.params(), (63, 0), 0)
        np.testing.assert_array_equal(r0["ea"][ev], b[k])

    def test_tap_past_the_swing_inverts_the_decision_before(self):
        r = self.fixed(self.params(), (0, 0), 25)
        d = r["d"].astype(int)
        np.testing.assert_array_equal(d[1:], 1 - d[:-1])
        self.assertGreater(np.count_nonzero(r["bits"][1:] == r["bits"][:-1]), 100)


class Settling(DfeCase):
    def test_early_error_phase_sees_the_decision_before(self):
        b = prbs7(400 + 512 + 4)
        k = np.arange(400, 912, 2)
        got = {}
        for settle, back in ((60e-12, 3), (40e-12, 1)):
            r = self.fixed(self.params(settle_s=settle), (0, 24), 18)
            np.testing.assert_array_equal(r["d"], r["bits"])
            ev = r["ea"] >= 0
            ts = r["sample"][ev] - 24 * UI / 64
            y = ideal_wave(b, ts)
            trip = 0.36 * (2.0 * b[k - back] - 1.0)
            self.assertTrue(np.all(np.abs(y - trip) > 1e-3))
            np.testing.assert_array_equal(r["ea"][ev], (y > trip).astype(np.int8), f"settle {settle}")
            got[settle] = r["ea"][ev]
        self.assertGreater(np.count_nonzero(got[60e-12] != got[40e-12]), 5)


class CtleOnlyUnchanged(DfeCase):
    def test_tap_zero_is_the_file_without_the_record(self):
        base = CASES / "params_noise.txt"
        a = rnm.fixed(EXE, base, 8, (0, 0), (0, 0, 0, 0), (10, 20), 400, 512, True, self.dir / "a",
                      seed=5)
        b = rnm.fixed(EXE, self.params("params_noise.txt", step_v=1e-3), 8, (0, 0), (0, 0, 0, 0),
                      (10, 20), 400, 512, True, self.dir / "b", seed=5)
        for key in ("d", "ea", "eb"):
            np.testing.assert_array_equal(a[key], b[key], key)
        self.assertGreater(np.count_nonzero(a["d"] != a["bits"]), 3)    # the noise is on


class Stops(DfeCase):
    def test_nonzero_tap_without_a_record(self):
        with self.assertRaises(rnm.ModelError) as c:
            self.fixed(CASES / "params_ideal.txt", (0, 0), 3)
        self.assertIn("no DFE record", str(c.exception))

    def test_tap_before_bit_0(self):
        with self.assertRaises(rnm.ModelError) as c:
            self.fixed(self.params(), (0, 0), 3, tap_word=0)
        self.assertIn("bit 0", str(c.exception))

    def test_garbled_records(self):
        good = self.params().read_text()
        line = next(ln for ln in good.splitlines() if ln.startswith("dfe_tap_v"))
        w = line.split()
        bad = {
            "short": good.replace(line, " ".join(w[:-1])),
            "nan": good.replace(line, " ".join(w[:5] + ["nan"] + w[6:])),
            "settle": good.replace("dfe_settle_s 6e-11", "dfe_settle_s -6e-11"),
            "no_settle": good.replace("dfe_settle_s 6e-11\n", ""),
        }
        self.assertIn("dfe_settle_s 6e-11\n", good)
        for name, text in bad.items():
            f = self.dir / f"bad_{name}.txt"
            f.write_text(text)
            r = subprocess.run([str(EXE), f"+params={f}", "+mode=sweep", "+channel=8",
                                f"+out={self.dir / 'o.txt'}", "+bits=16"], capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0, name)
            self.assertIn("dfe_", r.stdout + r.stderr, name)
            with self.assertRaises(modelparams.ParamsError, msg=name):
                modelparams.read_file(f)


class TrainForced(DfeCase):
    def test_forced_tap_reaches_tap_o(self):
        r = rnm.train(EXE, self.params("params_logic.txt", step_v=1e-3), 12, self.dir, seed=1,
                      dfe=("forced", 7), max_bits=1_000_000, mission_bits=1000)
        self.assertEqual((r["tap"], r["dfe_mode"]), (7, 2))
        self.assertEqual(r["dfe_cfg"] & 0x3, 2)
        self.assertEqual((r["dfe_cfg"] >> 8) & 0x1F, 7)
        with self.assertRaises(ValueError):
            rnm.train(EXE, CASES / "params_logic.txt", 12, self.dir, dfe=("forced", 32))


class Record(unittest.TestCase):
    def test_synthetic_file_is_its_generator(self):
        f = CASES / "dfe_record_synthetic.json"
        self.assertEqual(json.loads(f.read_text()), json.loads(json.dumps(modelparams.synthetic_dfe_record())))
        rec = modelparams.read_dfe_record(f)
        self.assertAlmostEqual(rec["dfe_tap_v"][31], 0.062)

    def test_garbled_record_refused(self):
        good = record()
        for name, rec in {"short": dict(good, dfe_tap_v=good["dfe_tap_v"][:31]),
                          "nan": dict(good, dfe_tap_v=[float("nan")] + good["dfe_tap_v"][1:]),
                          "negative settle": dict(good, dfe_settle_s=-1e-12),
                          "no settle": {"dfe_tap_v": good["dfe_tap_v"]},
                          "not a dict": [1, 2]}.items():
            with self.subTest(name), self.assertRaises(modelparams.ParamsError):
                modelparams.check_dfe_record(rec)

    def test_block_runs_refuse_a_garbled_record_before_any_run(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(modelparams.ParamsError):
                modelparams.write(Path(d) / "p", dfe=dict(record(), dfe_tap_v=[0.0] * 31))
            self.assertFalse((Path(d) / "p").exists())

    def test_round_trip_and_further_channel(self):
        p = modelparams.with_dfe(modelparams.read_file(CASES / "params_ideal.txt"), record())
        q = modelparams.with_channel(p, 28, 1e-9, [0.5])
        self.assertEqual(list(q)[-3:], ["dfe_tap_v", "dfe_settle_s", "end"])
        with tempfile.TemporaryDirectory() as d:
            f = modelparams.write_file(Path(d) / "p.txt", q)
            r = modelparams.read_file(f)
        np.testing.assert_allclose(r["dfe_tap_v"], record()["dfe_tap_v"])
        self.assertEqual(r["dfe_settle_s"], 60e-12)
        self.assertIn("ch28_taps", r)


if __name__ == "__main__":
    unittest.main()
