"""Known-answer tests of the threshold bench's search and figures (benches/threshold.py).

The bench finds each code's trip point from REC lines that its ngspice control
loop echoes (slicer, cycle, x/2, q_p).  Here the loop is replaced by an ideal
comparator in Python that follows the same plans (fixed levels, bisection
updated by each decision), so that the reading, the judging, the retry
escalation and the figures are checked against known trip points: a trip point
must come back inside its bracket (a factor of 2 or a swapped sign is far
outside), an inverted slicer must fail, a garbled or missing record must fail,
and range and step must pick the worst end and the worst neighbour pair in
either order.  The synthetic logs are in tests/cases/threshold_bank_*.log.
"""
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import threshold as th  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7


def emulate(plans, trips, inverted=False):
    """The REC log that the bank's control loop would echo for ideal comparators
    with these trip points (V), following the plans as control_lines does."""
    lines = []
    for i, (plan, t) in enumerate(zip(plans, trips)):
        lo = hi = 0.0
        d = False
        x = th._first_level(plan)
        for k, entry in enumerate(plan):
            if entry[0] == "sar" and len(entry) == 3:
                lo, hi = entry[1], entry[2]
                x = 0.5 * (lo + hi)
            elif entry[0] == "sar":
                x = 0.5 * (lo + hi)
            elif entry[0] == "step":
                x = x + entry[1] if not d else x - entry[1]
            else:
                x = entry[1]
            d = (x > t) != inverted
            lines.append(f"REC {i} {k} {x / 2:.9g} {VDD if d else 1e-6:.6g}")
            if entry[0] == "sar":
                hi, lo = (x, lo) if d else (hi, x)
    return "\n".join(lines) + "\n" + th.DONE + "\n"


class TripFromRecord(unittest.TestCase):
    def test_known_answer(self):
        x = np.linspace(-0.010, 0.030, 41)          # 1 mV apart
        tp, res = th.trip_from_record(x, x > 0.0123)
        self.assertAlmostEqual(res, 1e-3, places=9)
        self.assertLessEqual(abs(tp - 0.0123), res / 2 + 1e-12)

    def test_any_order(self):
        x = np.array([0.5e-3, -0.5e-3])            # the high test first
        tp, res = th.trip_from_record(x, x > 0.1e-3)
        self.assertAlmostEqual(tp, 0.0, places=12)
        self.assertAlmostEqual(res, 1e-3, places=12)

    def test_swapped_sign_fails(self):
        x = np.linspace(-0.010, 0.030, 41)
        with self.assertRaises(th.BenchError):
            th.trip_from_record(x, x < 0.0123)      # a slicer deciding against its input

    def test_not_bracketed(self):
        x = np.array([0.010, 0.011])
        with self.assertRaises(th.NotBracketed):
            th.trip_from_record(x, np.array([True, True]))
        with self.assertRaises(th.NotBracketed):
            th.trip_from_record(x, np.array([False, False]))

    def test_garbled(self):
        with self.assertRaises(th.BenchError):
            th.trip_from_record([0.0, np.nan], [False, True])
        with self.assertRaises(th.BenchError):
            th.trip_from_record([0.0], [False])
        with self.assertRaises(th.BenchError):
            th.trip_from_record([0.0, 1.0, 2.0], [False, True])


class Records(unittest.TestCase):
    def test_case_log(self):
        log = (CASES / "threshold_bank_ok.log").read_text()
        got = th.judge_bank(log, 3, 8, 0, VDD)
        for (tp, res), want in zip(got, (0.0123, -0.0456, 0.0007)):
            self.assertAlmostEqual(res, 0.128 / 2 ** 8, places=9)   # 8 tests: a bracket of 0.5 mV
            self.assertLessEqual(abs(tp - want), res / 2 + 1e-12)

    def test_garbled_log_fails(self):
        with self.assertRaises(th.BenchError):
            th.read_records((CASES / "threshold_bank_garbled.log").read_text(), 3, 8)

    def test_missing_record_fails(self):
        with self.assertRaises(th.BenchError):
            th.read_records((CASES / "threshold_bank_missing.log").read_text(), 3, 8)

    def test_empty_and_extra(self):
        with self.assertRaises(th.BenchError):
            th.read_records("", 1, 1)
        log = (CASES / "threshold_bank_ok.log").read_text()
        with self.assertRaises(th.BenchError):
            th.read_records(log, 2, 8)              # a record of a slicer beyond the bank
        with self.assertRaises(th.BenchError):
            th.read_records(log + "REC 0 0 0 0.7\n", 3, 8)   # recorded twice

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            th.read_records((CASES / "threshold_bank_absent.log").read_text(), 3, 8)


