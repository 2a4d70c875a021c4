"""Known-answer tests of the mismatch bench's measurements (scripts/unmurk/offset.py).

A synthetic slicer behind a synthetic CTLE stands in for the transistors: the CTLE output
is gain x level + its own offset, the slicer says 1 when that output lies above its trip
point.  The offset referred to the slicer input is then the trip point less the CTLE's
zero-input output, known exactly: a factor of 2 (say, the pad level taken for the CTLE
output) or a swapped sign is far outside the search's resolution.  The worst case is
checked with unequal values in both orders; the table with a missing, garbled or
incomplete file; and the real offset_cal (in Verilator, through the bench's harness)
with planted trip points, with and without seeded noise, whose nearest codes are known.
"""
import json
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import offset as off  # noqa: E402
from tests.tempdir import TempDirCase  # noqa: E402

GAIN = 0.73          # CTLE output over pad level
RES = 2e-3           # pad-level resolution of the searches


def synthetic(trip_out, ctle_off, gain=GAIN, counter=None):
    """measure(levels) of slicers with trip points trip_out (CTLE-output V) behind a CTLE of
    the given gain and output offsets."""
    trip_out = np.asarray(trip_out, float)
    ctle_off = np.asarray(ctle_off, float)

    def measure(levels):
        if counter is not None:
            counter.append(levels.copy())
        out = gain * levels + ctle_off
        return out > trip_out, out
    return measure


class SearchTest(unittest.TestCase):
    def check(self, trip_out, ctle_off, first_step):
        n = len(trip_out)
        r = off.search_trips(synthetic(trip_out, ctle_off), n, 0.0, first_step, 0.5, RES)
        self.assertTrue(np.all(r["bracketed"]))
        got = off.offset_of(r["out"], r["out_start"])
        want = np.asarray(trip_out) - np.asarray(ctle_off)
        # within half the final bracket in CTLE-output terms
        np.testing.assert_array_less(np.abs(got - want), GAIN * RES / 2 + 1e-12)
        # the bracket holds the true pad level of the flip
        lev = (np.asarray(trip_out) - np.asarray(ctle_off)) / GAIN
        self.assertTrue(np.all((r["lo"] <= lev) & (lev <= r["hi"])))
        self.assertTrue(np.all(r["hi"] - r["lo"] <= RES + 1e-15))
        return r

    def test_known_offsets(self):
        trip = [0.0125, -0.0307, 0.0012, -0.1100, 0.0800, 0.0]
        ctle = [0.0030, 0.0030, -0.0042, 0.0100, -0.0200, 0.0015]
        for first in (0.128, 0.008):
            r = self.check(trip, ctle, first)
            # offset +9.5 mV: not a factor of 2 (19 mV, 13 mV at the pads) nor a sign (-9.5)
            got = off.offset_of(r["out"], r["out_start"])[0]
            self.assertAlmostEqual(got, 0.0095, delta=0.001)

    def test_zero_output_is_taken_at_zero_level(self):
        measured = []
        r = off.search_trips(synthetic([0.02], [0.005], counter=measured), 1, 0.0, 0.128, 0.5, RES)
        self.assertEqual(measured[0][0], 0.0)
        self.assertAlmostEqual(r["out_start"][0], 0.005)

    def test_lock_step_count(self):
        measured = []
        off.search_trips(synthetic([0.01, -0.02, 0.05], [0, 0, 0], counter=measured), 3, 0.0, 0.128, 0.5, RES)
        # start, one expansion (all within 128 mV x gain), six halvings of 128 mV to 2 mV
        self.assertEqual(len(measured), 8)

    def test_unbracketed(self):
        r = off.search_trips(synthetic([0.5, 0.01], [0.0, 0.0]), 2, 0.0, 0.128, 0.5, RES)
        self.assertFalse(r["bracketed"][0])
        self.assertTrue(np.isnan(r["out"][0]))
        self.assertTrue(r["bracketed"][1])

    def test_bad_measure_shape(self):
        with self.assertRaises(off.SearchError):
            off.search_trips(lambda lv: (np.zeros(3, bool), np.zeros(3)), 2, 0.0, 0.1, 0.5, RES)
        with self.assertRaises(off.SearchError):
            off.search_trips(lambda lv: (np.zeros(2, bool), np.array([0.0, np.nan])), 2, 0.0, 0.1, 0.5, RES)

    def test_step_limit(self):
        with self.assertRaises(off.SearchError):
            off.search_trips(synthetic([0.01], [0.0]), 1, 0.0, 0.128, 0.5, RES, max_steps=4)