class Search(unittest.TestCase):
    def test_bisection_known_answer(self):
        trips = [0.0567, -0.0891, 0.0]
        plans = [th.sar_plan(-0.2, 0.2, 11) for _ in trips]
        got = th.judge_bank(emulate(plans, trips), 3, 11, 0, VDD)
        for (tp, res), want in zip(got, trips):
            self.assertAlmostEqual(res, 0.4 / 2 ** 11, places=9)
            self.assertLessEqual(abs(tp - want), res / 2 + 1e-12)

    def test_pair_known_answer_both_orders(self):
        for low_first in (True, False):
            plans = [th.pair_plan(0.0100, 0.45e-3, low_first)]
            (tp, res), = th.judge_bank(emulate(plans, [0.0102]), 1, 2, 0, VDD)
            self.assertAlmostEqual(tp, 0.0100, places=9)
            self.assertAlmostEqual(res, 0.9e-3, places=9)
            (r,) = th.judge_bank(emulate(plans, [0.0110]), 1, 2, 0, VDD)
            self.assertIsNone(r)                    # outside the pair: not bracketed

    def test_inverted_slicer_fails(self):
        # a pair about the trip point: 1 below, 0 above
        plans = [th.pair_plan(0.05, 1e-3)]
        with self.assertRaises(th.BenchError):
            th.judge_bank(emulate(plans, [0.05], inverted=True), 1, 2, 0, VDD)
        # a bisection runs away from the trip point: never bracketed, and the search fails
        def fake_run_bank(codes, plans, vcm, dac, cells, folder, name, drive="ctle"):
            return th.judge_bank(emulate(plans, [0.05] * len(codes), inverted=True), len(codes),
                                 len(plans[0]), 0, VDD)
        saved = th.run_bank
        th.run_bank = fake_run_bank
        try:
            with self.assertRaises(th.BenchError):
                th.measure([9], [th.sar_plan(-0.2, 0.2, 6)], 0.5, {}, "", Path("."), "pilot",
                           [("retry", th.bisection_about(lambda cs, g: {9: 0.05})), ("wide", th.wide)])
        finally:
            th.run_bank = saved

    def test_measure_retries_a_bad_prediction(self):
        true = {-2: -0.0040, 5: 0.0101, 7: 0.0300, 9: 0.0125}  # code 7 far from its prediction,
        pred = {-2: -0.0041, 5: 0.0100, 7: 0.0140, 9: 0.0140}  # code 9 1.5 mV off
        refit = {-2: -0.0041, 5: 0.0100, 7: 0.0190, 9: 0.0130}  # the retries' centres
        calls = []

        def fake_run_bank(codes, plans, vcm, dac, cells, folder, name, drive="ctle"):
            calls.append((name, list(codes)))
            return th.judge_bank(emulate(plans, [true[c] for c in codes]), len(codes), len(plans[0]), 0, VDD)

        seen = []

        def centre(cs, got):
            seen.append(sorted(got))
            return refit

        saved = th.run_bank
        th.run_bank = fake_run_bank
        try:
            plans = [th.pair_plan(pred[c], th.HALF_BRACKET, c % 2 == 0) for c in sorted(true)]
            got, retried = th.measure(sorted(true), plans, 0.5, {}, "", Path("."), "main",
                                      [("retry", th.staircase_about(centre)),
                                       ("bisection", th.bisection_about(centre)), ("wide", th.wide)])
        finally:
            th.run_bank = saved
        self.assertEqual(retried, [7, 9])
        self.assertEqual(calls, [("main", [-2, 5, 7, 9]), ("main_retry", [7, 9]),
                                 ("main_bisection", [7]), ("main_wide", [7])])
        self.assertEqual(seen, [[-2, 5], [-2, 5, 9]])      # each retry sees what was bracketed before it
        for c, t in true.items():
            self.assertLessEqual(abs(got[c][0] - t), got[c][1] / 2 + 1e-12)
            self.assertLess(got[c][1], 1e-3)

    def test_measure_fails_when_never_bracketed(self):
        def fake_run_bank(codes, plans, vcm, dac, cells, folder, name, drive="ctle"):
            return [None for _ in codes]

        saved = th.run_bank
        th.run_bank = fake_run_bank
        try:
            with self.assertRaises(th.BenchError):
                th.measure([3], [th.staircase_plan(0.005, th.STEP_V)], 0.5, {}, "", Path("."), "main",
                           [("retry", th.staircase_about(lambda cs, g: {3: 0.005})), ("wide", th.wide)])
        finally:
            th.run_bank = saved


def table(step=1.8e-3, planted=None, sign=1):
    """{code: trip} = sign x step x code, with planted {code: extra} added."""
    t = {c: sign * step * c for c in th.CODES}
    for c, e in (planted or {}).items():
        t[c] += e
    vd = {c: step * c for c in th.CODES}
    res = {c: 0.5e-3 for c in th.CODES}
    return t, vd, res


class Figures(unittest.TestCase):
    def test_linear(self):
        f = th.figures(*table())
        self.assertAlmostEqual(f["range_mv"], 113.4, places=6)
        self.assertAlmostEqual(f["step_mv"], 1.8, places=6)
        self.assertEqual(f["nonmonotonic_steps"], 0)
        self.assertAlmostEqual(f["gain_p63"], 1.0, places=9)
        self.assertAlmostEqual(f["resolution_mv"], 0.5, places=9)

    def test_worst_step_either_side(self):
        # a 6 mV step at 31/32 and a 4 mV one at -32/-31, then the reverse
        f = th.figures(*table(planted={c: 4.2e-3 for c in range(32, 64)} | {c: -2.2e-3 for c in range(-63, -31)}))
        self.assertAlmostEqual(f["step_mv"], 6.0, places=6)
        self.assertEqual(f["step_pair"], (31, 32))
        f = th.figures(*table(planted={c: 2.2e-3 for c in range(32, 64)} | {c: -4.2e-3 for c in range(-63, -31)}))
        self.assertAlmostEqual(f["step_mv"], 6.0, places=6)
        self.assertEqual(f["step_pair"], (-32, -31))

    def test_step_back_counts(self):
        f = th.figures(*table(planted={c: -7.0e-3 for c in range(32, 64)}))
        self.assertAlmostEqual(f["step_mv"], 5.2, places=6)     # |1.8 - 7.0|
        self.assertEqual(f["nonmonotonic_steps"], 1)

    def test_range_takes_the_smaller_end(self):
        f = th.figures(*table(planted={63: -10e-3}))
        self.assertAlmostEqual(f["range_mv"], 103.4, places=6)
        f = th.figures(*table(planted={-63: 10e-3}))
        self.assertAlmostEqual(f["range_mv"], 103.4, places=6)

    def test_swapped_sign_reads_negative(self):
        f = th.figures(*table(sign=-1))
        self.assertAlmostEqual(f["range_mv"], -113.4, places=6)

    def test_missing_code_fails(self):
        t, vd, res = table()
        del t[17]
        with self.assertRaises(th.BenchError):
            th.figures(t, vd, res)
        t, vd, res = table()
        t[5] = float("nan")
        with self.assertRaises(th.BenchError):
            th.figures(t, vd, res)