class WorstTest(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(off.worst_abs([0.003, -0.011, 0.007]), (1, -0.011))
        self.assertEqual(off.worst_abs([-0.011, 0.003, 0.007]), (0, -0.011))
        self.assertEqual(off.worst_abs([0.002, 0.009]), (1, 0.009))
        self.assertEqual(off.worst_abs([0.009, 0.002]), (0, 0.009))
        self.assertEqual(off.worst_abs([-0.004, 0.005]), (1, 0.005))
        self.assertEqual(off.worst_abs([0.005, -0.004]), (0, 0.005))

    def test_bad(self):
        with self.assertRaises(ValueError):
            off.worst_abs([])
        with self.assertRaises(ValueError):
            off.worst_abs([0.001, float("nan")])


class RangeAndCodesTest(unittest.TestCase):
    def test_draws(self):
        a = off.draws(20, 0.010)
        b = off.draws(20, 0.020)
        self.assertEqual(a.shape, (20, 24))
        np.testing.assert_allclose(b, 2 * a)
        self.assertAlmostEqual(float(np.std(off.draws(400, 0.01))), 0.01, delta=0.0005)
        row = np.arange(24.0)
        self.assertEqual(off.slicer_params(row, 2)["dvt_in_p"], 8.0)
        self.assertEqual(off.slicer_params(row, 3)["dvt_ref_n"], 15.0)
        self.assertEqual(off.ctle_params(row)["dvt1_a_p"], 16.0)
        self.assertEqual(off.ctle_params(row)["dvt2_b_n"], 23.0)


class TableTest(TempDirCase):
    ROW = dict(draw=1, slicer="err_a", before_mv=-12.5, code=4, after_mv=0.8, flagged=False)

    def test_round_trip(self):
        p = self.dir / "t.json"
        off.write_table(p, [self.ROW], {"corner": "tt"})
        meta, rows = off.read_table(p)
        self.assertEqual(meta["corner"], "tt")
        self.assertEqual(rows, [self.ROW])

    def test_missing_and_garbled(self):
        with self.assertRaises(ValueError):
            off.read_table(self.dir / "none.json")
        p = self.dir / "g.json"
        p.write_text('{"meta": {}, "rows": [')
        with self.assertRaises(ValueError):
            off.read_table(p)
        bad = dict(self.ROW)
        del bad["after_mv"]
        p.write_text(json.dumps({"meta": {}, "rows": [bad]}))
        with self.assertRaises(ValueError):
            off.read_table(p)
        for key, val in (("after_mv", "NaN"), ("code", 40), ("slicer", "data_x"), ("flagged", "no")):
            bad = dict(self.ROW, **{key: val})
            p.write_text(json.dumps({"meta": {}, "rows": [bad]}))
            with self.assertRaises(ValueError, msg=key):
                off.read_table(p)
        p.write_text(json.dumps({"meta": {}, "rows": []}))
        with self.assertRaises(ValueError):
            off.read_table(p)


class OffsetCalHarnessTest(TempDirCase):
    """The real rtl/offset_cal.sv through the bench's harness, on planted trip points.

    A slicer's trip point at zero input moves by STEP (3 mV) a code: at code c it lies at
    STEP x (c - c0), c0 the planted cancelling code (a real number), so the code nearest
    the 50 % point is round(c0) and beyond +-31 codes the slicer is flagged.  A decision is
    1 when the input, zero plus a seeded Gaussian noise sample of SIGMA, lies above the trip
    point.  c0 is planted exactly at a code, a tenth of a step above and below a code, and
    a tenth of a step above and below the midpoint of two codes, with both signs: a pick
    that always takes the upper code, swaps a and b, or ignores one code's count fails."""

    STEP = 3.0          # mV a code
    SIGMA = 1.5         # mV rms, half a step
    SEED = 20261220

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls._build = tempfile.TemporaryDirectory(prefix="offset_cal_")
        cls.exe = off.build_harness(Path(cls._build.name), 2)

    @classmethod
    def tearDownClass(cls):
        cls._build.cleanup()

    def run_planted(self, c0, ndec, ndec2, sigma, seed=None, thr_settle=0):
        c0 = np.asarray(c0, float).reshape(2, 4)
        rng = np.random.default_rng(self.SEED if seed is None else seed)

        def decide(codes, n):
            trip = self.STEP * (codes - c0)
            noise = rng.normal(0.0, sigma, (2, 4, n)) if sigma > 0 else np.zeros((2, 4, n))
            return (noise > trip[..., None]).astype(int)

        h = off.Harness(self.exe, 2, ndec, self.dir, ndec2=ndec2, thr_settle=thr_settle)
        codes, flags, nreq = h.run(decide)
        return codes, flags, nreq, h

    def test_planted_with_noise(self):
        # at a code, a tenth of a step above and below it, a tenth above and below the midpoint
        c0 = [5.0, 5.1, 4.9, 5.6, -5.0, -5.1, -4.9, -5.6]
        want = [5, 5, 5, 6, -5, -5, -5, -6]
        codes, flags, nreq, h = self.run_planted(c0, 64, 1024, self.SIGMA)
        np.testing.assert_array_equal(codes.ravel(), want)
        self.assertFalse(flags.any())
        self.assertEqual(nreq, 8)
        self.assertEqual(h.counts, [64] * 6 + [1024] * 2)
        c0 = [5.4, 12.0, -12.0, 0.0, -5.4, 0.4, -0.4, -0.6]
        want = [5, 12, -12, 0, -5, 0, 0, -1]
        codes, flags, _, _ = self.run_planted(c0, 64, 1024, self.SIGMA)
        np.testing.assert_array_equal(codes.ravel(), want)
        self.assertFalse(flags.any())

    def test_noise_free_takes_the_upper_code(self):
        # without noise the counts are N at a and 0 at b whatever the distances: b
        c0 = [5.4, 5.6, -5.4, -5.6, 5.0, -5.0, 0.4, 0.1]
        want = [6, 6, -5, -5, 5, -5, 1, 1]
        codes, flags, _, _ = self.run_planted(c0, 1, 8, 0.0)
        np.testing.assert_array_equal(codes.ravel(), want)
        self.assertFalse(flags.any())

    def test_ends_and_flags(self):
        # beyond +31 (mostly ones there) and -31: flagged at the end it ran out at; near an
        # end but inside it: the nearer code, not flagged
        c0 = [33.0, -33.0, 30.6, -30.6, 30.4, -30.4, 31.4, -31.4]
        codes, flags, _, _ = self.run_planted(c0, 64, 1024, self.SIGMA)
        np.testing.assert_array_equal(codes.ravel(), [31, -31, 31, -31, 30, -30, 31, -31])
        np.testing.assert_array_equal(flags.ravel(), [1, 1, 0, 0, 0, 0, 1, 1])
        # far beyond (the old range checks' case): +100 and -95 mV
        codes, flags, _, _ = self.run_planted([-95 / 3.0, 100 / 3.0, 10.0, -20.0, 0, 0, 0, 0],
                                              1, 1, 0.0)
        np.testing.assert_array_equal(codes.ravel()[:4], [-31, 31, 10, -20])
        np.testing.assert_array_equal(flags.ravel()[:4], [1, 1, 0, 0])

    def test_pick_counts_both_codes(self):
        # bisection noise-free about c0 = 5.5 (bracket 5, 6), then planted counts at the
        # last bracket's two codes (requests 7: code 5, 8: code 6) of n = 1024:
        # a + b = n (a tie) takes 6, n - 1 takes 5, in either order of the larger count
        for ka, kb, want in ((1024, 0, 6), (1023, 0, 5), (400, 624, 6), (624, 399, 5), (0, 1024, 6),
                             (512, 511, 5), (600, 500, 6)):
            seen = []

            def decide(codes, n, ka=ka, kb=kb):
                seen.append(codes.copy())
                if len(seen) <= 6:
                    return (np.zeros((2, 4, n)) > (self.STEP * (codes - 5.5))[..., None]).astype(int)
                k = ka if len(seen) == 7 else kb
                d = np.zeros((2, 4, n), int)
                d[..., :k] = 1
                return d

            codes, flags, nreq = off.Harness(self.exe, 2, 1, self.dir, ndec2=1024).run(decide)
            self.assertEqual(nreq, 8)
            np.testing.assert_array_equal(seen[6], np.full((2, 4), 5))
            np.testing.assert_array_equal(seen[7], np.full((2, 4), 6))
            np.testing.assert_array_equal(codes, np.full((2, 4), want), err_msg=f"{ka} + {kb}")
            self.assertFalse(flags.any())

    def test_cycles(self):
        # 6 x (settle + ceil(ndec / 8) + 5) + 2 x (settle + ceil(ndec2 / 8) + 5), settle 1
        # (1, 4096): 32768 digits a request, sent in DEC lines of 4096
        for ndec, ndec2 in ((1, 1024), (64, 12), (9, 1), (1, 4096)):
            _, _, _, h = self.run_planted([0.3] * 8, ndec, ndec2, self.SIGMA)
            w = lambda n: -(-n // 8)    # noqa: E731
            self.assertEqual(h.cycles, 6 * (1 + w(ndec) + 5) + 2 * (1 + w(ndec2) + 5), f"{ndec}, {ndec2}")

    def test_first_step_waits_thr_cfg(self):
        # THR_CFG's cycles come once, before the first step (a start drops the error
        # thresholds from +-V to zero); the codes found do not change (noise-free: the
        # upper code of the bracket (0, 1) about a trip point at +0.3 codes)
        w = lambda n: -(-n // 8)    # noqa: E731
        for thr in (0, 37, 128):
            codes, flags, _, h = self.run_planted([0.3] * 8, 9, 16, 0.0, thr_settle=thr)
            self.assertEqual(h.cycles, thr + 6 * (1 + w(9) + 5) + 2 * (1 + w(16) + 5), f"THR_CFG {thr}")
            np.testing.assert_array_equal(codes, np.ones((2, 4)))
            self.assertFalse(flags.any())

    def test_garbled_decisions(self):
        with self.assertRaises(off.HarnessError):
            off.Harness(self.exe, 2, 1, self.dir).run(lambda codes, n: np.full((2, 4, n + 1), 1))
        with self.assertRaises(off.HarnessError):
            off.Harness(self.exe, 2, 1, self.dir).run(lambda codes, n: np.full((2, 4, n), 2))
        with self.assertRaises(off.HarnessError):
            off.Harness(self.exe, 2, 0, self.dir)


class OffsetCalSerialTest(TempDirCase):
    """rtl/offset_cal.sv itself (Icarus, tests/cases/tb_offset_cal.sv, with rtl/eom_count.sv
    counting for it): one engine searches the four slicers one after the other.  Noise-free slicers with planted trip codes c0
    (tenths of a code; a slicer decides 1 when its code lies below c0): the search ends on the
    upper code of its last bracket, ceil(c0), +31 flagged beyond +31 and -31 flagged below
    -31.  The four planted codes differ in value and sign, so that decisions taken from the
    wrong slicer (even and odd data bits swapped, err_a for err_b) or a trim loaded into the
    wrong register give other codes; the cycles are THR_CFG + 4 x (one slicer's search) + 3;
    each slicer's code changes only between the end of the one before and the start of the
    next."""

    TB = ROOT / "tests" / "cases" / "tb_offset_cal.sv"
    RTL = [ROOT / "rtl" / "offset_cal.sv", ROOT / "rtl" / "offset_search.sv", ROOT / "rtl" / "eom_count.sv"]

    def run_tb(self, c0, **regs):
        import shutil
        import subprocess
        for tool in ("iverilog", "vvp"):
            self.assertIsNotNone(shutil.which(tool), f"{tool} is not on PATH")
        exe = self.dir / "tb_offset_cal.vvp"
        if not exe.is_file():
            r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", "tb_offset_cal", str(self.TB)]
                               + [str(f) for f in self.RTL], capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
        args = [f"+c0_{s}={c}" for s, c in enumerate(c0)] + [f"+{k}={v}" for k, v in regs.items()]
        r = subprocess.run(["vvp", "-n", str(exe)] + args, capture_output=True, text=True, timeout=120)
        lines = [ln for ln in r.stdout.splitlines() if ln.startswith("RESULT ")]
        self.assertEqual((r.returncode, len(lines)), (0, 1), r.stdout + r.stderr)
        tok = lines[0].split()[1:]
        return {k: int(v) for k, v in zip(tok[0::2], tok[1::2])}

    def check(self, res, codes, flags, cycles):
        self.assertEqual([res[f"t{s}"] for s in range(4)], codes)
        self.assertEqual([res[f"f{s}"] for s in range(4)], flags)
        self.assertEqual(res["cycles"], cycles)
        self.assertEqual(res["overlap"], 0)
        for s in range(3):
            self.assertLess(res[f"last{s}"], res[f"first{s + 1}"], f"slicer {s} and {s + 1}")

    def test_reset_values(self):
        # THR_CFG 128, settle 16, 64 and 1024 decisions: one slicer's search 472 cycles
        res = self.run_tb([54, -120, 330, -76])
        self.check(res, [6, -12, 31, -7], [0, 0, 1, 0], 128 + 4 * 472 + 3)
        self.assertEqual(res["cycles"], 2019)

    def test_other_values(self):
        w = lambda n: -(-n // 8)    # noqa: E731
        one = 6 * (1 + w(9) + 5) + 2 * (1 + w(16) + 5)
        res = self.run_tb([-400, 3, 175, 299], ndec=9, ndec2=16, settle=1, thr_settle=0)
        self.check(res, [-31, 1, 18, 30], [1, 0, 0, 0], 4 * one + 3)
        res = self.run_tb([299, 175, 3, -400], ndec=9, ndec2=16, settle=1, thr_settle=37)
        self.check(res, [30, 18, 1, -31], [0, 0, 0, 1], 37 + 4 * one + 3)


if __name__ == "__main__":
    unittest.main()