class MaskCodes(unittest.TestCase):
    def test_known_answer(self):
        # 1.8 mV a code: 13 codes 23.4 mV, 14 codes 25.2 mV
        t = table()[0]
        self.assertEqual(th.mask_codes(t), 14)
        self.assertAlmostEqual(th.mask_mv(t, 14), 25.2, places=6)
        # 1.9 mV a code: 13 codes 24.7, 14 codes 26.6
        self.assertEqual(th.mask_codes(table(step=1.9e-3)[0]), 14)
        # 2.0 mV: 13 codes 26 mV
        self.assertEqual(th.mask_codes(table(step=2.0e-3)[0]), 13)
        # 0.9 mV a code: twice the codes
        self.assertEqual(th.mask_codes(table(step=0.9e-3)[0]), 28)

    def test_the_smaller_side_counts(self):
        # +14 at 25.2 mV but -14 at -24.2: the lower side sets it, in both orders
        t = table(planted={-14: 1.0e-3})[0]
        self.assertEqual(th.mask_codes(t), 15)
        self.assertAlmostEqual(th.mask_mv(t, 14), 24.2, places=6)
        t = table(planted={14: -1.0e-3})[0]
        self.assertEqual(th.mask_codes(t), 15)

    def test_swapped_sign_finds_none(self):
        self.assertIsNone(th.mask_codes(table(sign=-1)[0]))
        self.assertLess(th.mask_mv(table(sign=-1)[0], 14), 0)

    def test_missing_code_fails(self):
        t = table()[0]
        del t[-14]
        with self.assertRaises(th.BenchError):
            th.mask_mv(t, 14)

    def test_reset_codes_from_the_rtl(self):
        d = tempfile.mkdtemp()
        p = Path(d) / "regs.sv"
        p.write_text("  localparam logic [5:0]  MaskVReset     = 6'd14;\n"
                     "  localparam logic [5:0]  VminReset      = 6'd13;\n")
        self.assertEqual(th.reset_mask_codes(p), {"MaskVReset": 14, "VminReset": 13})
        p.write_text("  localparam logic [5:0]  MaskVReset     = 6'd14;\n")
        with self.assertRaises(th.BenchError):
            th.reset_mask_codes(p)
        self.assertEqual(set(th.reset_mask_codes()), {"MaskVReset", "VminReset"})

    def test_figures_carry_the_mask(self):
        f = th.figures(*table())
        self.assertEqual(f["mask_codes_25mv"], 14)
        self.assertAlmostEqual(f["mask_14_mv"], 25.2, places=6)


def dac_table(cm_of=lambda c: 0.0, step=1.8e-3, cm0=0.49):
    """{code: vd}, {code: cm}: a DAC of `step` a code whose common mode is cm0 + cm_of(code)."""
    return {c: step * c for c in th.CODES}, {c: cm0 + cm_of(c) for c in th.CODES}


def swapped_bits_cm(c):
    """A common mode that moves as a ladder with bits 4 and 5 swapped moves it: +12.6 mV
    with bit 4 alone set, -12.6 mV with bit 5 alone, nothing with both or neither."""
    m = abs(c)
    b4, b5 = (m >> 4) & 1, (m >> 5) & 1
    return 12.6e-3 * (b4 - b5)


class Predict(unittest.TestCase):
    def test_known_gain(self):
        vd, cm = dac_table()
        pilot = {c: 0.0002 + 1.05 * vd[c] for c in th.PILOT_CODES}
        p, k = th.predict(th.CODES, pilot, vd, cm)
        self.assertEqual(k, 0.0)                     # the common mode does not move: no k
        for c in th.CODES:
            self.assertAlmostEqual(p[c], 0.0002 + 1.05 * vd[c], places=12)

    def test_gain_of_each_sign(self):
        # 1.10 above zero, 0.95 below, then the other way round: each sign its own
        for gp, gn in ((1.10, 0.95), (0.95, 1.10)):
            vd, cm = dac_table()
            pilot = {c: (gp if c > 0 else gn) * vd[c] for c in th.PILOT_CODES}
            p, _ = th.predict(th.CODES, pilot, vd, cm)
            self.assertAlmostEqual(p[40], gp * vd[40], places=12)
            self.assertAlmostEqual(p[-40], gn * vd[-40], places=12)

    def test_gain_that_moves_along_the_code_on_both_sides(self):
        # a gain that rises with the magnitude of the code on one side and falls on the other,
        # then the other way round: between the pilot's codes it is interpolated on the code
        for gp, gn in ((0.02, -0.03), (-0.03, 0.02)):
            vd, cm = dac_table()
            gain = {c: 1.0 + (gp if c > 0 else gn) * abs(c) / 63 for c in th.CODES}
            pilot = {c: gain[c] * vd[c] for c in th.PILOT_CODES}
            p, _ = th.predict(th.CODES, pilot, vd, cm)
            for c in (-62, -48, -24, 24, 48, 62):
                self.assertAlmostEqual(p[c], gain[c] * vd[c], places=12)
            for c in (-8, 8):                       # below the smallest pilot code: its gain held
                self.assertAlmostEqual(p[c], gain[16 if c > 0 else -16] * vd[c], places=12)

    def test_gain_that_moves_with_the_common_mode(self):
        # the gain 1.05 + 3.0 /V (cm - cm(0)), and a little growth with |vd|: the pilot's seven
        # codes give k, and every code's own common mode its prediction (the differential alone
        # misses code 24 by about 2 mV)
        vd, cm = dac_table(swapped_bits_cm)
        true = {c: 1e-4 + vd[c] * (1.05 + 0.02 * abs(vd[c]) + 3.0 * (cm[c] - cm[0])) for c in th.CODES}
        pilot = {c: true[c] for c in th.PILOT_CODES}
        p, k = th.predict(th.CODES, pilot, vd, cm)
        self.assertAlmostEqual(k, 3.0, places=6)
        for c in th.CODES:
            self.assertLess(abs(p[c] - true[c]), 0.2e-3, c)
        saved = th.CM_FIT_V
        th.CM_FIT_V = 1.0                            # k left out: code 24 misses by more than a step
        try:
            p0, k0 = th.predict(th.CODES, pilot, vd, cm)
        finally:
            th.CM_FIT_V = saved
        self.assertEqual(k0, 0.0)
        self.assertGreater(abs(p0[24] - true[24]), th.STEP_V)
        # the sign of k: a gain that falls with the common mode
        true = {c: vd[c] * (1.0 - 3.0 * (cm[c] - cm[0])) for c in th.CODES}
        p, k = th.predict(th.CODES, {c: true[c] for c in th.PILOT_CODES}, vd, cm)
        self.assertAlmostEqual(k, -3.0, places=6)
        self.assertLess(abs(p[-24] - true[-24]), 0.2e-3)

    def test_known_codes_kept_and_more_known_codes(self):
        vd, cm = dac_table(swapped_bits_cm)
        true = {c: vd[c] * (1.0 + 3.0 * (cm[c] - cm[0])) for c in th.CODES}
        known = {c: true[c] for c in th.CODES if c % 5 == 0}
        p, k = th.predict(th.CODES, known, vd, cm)
        self.assertAlmostEqual(k, 3.0, places=6)
        for c in th.CODES:
            self.assertLess(abs(p[c] - true[c]), 1e-6)
        self.assertEqual(p[25], known[25])

    def test_common_mode_spread_below_the_fit(self):
        vd, cm = dac_table(lambda c: 0.4e-3 * (c % 3))      # 0.8 mV at most
        pilot = {c: 1.02 * vd[c] for c in th.PILOT_CODES}
        _, k = th.predict(th.CODES, pilot, vd, cm)
        self.assertEqual(k, 0.0)

    def test_no_zero_fails(self):
        vd, cm = dac_table()
        with self.assertRaises(th.BenchError):
            th.predict(th.CODES, {63: 0.1, -63: -0.1}, vd, cm)

    def test_garbled_input_fails(self):
        vd, cm = dac_table()
        pilot = {c: vd[c] for c in th.PILOT_CODES}
        with self.assertRaises(th.BenchError):
            th.predict(th.CODES, pilot | {16: float("nan")}, vd, cm)
        with self.assertRaises(th.BenchError):
            th.predict(th.CODES, pilot, vd | {32: -vd[32]}, cm)      # a DAC output of the wrong sign
        with self.assertRaises(th.BenchError):
            th.predict(th.CODES, {c: pilot[c] for c in (0, 16, 32)}, vd, cm)   # no negative code
        with self.assertRaises(KeyError):
            th.predict(th.CODES, pilot, vd, {c: cm[c] for c in th.CODES if c != 40})


class Staircase(unittest.TestCase):
    def test_known_answer_both_directions(self):
        s = th.STEP_V
        for true, lo in ((0.0105, 0.0100), (0.0097, 0.0100 - s), (0.0100 + s - 1e-5, 0.0100)):
            plans = [th.staircase_plan(0.0100, s)]
            (tp, res), = th.judge_bank(emulate(plans, [true]), 1, 2, 0, VDD)
            self.assertAlmostEqual(res, s, places=12)
            self.assertAlmostEqual(tp, lo + s / 2, places=12)
            (tp2, _), = th.judge_bank(run_script(plans, [true]), 1, 2, 0, VDD)
            self.assertAlmostEqual(tp2, tp, places=9)

    def test_beyond_the_step_not_bracketed(self):
        for true in (0.0100 + 1.2e-3, 0.0100 - 1.2e-3):
            plans = [th.staircase_plan(0.0100, th.STEP_V)]
            (r,) = th.judge_bank(emulate(plans, [true]), 1, 2, 0, VDD)
            self.assertIsNone(r)
            (r,) = th.judge_bank(run_script(plans, [true]), 1, 2, 0, VDD)
            self.assertIsNone(r)

    def test_longer_staircase(self):
        plans = [th.staircase_plan(0.0, 0.5e-3, 4)]
        (tp, res), = th.judge_bank(run_script(plans, [-1.2e-3]), 1, 4, 0, VDD)
        self.assertAlmostEqual(tp, -1.25e-3, places=9)
        self.assertAlmostEqual(res, 0.5e-3, places=9)

    def test_inverted_slicer_fails(self):
        # an inverted slicer steps away from its trip point: its decisions stay alike
        plans = [th.staircase_plan(0.0100, th.STEP_V)]
        (r,) = th.judge_bank(run_script(plans, [0.0103], inverted=True), 1, 2, 0, VDD)
        self.assertIsNone(r)

    def test_bad_plans_fail(self):
        with self.assertRaises(th.BenchError):
            th.staircase_plan(0.01, 0.0)
        with self.assertRaises(th.BenchError):
            th.staircase_plan(float("nan"), 1e-3)
        with self.assertRaises(th.BenchError):
            th.staircase_plan(0.01, 1e-3, 1)
        with self.assertRaises(th.BenchError):
            th.control_lines([[("step", 1e-3), ("step", 1e-3)]], 2e-12, 1e-9)


class DacOp(unittest.TestCase):
    def test_missing_block_fails(self):
        log = "rp0 = 5.5e-01\nrn0 = 5.0e-01\nid0 = 1e-06\nv(xdac.di_a) = 0.1\nOPDONE 0\n"
        got = th.read_dac_op(log, [7], ["di_a"])
        self.assertAlmostEqual(got[7][0] - got[7][1], 0.05, places=12)
        with self.assertRaises(th.BenchError):
            th.read_dac_op(log, [7, 8], ["di_a"])
        with self.assertRaises(Exception):
            th.read_dac_op(log.replace("rn0 = 5.0e-01\n", ""), [7], ["di_a"])


def run_script(plans, trips, inverted=False):
    """Interpret the bank's .control script (control_lines) with ideal comparators:
    `let`, `alter` of the input sources, `echo REC` and the stop/resume points are
    followed; each stop reads q_p of every slicer from the level its sources hold."""
    import re
    lines = th.control_lines(plans, 2e-12, 1e-9)
    g = th.ctleout.source_gain()       # the sources stand g above the inputs' levels
    var, vip, out = {"vh2": VDD / 2, "gsrc": g}, {}, []    # vh2, gsrc: the deck sets them before the loop
    n = len(plans)

    def ev(expr):
        expr = expr.replace(" gt ", " > ")
        expr = re.sub(r"qp(\d+)\[nn\]", lambda m: f"__q[{m.group(1)}]", expr)
        return float(eval(expr, {"__q": q}, dict(var)))

    q = {}
    for i in range(n):          # the sources' first levels are the deck's, as bank_deck writes them
        vip[i] = g * th._first_level(plans[i]) / 2
    for ln in lines:
        if ln.startswith("tran") or ln.startswith("resume"):
            for i in range(n):  # the decision of this cycle: from the level applied
                d = (2 * vip[i] / g > trips[i]) != inverted
                q[i] = VDD if d else 1e-6
        elif ln.startswith("let nn ="):
            continue                # the last time point: q_p is read from the level applied
        elif ln.startswith("let "):
            name, expr = ln[4:].split("=", 1)
            var[name.strip()] = ev(expr)
        elif ln.startswith("alter vip"):
            m = re.match(r"alter vip(\d+) dc = \$&(\w+)", ln)
            vip[int(m.group(1))] = var[m.group(2)]
        elif ln.startswith('echo "REC'):
            i, k = ln.split()[2:4]
            hx = var[f"hx{i}"]
            out.append(f"REC {i} {k} {hx:.9g} {var[f'q{i}']:.6g}")
    return "\n".join(out) + "\n" + th.DONE + "\n"


class Deck(unittest.TestCase):
    """The bank deck's step and options, and the levels it starts from."""

    def test_step_options_and_first_levels(self):
        dac = {5: (0.53, 0.52, 0, {"di_cm": 0.527}), -7: (0.51, 0.54, 0, {"di_cm": 0.526})}
        plans = [th.pair_plan(0.0100, 0.45e-3, True), th.sar_plan(-0.02, -0.01, 2)]
        deck = th.bank_deck([5, -7], plans, 0.527, dac, "* cells\n", "t")
        self.assertIn("\n.options klu\n.control\n", deck)
        self.assertIn("tran 2.000e-12 ", deck)                        # TMAX_S
        g = th.ctleout.source_gain()
        self.assertIn(f"Vip0 isp0 cm dc {0.004775 * g:.6g}", deck)     # g (10 - 0.45) mV / 2
        self.assertIn(f"Vin1 isn1 cm dc {0.0075 * g:.6g}", deck)       # -g (-15 mV) / 2
        self.assertIn("Rlap0 isp0 inp0 {1.78k*rscale}", deck)         # behind the CTLE's network
        self.assertIn("let gsrc = ", deck)
        self.assertIn(f"v(inp0)={0.527 + 0.004775:.6f}", deck)        # the inputs start at their level
        deck50 = th.bank_deck([5, -7], plans, 0.527, dac, "* cells\n", "t", drive="50")
        self.assertIn("Vip0 isp0 cm dc 0.004775", deck50)             # 50 ohm: the level itself
        self.assertIn("Rip0 isp0 inp0 50", deck50)
        self.assertNotIn("Rlap0", deck50)
        with self.assertRaises(th.BenchError):
            th.bank_deck([5, -7], plans, 0.527, dac, "* cells\n", "t", drive="75")
        self.assertIn("v(xdac1.di_cm)=0.526000", deck)
        self.assertIn("\nsave qp0 qp1\nstop when time > 2.050000e-10\n", deck)   # only the decisions kept
        self.assertIn("tran 2.000e-12 3.250000e-10 0 ", deck)       # the last read 105 ps after its edge
        deck = th.bank_deck([5, -7], plans, 0.527, dac, "* cells\n", "t", tmax=1e-12,
                            options=".options klu method=gear maxord=2")
        self.assertIn("\n.options klu method=gear maxord=2\n.control\n", deck)
        self.assertNotIn("\n.options klu\n", deck)
        self.assertIn("tran 1.000e-12 ", deck)
        with self.assertRaises(th.BenchError):
            th.bank_deck([5], plans, 0.527, dac, "* cells\n", "t")        # two plans for one code


class ControlScript(unittest.TestCase):
    """The generated ngspice loop, run by run_script, against known trip points."""

    def test_bisection(self):
        trips = [0.0567, -0.0891, 0.0, 0.00321]
        plans = [th.sar_plan(-0.2, 0.2, 11) for _ in trips[:3]] + [th.sar_plan(-0.002, 0.006, 11)]
        got = th.judge_bank(run_script(plans, trips), 4, 11, 0, VDD)
        for (tp, res), want, plan in zip(got, trips, plans):
            lo, hi = plan[0][1], plan[0][2]
            self.assertAlmostEqual(res, (hi - lo) / 2 ** len(plan), places=9)
            self.assertLessEqual(abs(tp - want), res / 2 + 1e-12)

    def test_pairs_and_sign(self):
        trips = [0.0102, -0.0203]
        plans = [th.pair_plan(0.0100, 0.45e-3, True), th.pair_plan(-0.0201, 0.45e-3, False)]
        got = th.judge_bank(run_script(plans, trips), 2, 2, 0, VDD)
        self.assertAlmostEqual(got[0][0], 0.0100, places=9)
        self.assertAlmostEqual(got[1][0], -0.0201, places=9)
        with self.assertRaises(th.BenchError):
            th.judge_bank(run_script(plans, trips, inverted=True), 2, 2, 0, VDD)


if __name__ == "__main__":
    unittest.main()
